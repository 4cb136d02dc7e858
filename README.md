# rinsetrim-dac

rinsetrim-dac is an 8-bit, 100 MS/s current-steering DAC hard macro on SKY130 that drives input
activations into analog compute-in-memory tiles. It wakes from power-down to a calibrated, settled output
within 3 us, because the tiles sleep between inference bursts. The four MSBs drive 15 thermometer units of
32 uA served by 16 switched-current memory cells: 15 carry the signal while the 16th is recalibrated against a
common reference, in rotation, so the output never loses a unit. The four LSBs drive a binary segment of
cascoded sources. The LSB is 2 uA and full scale 510 uA, into a 1 kOhm res_high_po load on each output side,
from 1.62 V to 1.98 V over -40 C to 85 C.

```
            D[7:0] EN RANGE[1:0] CLK
                 |      |
        +--------v------+---------+      +-----------+
        | rinsetrim_logic         |      | bias_gen  |<-- IREF (20 uA)
        | on a switched rail:     |      | cal_ref   |--> CAL bus (32 uA)
        | input register, decode, |      +-----+-----+
        | rotation, sequencer     |            | VBN VBC VPRE VSWH VSWL
        +----+-----------+--------+            |
   DAT,CAL x16|    SMP x16|  LSB x4            |
        +----v-----------|--------+   +--------v-----------------+
        | unit_driver x16         |   | msb_array: 16 x msb_cell  |
        | lsb_driver x4           |-->| coarse source + memory    |
        | retiming on CLK falling |   | path + switches P/N/CAL   |
        | power_ctl: clock, PD,   |-->| lsb_segment: 1,2,4,8 units|
        | logic header, reset     |   +------+-------------+-----+
        +-------------------------+          | IOUTP       | IOUTN
                                          load (2 x 1 kOhm to AVDD)
```

## Results

