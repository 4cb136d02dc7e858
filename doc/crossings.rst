Crossings of the specification's ranges
=======================================

rinsetrim-dac is specified from 1.62 to 1.98 V and from -40 to 85 C. Its sign-off corners tie the slow
devices to -40 C, 1.62 V and high resistors and capacitors, and the fast devices to 85 C, 1.98 V and low
ones. The six corners below are combinations within that range which the sign-off corners skip. Each block's
short bench was run once at each of them, outside CI, with the same cells, benches and limits as the
sign-off configuration. The whole-converter benches (dac and pd) were not run at these corners, because one
dac run alone takes about half an hour.

Corners
-------

=====================  =======  ======  ===========  ======================  ==============================
Corner                 Devices  Supply  Temperature  Resistors, capacitors   Crosses
=====================  =======  ======  ===========  ======================  ==============================
ff_85C_1v62            ff       1.62 V  85 C         low                     ff_85C_1v98 at the low supply
ss_85C_1v62            ss       1.62 V  85 C         high                    ss_n40C_1v62 when hot
tt_n40C_1v80           tt       1.80 V  -40 C        typical                 tt_27C_1v80 when cold
tt_85C_1v80            tt       1.80 V  85 C         typical                 tt_27C_1v80 when hot
ss_n40C_1v62_rc_low    ss       1.62 V  -40 C        low                     ss_n40C_1v62 with low passives
ff_85C_1v98_rc_high    ff       1.98 V  85 C         high                    ff_85C_1v98 with high passives
=====================  =======  ======  ===========  ======================  ==============================

DVDD equals AVDD at every corner.

Runs
----

Every figure below comes from one run of this command, made by ``make crossings``::

    signoff sim flow/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/BENCH-CORNER

The cal bench adds ``--samples 2`` and runs two mismatch samples with signoff's fixed seeds. The other
benches run without mismatch. All blocks are simulated from their schematics except msb_array, which is its
merged extraction (Magic's capacitance-only extraction with the parallel fingers merged and the dummies left
out). The limits are the specification's, as in the sign-off configuration, and signoff printed the verdict
of each row.

The runs were made with a BIAS state of 40 clocks, in which the cal bench's first slot starts 430 ns after EN
and the settle bench's steps fall at 660 and 780 ns. BIAS has since grown to 60 clocks (design note on the
first cell after BIAS), and the two cal runs that missed were made again with the bench's first slot at
630 ns (below).

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - ff_85C_1v62
     - ss_85C_1v62
     - tt_n40C_1v80
     - tt_85C_1v80
     - ss_n40C_1v62_rc_low
     - ff_85C_1v98_rc_high
   * - droop
     - cell.droop_lsb
     - at most 0.1 LSB
     - 0.0039 met
     - 0.0031 met
     - 0.0018 met
     - 0.0046 met
     - 0.0001 met
     - 0.0084 met
   * - cal_loop_stability
     - loop.phase_margin_deg
     - at least 60 deg
     - 87.7 met
     - 89.0 met
     - 80.8 met
     - 89.0 met
     - 78.6 met
     - 91.3 met
   * - vbn_buffer_stability
     - bias.vbn_loop_pm_deg
     - at least 60 deg
     - 71.9 met
     - 70.5 met
     - 65.7 met
     - 71.2 met
     - 71.6 met
     - 67.6 met
   * - vbc_buffer_stability
     - bias.vbc_loop_pm_deg
     - at least 60 deg
     - 72.4 met
     - 73.1 met
     - 71.0 met
     - 72.5 met
     - 72.5 met
     - 71.6 met
   * - vswh_regulator_stability
     - bias.vswh_loop_pm_deg
     - at least 60 deg
     - 64.4 met
     - 70.6 met
     - 69.9 met
     - 67.7 met
     - 67.7 met
     - 70.0 met
   * - vswl_regulator_stability
     - bias.vswl_loop_pm_deg
     - at least 60 deg
     - 82.3 met
     - 80.3 met
     - 77.3 met
     - 79.7 met
     - 78.0 met
     - 78.8 met
   * - cal_error
     - cal.error_lsb, worse of two samples
     - at most 0.25 LSB
     - 0.200 met
     - 0.465 missed
     - 0.052 met
     - 0.113 met
     - 0.379 missed
     - 0.209 met
   * - settle
     - settle.time_ns
     - at most 8 ns
     - 9.5 missed
     - 9.5 missed
     - 5.30 met
     - 5.81 met
     - 9.5 missed
     - 5.92 met

