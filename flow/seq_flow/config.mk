export DESIGN_NAME = rinsetrim_logic
export DESIGN_NICKNAME = rinsetrim_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(foreach name,rinsetrim_pkg rinsetrim_reset_sync rinsetrim_input_reg rinsetrim_sequencer rinsetrim_decode rinsetrim_logic,$(RINSETRIM_ROOT)/rtl/$(name).sv)
export SDC_FILE = $(RINSETRIM_ROOT)/flow/seq_flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# slow at 1.60 V covers 1.62 V less the header's drop; fast at the kit's highest supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the decode must reach the drivers within half a period at the slow corner, so abc maps it
# against a period well below the clock's, on the typical library it reads
export ABC_CLOCK_PERIOD_IN_PS = 1200
