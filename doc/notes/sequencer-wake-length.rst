Sequencer wake-up length
========================

BIAS lasts 47 clocks and the WAKE slots are as short as the calibration loop allows at each RANGE. The
lengths are set once, in the logic's package, and every testbench takes them from there: the logic
testbenches read the package, the Python benches call ``rinsetrim.sequence``, and the decks include the
parameters that ``make all`` writes to build/sequence/timing.spice.

=====  ==========  ================  ==========  ============
RANGE  WAKE slot   sample window     READY       READY after EN
=====  ==========  ================  ==========  ============
3      8 clocks    clocks 1 to 6     clock 178   1.78 us
2      9 clocks    clocks 1 to 7     clock 194   1.94 us
1      9 clocks    clocks 1 to 7     clock 194   1.94 us
0      10 clocks   clocks 1 to 8     clock 210   2.10 us
=====  ==========  ================  ==========  ============

READY is counted from EN as 3 synchroniser clocks, BIAS and 16 WAKE slots. The BIAS length comes from the
start-up of the bias lines (design note on the fast start of the bias lines): the slot lengths below were
chosen with a BIAS of 30 clocks, and BIAS then grew to 45 and 47 clocks. RUN slots stay at 25 clocks with
SMP high from clock 1 to 22.

Outputs for bias_gen
--------------------

The logic drives two more outputs, both straight from flip-flops, so neither can pulse.

==========  ===========  ==========================================================================
Output      Reset value  Behaviour
==========  ===========  ==========================================================================
boost       1            high through BIAS, low from the edge that leaves BIAS, high again when a
                         RANGE change restarts BIAS (BST of bias_gen)
rsel[1:0]   0            the range the sequencer works at, which changes on the edge on which READY
                         falls (RSEL0 and RSEL1 of rinsetrim_core, RANGE0 and RANGE1 of bias_gen); it
                         resets to the lowest full scale, so bias_gen starts below the level of any
                         RANGE until the pins have passed the input stages
==========  ===========  ==========================================================================

The RANGE pins now reach only the logic. The block testbenches (cell, loop, driver and the model's block
runs) tie BST low, as in RUN, so every loop gain and operating point is taken with the boost off. The cal
testbench and the RUN-rotation testbench drive BST high from EN to the end of BIAS. Until bias_gen uses BST
it has no effect.

Choice of the slot length
-------------------------

A WAKE slot spends its first clock handing the CAL bus from one cell to the next and its last clock with SMP
open, so a slot of N clocks leaves N - 2 clocks of sampling. The loop gain of one cell was taken from the
loop testbench at each RANGE (schematic msb_cell, bias_gen and cal_ref, BST low).

=====  ============================  ============================
RANGE  UGF at ss_85C_1v62            UGF at ss_n40C_1v62
=====  ============================  ============================
3      12.6 MHz (tau 12.6 ns)        20.8 MHz (tau 7.7 ns)
2      13.6 MHz (tau 11.7 ns)        20.2 MHz (tau 7.9 ns)
1      13.7 MHz (tau 11.6 ns)        18.8 MHz (tau 8.4 ns)
0      12.5 MHz (tau 12.7 ns)        16.3 MHz (tau 9.8 ns)
=====  ============================  ============================

Runs build/hB/loop_ss_85C_1v62 and build/hB/loop_ss_n40C_1v62 (``--at range=0,1,2,3``). The phase margin is 79 to 89 degrees
wherever the testbench reports one. At ss_n40C_1v62, RANGE 1 and 2, the bench prints -1 because the phase at
its lowest frequency (10 kHz) is already -22 degrees with a DC gain of 57 dB, which is the bench's own check
and not a loop with reversed feedback.

The time constant hardly moves with RANGE, so a window of six clocks at RANGE 3 is 4.7 time constants at the
slowest corner. The preset error of a cell is a current, so it counts twice as many LSB at RANGE 0 as at
RANGE 3, and the lower ranges get one clock (RANGE 1 and 2) or two (RANGE 0) more to take out the extra
factor.

Calibration error
-----------------

cal_error is error_lsb of the cal testbench, the worst of the 16 cells of one mismatch sample, with the
extracted msb_array and the other blocks as schematics, 8 samples at each corner (``signoff sim`` with
``--samples 8``, or fewer where the table says so). The table gives the range over the samples.

==============  ================================  ================================
Corner          BIAS 30, as committed             BIAS 120, private copy
==============  ================================  ================================
tt_27C_1v80     1.409 to 1.629 LSB (4 samples)    0.033 to 0.055 LSB
ss_n40C_1v62    1.405 and 1.668 LSB (2 samples)   0.021 to 0.029 LSB
ff_85C_1v98     1.382 and 1.627 LSB (2 samples)   0.095 to 0.134 LSB
ss_85C_1v62     1.447 to 1.738 LSB (8 samples)    0.096 to 0.128 LSB
==============  ================================  ================================