The benches print more figures that no row judges. Those that bear on the failures below are listed here
from the same runs. The reference drift is the largest departure of the CAL reference in an earlier slot
from its reading in the last slot, over both samples. The rail start-up is the last time after PD falls
that VSWH or VSWL lies 10 mV or more from its level, against the 400 ns that the BIAS state then lasted.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_85C_1v62
     - ss_85C_1v62
     - tt_n40C_1v80
     - tt_85C_1v80
     - ss_n40C_1v62_rc_low
     - ff_85C_1v98_rc_high
   * - cell.err_lsb
     - 0.041
     - 0.043
     - -0.030
     - 0.032
     - -0.033
     - 0.086
   * - cal.ref_drift_lsb
     - 0.029
     - 0.350
     - -0.083
     - -0.069
     - 0.394
     - -0.084
   * - bias.wake450_err_pct
     - 1.23
     - 0.001
     - -0.189
     - 0.077
     - 12.8
     - -0.065
   * - bias.wake600_err_pct
     - -0.006
     - -0.008
     - -0.017
     - -0.003
     - -0.032
     - -0.021
   * - bias.vswh_wake_ns
     - 553
     - 322
     - 387
     - 461
     - 531
     - 355
   * - bias.vswl_wake_ns
     - 449
     - 413
     - 396
     - 396
     - 834
     - 467
   * - settle.settle_p_up
     - 9.5
     - 9.5
     - 5.30
     - 5.81
     - 9.5
     - 5.55

Failures
--------

Settling at 1.62 V
~~~~~~~~~~~~~~~~~~

At all three crossings with the low supply, IOUTP on the step that brings it full scale is still 2.2 to
4.1 mV (1.2 to 1.7 LSB) from its final level at the end of the period, so the bench counts the whole
9.5 ns. The other three edges settle within 4.4 to 7.6 ns, and the 1.8 V and 1.98 V crossings settle within
5.9 ns. The same side reads 9.5 ns at ss_n40C_1v62 in the design note on full-scale step settling, so the
low supply is the common factor. The likely mechanism is the VSWH pass stage, which has about 0.1 V across
it at 1.62 V (design note on the low-swing rail loops), so the rail and node X of every cell recover slowly
from the switching edge and draw charge from the output after it has first entered the band.

Calibration at the slow corner and 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_85C_1v62 and ss_n40C_1v62_rc_low cell 0 holds 0.37 to 0.46 LSB more than the reference, while the
other fifteen cells lie within 0.08 LSB. The CAL reference read in cell 0's slot is 0.23 to 0.39 LSB above
its reading in the last slot. Cell 0 is calibrated first after the BIAS state, so the bias lines are most
likely still settling when it samples. The bias bench agrees at ss_n40C_1v62_rc_low, where the reference is
still 12.8 % off 450 ns after PD falls and VSWL takes 834 ns to come within 10 mV. At ss_85C_1v62 the bias
bench alone settles by 450 ns, so there the load of the array and the drivers on the lines probably slows
them.

With BIAS at 60 clocks, `signoff sim flow/crossings.toml cal --corner CORNER --samples 2 -j 1` gives 0.112 and
0.126 LSB at ss_85C_1v62 and 0.034 and 0.035 LSB at ss_n40C_1v62_rc_low, both met.

Margins
-------

At the hot corners every cell carries 0.08 to 0.21 LSB more than the reference, which leaves
ff_85C_1v98_rc_high 0.04 LSB inside the cal_error limit. In the cell bench at that corner node X sits 0.41 V
in calibration and 0.61 V in run, so the finite output resistance of the memory path probably accounts for
part of the offset. VSWH at ff_85C_1v62 takes 553 ns to come within 10 mV of its level, the longest of the
crossings and longer than at the sign-off corners (420 to 519 ns).

After the start-up change of the bias lines
-------------------------------------------

The start-up of bias_gen was changed afterwards so that VBN and VPRE approach their levels from below and the
output no longer overshoots during the wake-up (design note on the wake-up overshoot of the bias lines), and
VSWL got a start-up boost (design note on the low-swing rail start-up). The hot crossings were then run again
with `signoff sim flow/crossings.toml BENCH --corner CORNER` (cal with two samples), msb_array extracted.

=====================  ==============  ==============  ================  =================  ==========
Corner                 cal_error       CAL reference   reference 600 ns  VSWH / VSWL within  settle
                       (two samples)   drift in WAKE   after PD falls    10 mV after PD
