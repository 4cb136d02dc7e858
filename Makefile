SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC := rinsetrim_pkg rinsetrim_reset_sync rinsetrim_input_reg rinsetrim_sequencer rinsetrim_decode rinsetrim_logic
LOGIC_SOURCES := $(addprefix rtl/,$(addsuffix .sv,$(LOGIC)))

.PHONY: all logic cosim sim test pytest signoff clean

all: cosim logic

cosim: build/cosim/rinsetrim_cosim.vvp

build/cosim/rinsetrim_cosim.vvp: $(LOGIC_SOURCES) rtl/rinsetrim_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: build/logic/rinsetrim_logic.v

build/logic/rinsetrim_logic.v: $(LOGIC_SOURCES) flow/synth.tcl
	mkdir -p $(@D)
	SYNTH_OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl
	@$(PYTHON) flow/cell_count.py build/logic/rinsetrim_logic.stat

sim: all
	signoff sim signoff/rinsetrim.toml dac --corner tt_27C_1v80 --samples 0 --out build/sim
	$(PYTHON) -m rinsetrim.plots build/sim/spec/dac doc/dac_tt.png

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(RUN_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
