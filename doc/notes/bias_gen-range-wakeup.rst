Wake-up overshoot at the lower ranges
=====================================

The start diode xst holds VBN below its level until VBC is up, so the cascode source nodes of the array
rise while the unit sources carry little current (design note on the wake-up overshoot of the bias lines).
It carries the whole 20 uA of IREF, and its margin below the input diode depends on how many input segments
the range enables. At RANGE 3 four segments are on and xst has eight times their density, which holds VBN
80 to 120 mV low. At RANGE 0 eight segments share the same current, the ratio falls to four, and the hold
shrank to 20 to 29 mV at tt. VBN then rose 34 mV above its level, VBC 102 mV above its own, and at code 255
the output reached 1.39 times its final full scale (1.08 at RANGE 1, 1.01 at RANGE 2).

Design
------

The start diode now has a segment for each input segment that the range adds. xst5 to xst8 sit behind
switches xss5 to xss8, which take the enables en5, en6 and en78 of the input segments, so the start diode
keeps eight times the density of the enabled input diode at every range. At RANGE 3 the new segments are
off, and they add only their gate load (about 0.7 pF) to VBN. Each new segment has the W/L of a quarter
of xst (W = 10 um, L = 2 um) rather than its length, because the gates stay on VBN at every range and the
long version added about 10 pF to the line.

Results
-------

Output peak during the wake-up at code 255 at tt_27C_1v80 without mismatch, from the deck of the dac
testbench stopped at 1.2 us and run by hand with the sign-off start-up file (extracted msb_array). At
RANGE 0 to 2 the peak is taken against the final full scale of the dac testbench on the unchanged
bias_gen at the same range (0.2543, 0.3385 and 0.4060 V). No such run exists at RANGE 3, so the peak
there is taken against the output at 1.2 us.

==============================  ==============  ==============  ==============
Figure                          before          after           runs after
==============================  ==============  ==============  ==============
RANGE 0 peak ratio              1.392           1.067           r0_v2
RANGE 1 peak ratio              1.081           1.032           r1_v2
RANGE 2 peak ratio              1.010           1.016           r2_v2
RANGE 3 peak ratio              not run         1.007           r3_v2
RANGE 0 output at 1.2 us        1.007           0.995           r0_p0, r0_v2
==============================  ==============  ==============  ==============

The figures before at RANGE 1 and 2 are those of the dac testbench. At RANGE 2 the peak rose from 1.010
to 1.016, and the cause has not been traced. The RANGE 3 figure is close to the 1.010 of the dac
testbench at tt before the change (design note on the low-swing rail start-up). At RANGE 0 the output
lies 0.5 % below full scale at 1.2 us, where it was 0.7 % above it before.

The other testbenches after the change are below (`signoff sim`, schematic, with the extracted msb_array
where the testbench uses it). The figures before are those of the design note on the low-swing rail
start-up.

==============================  ===================  ===================  ===================
Figure, before/after            tt_27C_1v80          ss_n40C_1v62         ff_85C_1v98
==============================  ===================  ===================  ===================
VBN loop phase margin           71.1/71.3 deg        65.8/66.0 deg        73.8/74.0 deg
VBC loop phase margin           71.1/71.1 deg        70.7/70.7 deg        71.4/71.4 deg
VSWH loop phase margin          68.6/68.6 deg        73.9/73.9 deg        64.5/64.5 deg
VSWL loop phase margin          72.4/72.4 deg        67.8/67.8 deg        73.6/73.6 deg
bias AVDD current               311/311 uA           305/305 uA           311/311 uA
cal error                       not run              0.040, 0.040/        0.106, 0.113/
                                                     0.037, 0.042 LSB     0.109, 0.116 LSB
settle time                     not run              5.76/5.76 ns         not run
power-down current              not run              not run              0.205/0.192 uA
==============================  ===================  ===================  ===================

The runs are bias2_<corner>, cal2_<corner>, settle2_ss_n40C_1v62 and pd2_ff_85C_1v98. Every loop of the
bias testbench reads a low-frequency gain of 28 dB or more. With the inputs of the VSWH regulator swapped
(the planted fault), the bias testbench reads -1 deg for the VSWH loop at tt (run fault2_tt_27C_1v80).

Trials
------

Each trial changed bias_gen only and ran on the hand deck above at RANGE 0 and tt.

==============================================  ==================================================  ==============
Change                                          Figures                                             Run
==============================================  ==================================================  ==============
unchanged                                       peak 1.392, VBN 20 to 29 mV low until VBC is up,    r0_p0
                                                then 34 mV high, VBC 102 mV high
start segments W = 40 um, L = 8 um              peak 1.143, VBN 34 to 44 mV low until VBC is up,    r0_v1, r0_p1,
                                                then 13 mV high, VBC 36 mV high, cal error 0.648    r3_v1,
                                                and 0.706 LSB at ff_85C_1v98                        cal1_ff_85C_1v98
start segments W = 20 um, L = 2 um              output still 1.30 times full scale at 1.2 us        r0_v3
start segments W = 10 um, L = 2 um (adopted)    peak 1.067                                          r0_v2
==============================================  ==================================================  ==============

With the long segments the RANGE 3 peak stayed at 1.004 of the output at 1.2 us (run r3_v1), and the
cal error at ss_n40C_1v62 was 0.037 and 0.042 LSB (run cal1_ss_n40C_1v62). The cal error at ff is
likely due to their extra gate load on VBN, which slows the line after the hand-over at the corner where
it settles last.