=====================  ==============  ==============  ================  =================  ==========
ff_85C_1v62            0.919, 0.934    -7.2 LSB        -42 %             975 / 1023 ns      9.5 ns
ss_85C_1v62            0.734, 0.754    -4.0 LSB        -30 %             1064 / 1137 ns     9.5 ns
tt_85C_1v80            0.399, 0.423    -1.2 LSB        not run           not run            not run
tt_n40C_1v80           0.046, 0.050    not read        not run           not run            not run
ss_n40C_1v62_rc_low    0.021, 0.023    not read        not run           not run            5.42 ns
ff_85C_1v98_rc_high    0.174, 0.189    not read        not run           not run            not run
=====================  ==============  ==============  ================  =================  ==========

At the hot corners the bias lines now come up well after the 600 ns of BIAS, because VBN waits below its level
until VBC is up and then rises at the slew of its buffer, so the CAL reference is still several LSB low while
the first cells are calibrated, and cal_error misses its limit at ff_85C_1v62, ss_85C_1v62 and tt_85C_1v80.
The settle bench at the two hot 1.62 V crossings starts its steps while the output is still rising towards
full scale, so its 9.5 ns there is a start-up figure rather than a settling time.

The whole converter at ff_85C_1v62 without mismatch (the dac bench) still wakes within its limit, because the
refreshes in RUN correct the early cells before the final level is taken: wake-up 2.81 us, READY 2.55 us,
wake-up peak 1.006, MSB INL 0.065 LSB and the final full scale 0.64 LSB above 15 CAL references and the LSB
segment.

With the fast start of the bias lines
-------------------------------------

bias_gen now has a start-up boost that the logic enables through BST during a BIAS of 47 clocks, which ends
500 ns after PD falls (design note on the fast start of the bias lines), and ss_85C_1v62 has become a sign-off
corner. The five remaining crossings were run again with the commands of ``make crossings`` (cal with two
samples), on the schematic with msb_array extracted, with the range inputs of the bias and cal testbenches
held at RANGE 0 for the first four clocks as the logic's RSEL outputs are. Start-up is the last entry after
PD falls into the band of 0.3 % for the CAL reference and the coarse source and of 10 mV for the rails (bias
testbench). cell and loop were run with a 45-clock BIAS, which they do not use.

=====================  ===========================  ===============  ==============  =========  ==========
Corner                 Start-up, reference, coarse  cal_error        Reference       settle     droop
                       source, VSWH, VSWL (ns)      (two samples)    drift in WAKE
=====================  ===========================  ===============  ==============  =========  ==========
ff_85C_1v62            464, 447, 436, 442           0.094, 0.108     0.029, 0.034    5.41 ns    0.0055
tt_n40C_1v80           294, 318, 206, 307           0.035, 0.046     0.014, 0.015    5.32 ns    0.0020
tt_85C_1v80            372, 355, 369, 391           0.096, 0.104     0.027, 0.029    5.42 ns    0.0041
ss_n40C_1v62_rc_low    392, 385, 389, 333           0.029, 0.030     0.014, 0.014    5.42 ns    0.0010
ff_85C_1v98_rc_high    244, 214, 253, 318           0.180, 0.207     0.026, 0.027    5.83 ns    0.0087
=====================  ===========================  ===============  ==============  =========  ==========

cal_error, the reference drift and droop are in LSB. The phase margins are 78.6 to 91.7 deg for the
calibration loop and at least 63.0 deg for the four buffer and regulator loops (VBC at ss_n40C_1v62_rc_low),
so every row is met at every crossing. The reference in each WAKE slot now lies within 0.034 LSB of its
reading in the last slot, against up to 7.2 LSB before.

The whole converter was run once at ff_85C_1v62 without mismatch
(``signoff sim flow/crossings.toml dac --corner ff_85C_1v62 --samples 0``): wake-up 1.23 us, READY 1.78 us,
MSB INL 0.069 LSB, the final full scale 0.73 LSB above 15 CAL references and the LSB segment (anchor_lsb),
and a wake-up peak of 1.007 times the final full scale. At the new sign-off corner ss_85C_1v62, which holds
no whole-converter row, the same run (``signoff sim signoff/rinsetrim.toml dac --corner ss_85C_1v62
--samples 0``) gives wake-up 0.52 us, READY 1.79 us (the logic's reset is released after the first clock
edge that follows EN there, so READY comes one clock late), MSB INL 0.069 LSB, anchor_lsb 0.85 LSB and a peak
of 1.013.
