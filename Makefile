SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC := rinsetrim_pkg rinsetrim_reset_sync rinsetrim_input_reg rinsetrim_sequencer rinsetrim_decode rinsetrim_logic
LOGIC_SOURCES := $(addprefix rtl/,$(addsuffix .sv,$(LOGIC)))

.PHONY: all logic cosim sequence layout crossings ranges datasheet-plots datasheet-tables review-r4 review-r7 review-c3c4 setup sim test pytest signoff clean

all: cosim logic sequence layout

cosim: build/cosim/rinsetrim_cosim.vvp

build/cosim/rinsetrim_cosim.vvp: $(LOGIC_SOURCES) rtl/rinsetrim_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

sequence: build/sequence/timing.spice

build/sequence/timing.spice: rtl/rinsetrim_pkg.sv rinsetrim/sequence.py
	$(PYTHON) -m rinsetrim.sequence --package $< --out $@

logic: build/logic/rinsetrim_logic.v

build/logic/rinsetrim_logic.v: $(LOGIC_SOURCES) flow/synth.tcl
	mkdir -p $(@D)
	SYNTH_OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl
	@$(PYTHON) flow/cell_count.py build/logic/rinsetrim_logic.stat

layout: build/layout/msb_array.gds build/extracted/msb_array_merged.spice

build/layout/msb_array.gds: layout/msb_array.py
	mkdir -p $(@D)
	$(PYTHON) layout/msb_array.py $@

# magic's extraction through signoff, then the parallel fingers merged for the whole-converter benches
build/extracted/msb_array_merged.spice: build/layout/msb_array.gds cells/msb_array.spice cells/msb_cell.spice layout/merge_fingers.py
	signoff extract signoff/msb_array.toml msb_array
	$(PYTHON) layout/merge_fingers.py build/extracted/msb_array.spice $@

doc/msb_array_layout.png: build/layout/msb_array.gds layout/render.py
	$(PYTHON) layout/render.py $< $@ 1400

CROSSINGS := ff_85C_1v62 tt_n40C_1v80 tt_85C_1v80 ss_n40C_1v62_rc_low ff_85C_1v98_rc_high
CROSSING_BENCHES := cell loop bias cal settle

# outside CI; about 80 CPU-minutes, one ngspice at a time
crossings: layout
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			samples=; [ $$bench = cal ] && samples="--samples 2"; \
			echo "== $$bench $$corner"; \
			signoff sim flow/crossings.toml $$bench --corner $$corner $$samples -j 1 \
				--out build/crossings/$$bench-$$corner || status=1; \
		done; \
	done; exit $$status

# once, outside CI: the whole converter at RANGE 0, 1 and 2 at tt, for the datasheet
ranges: all
	signoff sim signoff/rinsetrim.toml dac --corner tt_27C_1v80 --samples 0 --at range=0,1,2 -j 3 --out build/ranges

# plots and tables of the datasheet; the electrical table reads the values of the last signoff run
datasheet-plots: sim
	signoff sim signoff/rinsetrim.toml model --corner tt_27C_1v80 --samples 2 -j 2 --out build/datasheet/model
	signoff sim signoff/rinsetrim.toml settle --corner ss_n40C_1v62 --out build/datasheet/settle
	$(PYTHON) -m rinsetrim.plots linearity build/datasheet/model/spec/model/tt_27C_1v80_sample_1/model.json build/sim/spec/dac doc/model_linearity_tt.png
	$(PYTHON) -m rinsetrim.plots spectrum build/datasheet/model/spec/model/tt_27C_1v80_sample_1/model.json doc/model_spectrum_tt.png
	$(PYTHON) -m rinsetrim.plots settle build/datasheet/settle/spec/settle doc/settle_ss.png

datasheet-tables:
	$(PYTHON) doc/datasheet_tables.py electrical build/signoff/rinsetrim/spec/values.csv signoff/rinsetrim.limits.toml doc/electrical.rst "the sign-off run"
	$(PYTHON) doc/datasheet_tables.py ranges build/ranges/spec/dac doc/ranges.rst "make ranges"

# once, outside CI: EN low for 50 ns with CLK stopped, at the slow corner
review-r4: all
	signoff sim flow/review.toml enable_glitch --corner ss_n40C_1v62 --out build/review/r4

# once, outside CI: the routed sequencer with its slow and fast delays through a whole rotation
R7_RESULTS := build/review/r7/flow/spec/seq_flow/tt_27C_1v80/orfs/results/sky130hd/rinsetrim_logic/base
review-r7:
	signoff sim signoff/rinsetrim.toml seq_flow --out build/review/r7/flow
	$(PYTHON) tests/logic/review_r7.py $(R7_RESULTS) build/review/r7

# once, outside CI: WAKE, then a RUN rotation on pseudo-random codes, two samples at each corner
review-c3c4: all
	@status=0; for corner in tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98; do \
		signoff sim flow/review.toml cal_run --corner $$corner --samples 2 -j 2 \
			--out build/review/c3c4-$$corner || status=1; \
	done; exit $$status

# once, outside CI: RANGE 3 to 2 in RUN, and a 5 ns RANGE pulse across a clock edge, at tt
.PHONY: review-r22
review-r22: all
	@status=0; for bench in range_step range_pulse; do \
		signoff sim flow/review.toml $$bench --corner tt_27C_1v80 --out build/review/r22-$$bench || status=1; \
	done; exit $$status

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sim: all
	signoff sim signoff/rinsetrim.toml dac --corner tt_27C_1v80 --samples 0 --out build/sim
	$(PYTHON) -m rinsetrim.plots dac build/sim/spec/dac doc/dac_tt.png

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