With BIAS at 30 clocks every corner misses. bias_gen does not yet use BST, and 330 ns after EN the CAL
reference has hardly started. ref_drift_lsb reads -16 LSB at tt and at both slow corners (no reference
current in the slot of cell 0) and -9 to -11 LSB at ff, and the first cells store a current far from the
final one. These runs are build/hB/new_cal_CORNER. The tt run was stopped after four samples and the
ss_n40C_1v62 and ff_85C_1v98 runs were made with two, because the cause was plain. To judge the loop alone, the same deck was run from a private copy of the tree under build/, in
which timing.spice was written by hand with a BIAS of 120 clocks (1.23 us to the first slot) and the WAKE
slots above (build/hB/private_bias120, runs build/cal_CORNER). There ref_drift_lsb stays within 0.011 LSB, and every sample holds the limit of 0.25 LSB with
the 8-clock slots. The cal testbench runs no logic, so the longer BIAS needs no change to the counter.

Trials
------

Every trial is the cal testbench at ss_85C_1v62 with BIAS 120 (private copy), extracted msb_array, samples 1
and 2.

=====  ==========  =============  ==========  ==========  ==================================
RANGE  WAKE slot   sample window  sample 1    sample 2    run
=====  ==========  =============  ==========  ==========  ==================================
3      7 clocks    5 clocks       0.129 LSB   0.129 LSB   private_bias120_slot7
3      8 clocks    6 clocks       0.118 LSB   0.120 LSB   private_bias120
3      12 clocks   10 clocks      0.107 LSB   0.112 LSB   private_bias120_slot12
0      10 clocks   8 clocks       0.113 LSB   0.122 LSB   private_bias120, ``--at range=0``
=====  ==========  =============  ==========  ==========  ==================================

Shortening the slot from 12 to 8 clocks costs about 0.01 LSB and from 8 to 7 another 0.01 LSB, so the
remaining error is the static part (injection and droop), not the settling. The slot stays at 8 clocks at
RANGE 3, which keeps the settling term small for a cell whose trim lies at an end of its range, and which 8
samples do not reach. At RANGE 0 the 10-clock slot reads the same as RANGE 3 in LSB of its own range, with
ref_drift_lsb of -0.064 and 0.035 LSB. RANGE 1 and 2 were not run in the cal testbench.

Other runs with the committed lengths
-------------------------------------

==========================================  ================================================================
Run                                         Result
==========================================  ================================================================
pytest (tests/)                             81 passed
seq_bench                                   0 failures in 4212 checks, READY after 161, 177, 177 and 193
                                            clocks at RANGE 3, 2, 1 and 0
seq_reset                                   0 unknown outputs in the RTL and in the synthesised netlist
seq_flow (``make review-r7``)               0 violations, setup slack 0.114 ns at the slow corner
                                            (cal_cell[0] to dat[5]), hold slack 0.140 ns at the fast corner
review-r7, routed logic with delays         32 SMP pulses at each corner, none short, none at a slot
                                            boundary, no unknown output, shortest 59.7 ns
review-r4 at ss_n40C_1v62                   misses: READY falls with EN and rises again 1.626 us after EN,
                                            but the full-scale output is still 7.5 LSB low 4.0 us after EN
                                            and moves by 1.7 LSB in the final 25 clocks
settle at tt_27C_1v80, BIAS 30              misses: 9.5 ns, the full scale still rising at the steps
settle at tt_27C_1v80, BIAS 60              5.336 ns, as with the 12-clock slots, private copy
                                            build/hB/private_bias60 (logic rebuilt with BIAS_CLOCKS 60)
pd at tt_27C_1v80                           0.085 uA with the logic's new outputs on the core
==========================================  ================================================================

The review-r4 and settle misses at BIAS 30 have the cause of the cal misses: the cells of the first slots
are calibrated before the reference has come up, and in RUN each is corrected in turn, one slot of 250 ns
each. Both are expected to pass once bias_gen uses BST to start within BIAS.

One cal run takes 1.6 to 2.1 CPU-minutes and one settle run 2.6 CPU-minutes at BIAS 30 (ngspice's user and
system time, with other runs sharing the machine). The cal deck simulates 1.92 us against 2.89 us
before, but its cost is set by the 37 clocks it runs (four loads in BIAS, 17 slot edges and 16 measurement
steps), which did not change.
