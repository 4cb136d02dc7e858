yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_OUT)
set sources {rinsetrim_pkg rinsetrim_reset_sync rinsetrim_input_reg rinsetrim_sequencer rinsetrim_decode rinsetrim_logic}

read_slang {*}[lmap name $sources {string cat rtl/ $name .sv}] --top rinsetrim_logic
hierarchy -check -top rinsetrim_logic
synth -top rinsetrim_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# undriven outputs would hide a constant
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

tee -o $out/rinsetrim_logic.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/rinsetrim_logic.v