| Row | Figure | Limit | At tt | Worst over corners and samples | Status |
|---|---|---|---|---|---|
| cal_error | cal.error_lsb | at most 0.25 LSB | 0.039 to 0.066 LSB (8 samples, extracted) | 0.153 LSB at ff_85C_1v98, 0.142 LSB at ss_85C_1v62 (extracted) | met |
| droop | cell.droop_lsb | at most 0.1 LSB at ff, 85 C | | 0.0068 LSB at ff_85C_1v98 | met |
| cal_loop_stability | loop.phase_margin_deg | at least 60 deg | 82.9 deg | 81.0 deg at ss_n40C_1v62 | met |
| vbn_buffer_stability | bias.vbn_loop_pm_deg | at least 60 deg | 70.5 deg | 64.9 deg at ss_n40C_1v62 | met |
| vbc_buffer_stability | bias.vbc_loop_pm_deg | at least 60 deg | 68.7 deg | 67.9 deg at ss_n40C_1v62 | met |
| vswh_regulator_stability | bias.vswh_loop_pm_deg | at least 60 deg | 68.6 deg | 64.5 deg at ff_85C_1v98 | met |
| vswl_regulator_stability | bias.vswl_loop_pm_deg | at least 60 deg | 72.2 deg | 67.5 deg at ss_n40C_1v62 | met |
| bias_startup (the project's own) | bias.startup_late | 0 | 0 | 0 at every corner | met |
| function_tt | dac.msb_inl_lsb | at most 0.5 LSB | 0.068 LSB (worst of 2 samples, extracted) | | met |
| function | dac.msb_inl_lsb | at most 0.5 LSB | 0.068 LSB (extracted) | no value at ss_n40C_1v62 and ff_85C_1v98: the bench stops on its wake-up peak check | pending |
| wakeup | dac.wakeup_us | at most 3 us | 0.99 and 1.05 us (extracted), with the ideal IREF source of every testbench | no value at ss_n40C_1v62 and ff_85C_1v98, as above; with a source that stops at AVDD the output is still rising at 3 us there (a run outside the project's benches, which have no such source) | pending |
| settle | settle.time_ns | at most 8 ns | 5.34 ns (extracted) | 7.62 ns at ss_85C_1v62 (extracted) | met |
| pd_current | pd.current_ua | at most 2 uA at ff, 1.98 V, 85 C | | 0.215 uA at ff_85C_1v98 (extracted) | met |
| power | dac.power_mw | at most 3.6 mW at tt | 1.86 mW (worst of 2 samples, extracted) | | met |
| model_agreement | dac.agree_lsb | at most 0.15 LSB | 0.058 LSB (worst of 2 samples, extracted), against a prediction with every cell at the CAL reference, without the model's error terms | no value at ss_n40C_1v62 and ff_85C_1v98, as above | pending |
| inl | model.inl_lsb | at most 0.5 LSB | 0.202 LSB (model) | 0.222 LSB at ss_n40C_1v62 (model) | met |
| dnl | model.dnl_lsb | at most 0.35 LSB | 0.222 LSB (model) | 0.245 LSB at ss_n40C_1v62 (model) | met |
| sfdr (stretch) | model.sfdr_db | at least 60 dB | 67.3 dB (model) | 67.3 dB at ss_n40C_1v62 (model) | met |
| sequencer_bench | seq_bench.failures | 0 | 0 (RTL in Icarus) | | met |
| sequencer_reset | seq_reset.unknown_outputs | 0 | 0 (RTL and synthesised netlist) | | met |
| sequencer_route | seq_flow.violations | 0 | 0 (routing, antenna and KLayout DRC) | | met |
| sequencer_setup | seq_flow.setup_slack_ns | at least 0 ns | | -0.272 ns at ss_n40C_1v60 with a 5 % derate (routed) | pending |
| sequencer_hold | seq_flow.hold_slack_ns | at least 0 ns | | +0.128 ns at ff_n40C_1v95 with a 5 % derate (routed) | met |
| trim_share (msb_array's own) | trim.trim_share_pct | at most 50 % | 1.2 % (extracted) | 25.3 % at ff_85C_1v98 (extracted) | met |

Figures that no locked row judges, from the same runs unless named:

| Figure | Bound | At tt | Worst | Status |
|---|---|---|---|---|
| dac.wake_peak_ratio, output peak during the wake-up over its final level | at most 1.1, and the dac bench fails above it | 1.055 and 1.067 | 1.195 at ss_n40C_1v62, 1.168 at ff_85C_1v98 | not met, pending |
| dac.anchor_lsb, final full scale against 15 CAL bus currents and the LSB segment | within 1 LSB | -0.44 and -0.36 LSB | -0.56 LSB at ss_n40C_1v62 | met |
| dac.ready_us, READY after EN at RANGE 3 | at most 1.8 us (aim 1.6 us) | 1.78 us | 1.79 us at ss_85C_1v62 (`signoff sim`, no mismatch) | met, aim missed |
| dac.cells_sampled_in_wake | 16 | 16 | 16 at every corner | met |
| bias start-up, last entry of the reference, a coarse source, VSWH and VSWL into their bands after PD falls | within the 500 ns of BIAS | 275, 261, 287 and 285 ns | VSWH 480 ns at ss_85C_1v62 | met (row bias_startup) |
| start-up at the five crossings (`make crossings`) | within BIAS, every row met | | reference 464 ns at ff_85C_1v62 | met |
| wake-up after EN low for 50 ns with CLK stopped (`make review-r4`, ss_n40C_1v62 only, no mismatch) | at most 3 us | | 3.06 us, READY fell and rose again 1.80 us after EN | not met, pending |
| RANGE change in RUN (`make review-r22`, tt, no mismatch) | READY low before the output leaves its band | | 0.41 ns ahead for a step from 3 to 2, 2.76 ns for a 5 ns pulse | met |
| the whole converter at RANGE 0, 1 and 2 (`make ranges`, tt, no mismatch) | wake-up 3 us, peak 1.1 | | wake-up 0.76 to 0.85 us, peak 1.21 to 1.56 | peak not met, pending |
| calibration in RUN on pseudo-random codes (`make review-c3c4`) | a cell within 0.25 LSB, 15 cells within 1 LSB | | 0.0105 and 0.046 LSB with 12-clock WAKE slots, not rerun with the shorter sequence | not rerun |

The figures come from `signoff run signoff/rinsetrim.toml` and `signoff run signoff/msb_array.toml` in
`.ci/run` on a clean clone of 56b0ead (locked limits, fixed seeds), which ended SIGNOFF OPEN for rinsetrim, with
function, wakeup, model_agreement and sequencer_setup on the pending list, and SIGNOFF PASS for msb_array. The items
of signoff/pending without a colon are budgets and figures that no locked row judges. Every block is simulated from its schematic except
msb_array, which is simulated from its extracted layout in every row that holds it (cal_error, function_tt,
function, wakeup, settle, power and the pd bench). The whole-converter figures each come from
one mismatch sample per run of the dac bench, with the logic running in Icarus. The bench holds code 255 from
two clocks before EN until two clocks after the clock on which the logic's own constants put READY (178 clocks
after EN at RANGE 3), then steps through the 15 MSB transitions one clock each, runs 8 pseudo-random codes and
6 final clocks at code 255, whose mean is the final level. wakeup_us is the time from EN to the first clock
after which every end-of-period sample of the hold stays within 0.5 LSB of that level, and an output still
outside the band at the end of the hold reads 3.01 us, above the limit. The final level is taken about 0.3 us
after READY, before the first RUN rotation has refreshed the cells. The bench fails if READY rises on any clock
but that one or the next (the logic's reset is released after the first clock edge that follows EN at
ss_85C_1v62), if the output still moves in the final clocks, if the final full-scale current lies more than
1 LSB from 15 times the CAL bus current plus the LSB segment's current (anchor_lsb), if fewer than 16 cells were
sampled during WAKE, or if the output rises above 1.1 times its final level during the wake-up. The step
settling is taken within the period of the step, from the falling clock edge, with the cells at their preset
currents, and a side still outside the band at the end of the period counts the whole period.
power_mw is the AVDD and DVDD power of the transistors over the 8 pseudo-random codes, plus the logic's power from
OpenSTA on the synthesised netlist.

The model rows (inl, dnl, sfdr) are the 99.7th percentile of a fixed-seed Monte Carlo of 2000 converters
(200 for the spectrum) in rinsetrim/model.py, whose parameters the model bench measures at each corner and
mismatch sample: the reference over eight cal_ref instances, the LSB units of four lsb_segment instances, the
injection and droop of eight msb_cells calibrated in RUN slots, and the sampled noise, an estimate from a .noise
run of one cell in sample mode. agree_lsb compares, in each dac run, the transistors' MSB-transition INL with
the model's prediction from that run's own CAL reference and LSB bits. The prediction takes every cell exactly
at the CAL reference, so it tests none of the model's injection, droop, noise or mismatch terms. The
sequencer rows come from the logic's self-checking testbench and reset test in Icarus and from the stock
OpenROAD flow (sky130hd) with DAT, CAL and LSB timed against the falling CLK edge, at ss_n40C_1v60 and
ff_n40C_1v95 with a 5 % derate.

The datasheet, with the pins, the calibration sequence, each RANGE and the electrical table over the corners,
is doc/datasheet.rst.

![Wake-up and code steps](doc/dac_tt.png)

The plot is the dac bench at tt_27C_1v80 without mismatch (`make sim`, schematic with msb_array extracted): the
output at code 255 from EN at 43 ns, its rise during BIAS with a peak of 1.07 times the final full scale about
0.2 us after EN (the overshoot of the pending list), a step of about 6 LSB near 0.55 us, at the start of WAKE,
READY at 1.82 us on the plot's time axis (1.78 us after EN), then the one-clock MSB-transition steps, the 8
pseudo-random codes and the final clocks at code 255.

The locked limits are the specification's and are listed in signoff/rinsetrim.limits.toml. A row that is
not met, and every part not built yet, is listed with its reason in signoff/pending.

## Layout

msb_array is drawn by layout/msb_array.py (`make layout`, build/layout/msb_array.gds, never committed) and is
signed off on its own by signoff/msb_array.toml: DRC in KLayout and Magic, LVS in netgen, capacitance-only
extraction, and one row of its own, trim_share, the largest share of the memory trim range that any extracted
cell needs to reach the CAL reference. Every row of signoff/rinsetrim.toml that holds msb_array (cal_error,
function, wakeup, power and settle, and the pd bench) simulates its extraction instead of the schematic. That
netlist is Magic's extraction with the parallel fingers of each device merged back into one instance with m and
the shorted dummies left out (layout/merge_fingers.py), with every wiring capacitor kept, because the 868 fingers
and dummies would add about 610 transistors to the 950 of the core in every whole-converter run. The floorplan, the
common-centroid pattern of the coarse sources and the extracted wiring are in the design note on the msb_array
layout.

![msb_array layout](doc/msb_array_layout.png)

The plot is written by layout/render.py from the GDS (`make doc/msb_array_layout.png`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| AVDD | supply | analog supply, 1.62 V to 1.98 V |
| DVDD | supply | drivers, retiming registers and, through a header switch, the logic |
| VSS | ground | common ground |
| IREF | input | 20 uA into the pin, at most 1.0 V once the bias is up, dumped to VSS in power-down. During the start the pin rises to the source's limit, and the wake-up is met only with a source that can drive it far above AVDD (the testbenches use an ideal source). With a source that stops near 1.0 V the bias lines come up only after READY |
| CLK | input | sample clock, 100 MHz |
| D[7:0] | input | code, registered on the rising edge of CLK |
| EN | input | power-down while low; resets the logic at once and is released through two synchroniser stages |
| RANGE[1:0] | input | full scale of 0.5, 0.67, 0.8 or 1.0 times 510 uA for 0 to 3; a change reruns the wake-up |
| READY | output | high once the wake-up calibration has finished |
| IOUTP, IOUTN | output | differential output, each with 1 kOhm to AVDD on chip |

The output changes after the falling edge of CLK that follows the registering edge (latency 1.5 cycles).

## Calibration sequence

| State | Length | Action |
|---|---|---|
| OFF | while EN is low | bias gates, IREF, hold nodes and driver rails clamped; the logic's rail is off |
| BIAS | 47 clocks | clamps released, hold nodes preset to VPRE, BST high for bias_gen's start-up boost, bias lines and rails settle |
| WAKE | 16 slots of 8 clocks (9, 9, 10 at RANGE 2, 1, 0) | cells 0 to 15 calibrated in turn, SMP high from clock 1 to the slot's last clock but one; PRE stays high through the first clock, until the drivers have put cell 0 on the CAL bus |
| RUN | slots of 25 clocks | READY high, the rotation continues, SMP high from clock 1 to 22 |

EN is synchronised in 3 clocks, so READY rises 178 clocks after EN at RANGE 3, 194 at RANGE 2 and 1, and 210 at RANGE 0. PRE, READY, BST and RSEL are flip-flop outputs, so none of them can pulse when the state changes. BST falls on the edge that leaves BIAS and rises again when a RANGE change restarts it, and RSEL, the range that bias_gen works at, changes on the edge on which READY falls. The lengths are set in the logic's package, and `make all` writes them to build/sequence/timing.spice for the testbenches.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each device size beside it |
| rtl/ | rinsetrim_logic in SystemVerilog, and the wrapper used by ngspice's d_cosim |
| benches/ | ngspice decks and the command benches of the whole converter |
| rinsetrim/ | Python package: wrdata reading, clocked sampling, endpoint INL and DNL, the error and noise model, plots |
| tests/ | pytest tests, the logic testbench (tests/logic) and inputs written for them (tests/cases) |
| flow/ | Yosys synthesis of the logic onto sky130_fd_sc_hd, and the OpenROAD flow's configuration and constraints (flow/seq_flow) |
| layout/ | the script that draws msb_array, the merge of its extracted fingers, and the plot of the layout |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet, design review table, design notes, and the generator of the datasheet's tables |

## First run

On a machine with the tools below, these two commands install the Python packages that the project imports
(requirements.txt, the list that CI installs from) and run the whole-converter bench at tt with its plot:

```
make setup
make sim
```

## Tools

The project needs ngspice 45 with the XSPICE d_cosim model and its Icarus shim, Icarus Verilog, Yosys with
read_slang, OpenSTA (`sta`), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of requirements.txt
(NumPy, pytest, and Matplotlib for `make sim`), and the sign-off command `signoff`. The sign-off command judges every row of the specification; its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

| Command | Action |
|---|---|
| `make setup` | installs the Python packages of requirements.txt |
| `make` | compiles the logic for d_cosim and synthesises it, printing its flip-flop and cell counts, draws msb_array and extracts it |
| `make sim` | runs the whole-converter bench at tt and writes doc/dac_tt.png |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make crossings` | the short benches at the five crossing corners of flow/crossings.toml, outside CI (doc/crossings.rst) |
| `make review-r4` | the whole converter with EN low for 50 ns and CLK stopped, at ss_n40C_1v62, outside CI |
| `make review-r22` | the whole converter with RANGE stepped from 3 to 2 in RUN and with a 5 ns RANGE pulse, at tt, outside CI |
| `make ranges` | the whole converter at RANGE 0, 1 and 2 at tt, outside CI, for the datasheet |
| `make datasheet-plots` | the datasheet's plots of the model, the settling step and the wake-up |
| `make datasheet-tables` | the datasheet's tables, from the last `signoff run` and `make ranges` |

The logic enters ngspice through d_cosim with its outputs split into two vectors of 27 bits. A single 54-bit
output vector hangs the Icarus shim of ngspice 45 and scrambles bits above 31 in the Verilator shim.

## Bench CPU time

Measured in the clean-clone run of `.ci/run` of 56b0ead on this machine (8 cores of a 2.0 GHz Xeon under KVM),
one ngspice thread for each run, with all runs sharing the cores. The dac figure is ngspice's own CPU time,
printed by the bench as ngspice_cpu_min. The others are the wall time of each run, from the times of the files
in its run folder, which overstates CPU time while more runs than cores are waiting.

| Bench | Runs in CI | Minutes each | Holds |
|---|---|---|---|
| cell | 1 | 0.2 | msb_cell, bias_gen, cal_ref, unit_driver |
| loop | 4 | under 0.1 | msb_cell, bias_gen, cal_ref |
| bias | 4 | 0.4 to 0.5 | bias_gen, cal_ref |
| cal | 32 | 1.4 to 1.7 | msb_array (extracted), bias_gen, cal_ref, unit_driver, power_ctl |
| settle | 4 | 2.3 to 2.5 | rinsetrim_core (msb_array extracted), logic in Icarus |
| pd | 1 | 1.0 | rinsetrim_core (msb_array extracted), logic as sky130_fd_sc_hd cells |
| dac | 6 | 6.7 to 7.8 (CPU) | rinsetrim_core (msb_array extracted), logic in Icarus |
| model | 6 | 0.8 to 1.6 | msb_cell, lsb_segment, cal_ref, bias_gen, unit_driver, then the Monte Carlo |
| seq_bench, seq_reset | 1 each | under 0.1 | rinsetrim_logic in Icarus |
| seq_flow | 1 | 6.8 | rinsetrim_logic through the stock OpenROAD flow, one thread |
| planted faults | 4 | 3.6 in all (wall) | the droop, vswh stability, dnl and sequencer_bench rows on patched copies |
| msb_array configuration | 1 | about 1.1 in all | DRC, LVS, extraction, the trim bench at four corners, one fault |

The whole of `.ci/run` took 133 CPU-minutes (131 user, 2 system) and 25.3 minutes on 8 cores, against the
budgets of 120 CPU-minutes and 25 minutes, so a machine of 2 cores would need about 67 minutes. The 32 cal runs
of the four corners are about 49 minutes of it and the six dac runs 43. One dac run takes 6.7 to 7.8
CPU-minutes against its budget of 8, down from 16.0 to 17.7, because the bench now holds code 255 only until 2
clocks after READY and runs 216 clocks instead of 441. The same benches took 139 CPU-minutes in all and 7.6 to
8.4 for a dac run in the clean-clone run of 0eab27b, and 166 and 8.8 to 9.7 in that of 7476911, so the time of
a run on this machine moves by up to a fifth between runs, more than the dac run's margin to its budget. Each
clock still costs about 2 CPU-seconds, nearly all in the time points after the two clock edges. ngspice's XSPICE devices cut trtol to 1, and the dac and settle benches set xtrtol = 7, checked
against trtol 1 on the same mismatch samples. The design note on the whole-converter bench run time gives
every trial.
