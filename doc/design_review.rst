Design review
=============

The plan was reviewed against the specification before design work, and the findings below were fixed in the
plan. A second set of cases (C1 to C5) came from a later reading of the plan and the specification; each was
taken as far as the first cut allows, a third set (R10 to R17) came from the review of the first cut, and R18 to
R25 from the review of the converter signed off at three corners.
Every entry names the test or run that covers it and its status. Figures quoted here come from the
simulations named in the last column, on the schematic except where the extracted msb_array is named.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The memory diode closed on node X, so in calibration the CAL switch passed only the coarse current and
       each cell stored about 1.5 LSB low.
     - high
     - The sample switch ties the hold node to the CAL bus, so X stays below the CAL switch in both modes.
     - cell bench prints vx_cal, vx_run, vcal and err_lsb at every corner; cal bench.
     - fixed; X in calibration sits about 0.1 V below the bus because the CAL switch is in triode there
   * - R2
     - A regular-threshold sample switch had megohms of on-resistance at ss, 1.62 V, -40 C, and the loop lost
       its phase margin.
     - high
     - nfet_01v8_lvt memory transistor, sample switch and dummy; Ron times C_hold at most 1.5 ns.
     - loop bench at ss_n40C_1v62 with the trim at both ends (`--at trim=-1.6e-6` and `1.6e-6`).
     - fixed; see the loop results below
   * - R3
     - Reference units and a plain pfet mirror could not meet the DNL limit, and the mirror had no headroom.
     - high
     - Reference units of four unit areas, a pfet_01v8_lvt mirror of 250 um2 per device, mirror gate preset
       during BIAS.
     - bias bench prints ref_headroom_v; model bench with mirror mismatch; a model test with the review's
       budget (sigma_u 1.5 %, sigma_m 0.3 %, 0.115 LSB same-sign error).
     - fixed; headroom recorded below. The model bench measures the reference's spread over eight cal_ref
       instances as 0.21 to 0.34 % and gives a DNL of 0.17 to 0.21 LSB at the three corners (clean-clone
       sign-off run, two samples each); the budget test gives 0.35 LSB against the review's 0.36 to 0.39
   * - R4
     - A short EN glitch emptied the memory gates while READY stayed high, and EN low with CLK stopped left the
       sequencer unreset.
     - high
     - EN reaches the logic as an asynchronous reset released through two stages, and clears READY.
     - logic testbench (tests/logic) with an EN glitch and EN low with CLK stopped.
     - fixed in the logic, open in the converter; `make review-r4` at ss_n40C_1v62 (extracted msb_array, no
       mismatch): READY falls with EN and rises again 1.80 us after EN, but since the fast start of the bias
       lines the output comes up only about 0.5 us after EN, the WAKE calibration leaves it about 19 LSB low,
       and the refreshes in RUN bring it within 0.5 LSB of its final level 3.06 us after EN (1.70 us with the
       60-clock BIAS before); listed in signoff/pending
   * - R5
     - The logic's leakage and a running clock broke the 2 uA power-down limit.
     - high
     - The logic sits on a rail switched by a pfet_01v8_hvt header in power_ctl; its reset is held until the
       rail is up; driver inputs are cleared in power-down.
     - pd bench at ff_85C_1v98 printing analog, driver and logic parts.
     - fixed; figure in the results table of the README
   * - R6
     - CI time was over budget once planted faults and extracted reruns were counted.
     - medium
     - Budget every run within 170 CPU-minutes.
     - CPU time of each bench, recorded in the README.
     - open: one whole-converter run takes 16.0 to 17.7 CPU-minutes here against 8, and the whole of CI 190
       against the later budget of 120 (design note on the whole-converter bench run time), with the model,
       the logic's flow and four planted faults now in it
   * - R7
     - A combinational SMP decode could glitch at a slot boundary and move a held gate.
     - medium
     - SMP is the decoded CAL bit ANDed with a registered sample phase that is low whenever the cell changes.
     - logic testbench checks pulse width and slot boundaries; the routed netlist with its SDF at the slow and
       fast corners through the wake-up and a rotation (`make review-r7`, design note on the sequencer's
       gate-level simulation).
     - fixed; in the routed netlist no SMP pulse is shorter than a clock or lies at a slot boundary at either
       corner, and the shortest is 99.76 ns
   * - R8
     - At RANGE 0 the fixed hold-node errors come to about 0.27 LSB.
     - medium
     - Longer WAKE slots at the lower ranges. The memory path keeps its transconductance at every RANGE, so
       its loop slows only a little there, and the slots are 12, 13, 14 and 14 clocks at RANGE 3, 2, 1 and 0
       (see C2).
     - whole-converter run and model at RANGE 0, for the datasheet.
     - slots built in the logic; the whole converter at RANGE 0 (tt, no mismatch, `make ranges`) wakes in
       1.35 us with an MSB INL of 0.208 LSB and a wake-up peak of 1.07 times full scale; the model has not
       been run at RANGE 0
   * - R9
     - Sampled noise of the loop is larger than kT/C alone.
     - low
     - Budget 0.035 LSB, taken from a .noise run at each corner and labelled as an estimate.
     - .noise of one cell in sample mode in the model bench at every corner, integrated from 1 kHz to
       100 GHz and multiplied by the memory path's transconductance; labelled as an estimate.
     - estimate made; 0.036 to 0.040 LSB at 3 sigma at the three corners (clean-clone sign-off run), above
       the 0.035 LSB of the budget, and carried into the model's INL and DNL, which meet their limits

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - No.
     - Case
     - Handling
     - Status
   * - C1
     - The logic's decode must reach the drivers' falling-edge register within half a clock, which an output
       delay against the rising edge does not check.
     - The logic's flow must constrain DAT, CAL and LSB against the falling CLK edge, with the drivers' setup,
       clock skew, minimum high time and the header's drop.
     - fixed; the seq_flow bench runs the stock flow with DAT, CAL and LSB 0.8 ns ahead of the falling edge
       and a 5 % derate. The first decode missed it by 0.84 ns at the slow corner (ss_n40C_1v60); the input
       register now holds the last cell to turn on, so DAT is two gates deep, and the slack is +0.02 ns
       (design note on the sequencer decode timing)
   * - C2
     - At RANGE 0 the sequencer reaches READY 363 clocks after EN (3.63 us), over the 3 us wake-up limit.
     - Keep every WAKE slot short enough at each RANGE, and run the wake-up bench at RANGE 0.
     - fixed in the logic: READY rises 287 clocks (2.87 us) after EN at RANGE 0 with the 60-clock BIAS, checked in the logic
       testbench; the whole-converter run at RANGE 0 is not made yet
   * - C3
     - A final value taken just after READY can hide a common calibration error that the RUN rotation removes
       later.
     - Take the final level after a whole RUN rotation past READY, or bound how far a RUN rotation moves the
       full scale.
     - closed by the bound of C4; the dac bench takes its final level 1.7 us after READY, and a whole RUN
       rotation moves the sum of the 15 cells by at most 0.046 LSB, a tenth of the wake-up band
   * - C4
     - No row judges cells recalibrated while other cells switch codes at full rate.
     - The cal_run testbench follows WAKE with a RUN rotation while the logic's own DAT lines switch 400
       pseudo-random codes at 100 MS/s, and measures every cell alone at the end of WAKE and after the
       rotation (document on calibration in RUN).
     - met; the largest change of a cell is 0.0082 to 0.0105 LSB and the sum over 15 cells 0.025 to 0.046 LSB
       at the three corners, two samples each, against 0.25 and 1 LSB (`make review-c3c4`, extracted
       msb_array)
   * - C5
     - The agreement row compares the model with the transistors on the same cell currents, so it can pass by
       construction.
     - The model gets only LSB-unit, reference and uncalibrated cell currents and predicts the calibrated ones.
     - built; in each dac run the model takes the CAL bus reference and the four LSB bits from the final
       clocks of the same run, puts every line at the reference and predicts the MSB-transition INL, and
       agree_lsb is its difference from the transistors. The uncalibrated cell currents are not used, because
       the model bench gives no dependence of the residual on the trim. In the clean-clone sign-off run
       agree_lsb is 0.004 to 0.094 LSB at the three corners against 0.15 LSB. The model does not cover the
       output voltage's effect on the switched currents. Before the bias line start-up change the nominal
       sample at tt read 0.138 LSB on the transistors against 0.014 LSB from the model, a difference whose
       cause was not traced

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R10
     - At wake-up VBN overshot, and the output at code 255 reached 1.65 to 1.86 times full scale for about
       100 ns at every corner.
     - high
     - The start diode holds VBN 80 to 120 mV below its level until VBC is up, and a clamp holds the preset
       replica's source until its memory cascode conducts, so VBN and VPRE approach their levels from below
       (design note on the wake-up overshoot of the bias lines).
     - dac bench prints wake_peak_ratio and fails above 1.1, at every corner.
     - fixed; 1.009 to 1.013 at the three corners in the clean-clone sign-off run (extracted
       msb_array), against 1.67 to 1.82 before, and 1.07, 1.03 and 1.02 at RANGE 0, 1 and 2 (`make ranges`,
       tt, no mismatch) once the start diode follows the RANGE (design note on the wake-up overshoot at the
       lower ranges). At the hot crossings the bias lines now settle after BIAS, so cal_error misses there
       (document on crossings of the specification's ranges)
   * - R11
     - VSWH and VSWL droop on a full-scale edge and X follows, so the step settled in 8.9 to 9.5 ns.
     - high
     - Both rails are regulated by loops with an integrator and a zero, 64.8 pF on VSWH and 43.2 pF on VSWL,
       a sink on VSWH and a larger pass stage (design note on the low-swing rail loops).
     - settle bench at every corner on the extracted msb_array.
     - fixed; 5.29, 5.34 and 5.76 ns at ff, tt and ss on the extracted msb_array in the clean-clone sign-off run;
       the three crossings at 1.62 V are open (design note on crossings)
   * - R12
     - XSPICE devices cut ngspice's trtol to 1, which made the whole-converter runs about a third slower.
     - medium
     - `.options xtrtol=7` in the dac bench, after the driver pull-downs were narrowed so that no driver sticks
       at ss (design notes on the whole-converter bench run time and on the driver pull-down ratio).
     - dac bench against trtol 1 on the same samples at tt and ss; CPU time of every bench in the README.
     - fixed; the run still takes more than its 8 CPU-minutes here
   * - R13
     - Wake-up and MSB INL passed even when SMP never calibrates a cell, because the final level came from the
       same run.
     - medium
     - The dac bench compares the final full-scale current with 15 times the CAL bus current plus the LSB
       segment's current, within 1 LSB, counts the cells sampled during WAKE, and fails on either.
     - dac bench (anchor_lsb, cells_sampled_in_wake) at every corner; pytest cases of a 2 LSB offset and an
       unsampled cell.
     - fixed; -0.51 to +0.44 LSB and 16 cells at every corner in the clean-clone sign-off run
   * - R14
     - The VSWH regulator and the VSWL follower had no stability check.
     - medium
     - Loop-gain runs of both rails by Tian's method at the bleed current and under the 115 uA and 80 uA
       switching load.
     - locked rows vswh_regulator_stability and vswl_regulator_stability at every corner.
     - fixed; worst 64.5 deg (VSWH, ff) and 67.8 deg (VSWL, ss) in the clean-clone sign-off run
   * - R15
     - A loop with reversed feedback read about 270 degrees of phase margin and passed.
     - medium
     - Every loop-gain run prints its low-frequency phase, DC gain and gain margin, and prints -1 as its
       margin unless T starts within 20 degrees of zero phase with more than 20 dB of gain.
     - loop and bias benches; the planted fault with the VSWH pair's inputs swapped, caught by the
       vswh_regulator_stability row.
     - fixed; the planted fault reads -7.2 degrees at tt (`signoff sim` of the bias bench on a patched copy)
   * - R16
     - PRE released the CAL bus dump about 5 ns before GC connects cell 0, so the first calibration started
       from about 1 V on the hold node.
     - low
     - PRE has a flip-flop of its own and falls one clock into WAKE, on the edge where SMP of cell 0 rises,
       half a clock after the drivers have connected cell 0 (design note on the sequencer's output timing).
     - cal bench prints hold0_at_smp_v, the highest level of cell 0's hold node in the first clock of its
       sample window; the logic testbench checks that the bus is always dumped or on a retimed cell.
     - fixed; 0.50 to 0.51 V at tt and 0.58 to 0.59 V at ss_n40C_1v62 against 1.01 to 1.02 V and 0.86 to 0.87 V
       before (`signoff sim` of the cal bench, two samples, extracted msb_array)
   * - R17
     - READY decoded two state bits that both changed from BIAS to WAKE, so a skew could pulse it.
     - low
     - The state is encoded so that READY is one bit of the state register, a flip-flop output in the
       synthesised netlist (BIAS 00, WAKE 01, RUN 11, OFF held by the reset synchroniser).
     - logic testbench on the synthesised netlist with a random delay on every cell output, eight seeds;
       a test that READY and PRE are flip-flop outputs; gate-level runs of the routed netlist.
     - fixed; the delayed netlist shows no READY pulse, where the earlier logic pulsed READY for 0.15 and
       0.04 ns at two of the eight seeds. The run of the routed netlist with its SDF (R7) checks SMP and
       unknown outputs, not READY

Findings of the review of the signed-off converter
--------------------------------------------------

The converter signed off at three corners was reviewed again over the whole operating range. R19, R20, R21,
R23 and R25 are open, with no change made for them yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R18
     - When hot at 1.62 V the bias lines, rails and reference came up about 1.1 us after PD fell, against 600 ns
       of BIAS, so cal_error read 0.76 to 0.93 LSB at ss_85C_1v62 and ff_85C_1v62. The sign-off corners did
       not show it.
     - high
     - bias_gen has a start-up boost enabled by the logic's BST output, which is high only in BIAS: the VBC
       isolation resistor opened while VBC lies low, a slew tail on the VBN buffer, a stronger vbp pull-down
       with its own release, and the VSWH integrator held at its diode (design note on the fast start of the
       bias lines). BIAS is 47 clocks. ss_85C_1v62 is a fourth sign-off corner.
     - cal_error, settle and the stability rows at ss_85C_1v62 in CI; the bias bench prints the time at which
       the reference, a coarse source and both rails enter their bands, and the row bias_startup holds the number
       that enter after the end of BIAS at zero at every sign-off corner;
       `make crossings` at the five other crossings.
     - fixed; at ss_85C_1v62 the reference enters its 0.3 % band 448 ns after PD falls and VSWH its 10 mV band
       at 480 ns, against 500 ns of BIAS and 956 and 1084 ns before. cal_error there reads 0.095 to 0.142 LSB
       (clean-clone sign-off run, eight samples, extracted msb_array). Every crossing row is met (document on
       crossings of the specification's ranges). At RANGE 0 to 2 the output now overshoots during the wake-up,
       and the wake-up after a short EN pulse with CLK stopped (R4) takes 3.06 us, both listed in
       signoff/pending
   * - R19
     - The agreement row predicts the MSB INL with every line exactly at the CAL reference, so the model's
       injection, droop and noise terms are never compared with the transistors.
     - high
     - The prediction is to use the model's own terms for the sample and netlist of the run.
     - a dac run at tt with the model's injection scaled by five must fail model_agreement, outside CI.
     - open
   * - R20
     - At ff the calibrated error moves with the trim (0.129 LSB at the bottom of the range, -0.017 LSB at the
       top), because X in calibration follows the hold node.
     - medium
     - X is to stay within 0.05 V between calibration and operation over the trim range.
     - cell bench at both trim ends and mid at every sign-off corner, printing vx_cal - vx_run.
     - open
   * - R21
     - The logic's setup slack is taken against a 1.60 V Liberty, but the logic runs behind the header, whose
       drop is not timed, and the slow devices are never timed hot.
     - medium
     - The logic is to be timed at the rail it gets.
     - a transient of the kit-cell logic behind the header at ss_n40C_1v62 across a slot boundary.
     - open
   * - R22
     - The RANGE pins drove bias_gen directly while READY fell three clocks later, so a RANGE change in RUN
       moved the full scale by up to 25 LSB with READY high, and a RANGE pulse shorter than a clock disturbed
       VBN without a restart.
     - low
     - bias_gen takes its range from the logic's registered RSEL outputs, which change on the edge on which
       READY falls.
     - `make review-r22`: the whole converter with RANGE 3 to 2 in RUN and with a 5 ns RANGE pulse, tt, no
       mismatch, outside CI (design note on a RANGE change in RUN).
     - fixed; READY falls 0.41 ns before the output leaves its band after the step and 2.76 ns before it
       after the pulse (runs r22-range_step and r22-range_pulse, schematic with msb_array extracted)
   * - R23
     - With CLK stopped and EN high, READY stays high while no cell is refreshed, and the cells pass 0.1 LSB
       after about 60 us at ff, 85 C.
     - low
     - The datasheet is to state what a stopped clock does, or a clock-loss detector is to drop READY.
     - driver bench with CLK stopped for 5 us; cell bench with a 60 us hold at ff_85C_1v98.
     - open
   * - R24
     - A dac run cost 13.7 to 15.2 CPU-minutes against 8, and CI 156 CPU-minutes against 120, because the run
       held code 255 for 335 of its 441 clocks and READY came 2.55 us after EN.
     - medium
     - READY comes 1.78 us after EN. The dac bench holds code 255 until 2 clocks after READY, runs one clock
       for each MSB step, 8 random codes and 6 final clocks (design note on the whole-converter bench run
       time).
     - CPU time of every bench from a clean-clone run in the README.
     - open; one dac run takes 6.7 to 7.8 CPU-minutes (7.6 to 8.4 in the run before) and the whole of .ci/run
       133 CPU-minutes and 25.3 minutes on 8 cores (clean-clone run of 56b0ead), against 8, 120 and 25, listed
       in signoff/pending
   * - R25
     - With a reference that stops at AVDD the bias start, leaning on IREF rising above AVDD, is late: the
       wake-up exceeds 3 us at ss_n40C_1v62 and ff_85C_1v98.
     - high
     - none
     - none: all testbench sources are ideal
     - open; listed in signoff/pending

Records at the slow corner
--------------------------

Both records come from `signoff sim` runs of the schematic at ss_n40C_1v62 (1.62 V, -40 C, high resistors and
capacitors).

The loop bench with the trim at the two ends of its range (`--at trim=-1.6e-6` and `--at trim=1.6e-6`):

==================  ===========  ===========
Figure              Trim bottom  Trim top
==================  ===========  ===========
phase margin        82.5 deg     80.5 deg
unity-gain freq.    12.5 MHz     26.1 MHz
sample switch Ron   1299 Ohm     2036 Ohm
C_hold              110.6 fF     117.4 fF
Ron times C_hold    0.14 ns      0.24 ns
loop time constant  12.7 ns      6.1 ns
hold node           0.519 V      0.615 V
==================  ===========  ===========

The bias bench gives the headroom of cal_ref (Vds - Vdsat) as 0.202 V for the worst reference unit source,
0.114 V for the worst unit cascode and 0.311 V for the pfet_01v8_lvt mirror and its cascodes, with the mirror
input at 0.569 V and 31.91 uA on the CAL bus.
