Low-swing rail start-up
=======================

The sequencer gives 60 clocks (600 ns) of BIAS after PD falls before the first cell is calibrated, and VSWH
and VSWL should then lie within 10 mV of their levels. With the VBN hold of the wake-up overshoot fix (design
note on the wake-up overshoot of the bias lines) VSWL reached that band only 589 ns (tt_27C_1v80), 1004 ns
(ss_n40C_1v62) and 920 ns (ff_85C_1v98) after PD fell, and VSWH 527, 420 and 631 ns.

VSWL can rise only as fast as the follower xslb charges the 43.2 pF decoupling, because the shunt only sinks.
xslb carries 20 uA at the rail level and about 70 uA at most while the rail is low, so at ss, -40 C VSWL
still lay 123 mV low 450 ns after PD fell, when its reference nvl was already within 9 mV (hand run
hand/base_ss_n40C_1v62). Meanwhile the
loop held the shunt off, the integrator wound down by 150 mV once the wind-up switch xawl had let go, and the
rail then overshot by 22 mV and came back on the integrator's time constant.

Design
------

A second follower xlbf on VBC, four times as wide as xslb, is switched in by xlbs while the shunt gate no2
sits well below its idle level. xlbi, at a tenth of the current density of the shunt, holds nlo low against
0.25 uA from vbp at the idle no2 and lets nlo rise once no2 falls below its trip point, as it does while VSWL
lies below its reference. The follower then charges the rail along with xslb, and the loop cuts it off as
soon as VSWL passes nvl and no2 rises. xqlo holds nlo low in power-down.

The trip point lies below the idle no2 by the margins below (dc sweeps of xlbi and its pull-up with vbp at its
operating level, hand runs hand/trip_<corner>). A narrower xlbi trips too close to the idle
level, and the boost then conducts at rest (eighth trial).

==============================  ==============  ==============  ==============
xlbi width                      tt_27C_1v80     ss_n40C_1v62    ff_85C_1v98
==============================  ==============  ==============  ==============
6 um                            64 mV           32 mV           75 mV
8 um (adopted)                  77 mV           45 mV           90 mV
12 um                           95 mV           60 mV           110 mV
==============================  ==============  ==============  ==============

When the load draws current out of VSWL, no2 falls in the same way and the boost sources it, so the reverse
shift of the rail falls from 71 to 137 mV to about 2 mV.

Results
-------

Schematic, bias testbench (`signoff sim`), runs bias0_<corner> before and bias2_<corner> after. Start-up is
the last time the rail lies 10 mV or more from its level after PD falls, and the overshoot is the largest
excursion of the rail above its level in the same window.

==============================  ===================  ===================  ===================
Figure, before/after            tt_27C_1v80          ss_n40C_1v62         ff_85C_1v98
==============================  ===================  ===================  ===================
VSWL start-up                   589/553 ns           1004/447 ns          920/687 ns
VSWL overshoot                  7.1/7.9 mV           21.7/9.4 mV          16.0/7.1 mV
VSWH start-up                   527/532 ns           420/423 ns           631/640 ns
VSWL phase margin, bleed/load   93.2/78.9 deg,       85.9/74.3 deg,       92.5/79.5 deg,
                                90.0/72.4 deg        83.5/67.8 deg        89.6/73.6 deg
VSWH loop phase margin          68.6/68.6 deg        73.9/73.9 deg        64.5/64.5 deg
VBN loop phase margin           71.1/71.1 deg        65.8/65.8 deg        73.9/73.8 deg
VBC loop phase margin           72.6/71.1 deg        71.9/70.7 deg        72.9/71.4 deg
VSWL reverse shift              -70.6/-1.8 mV        -136.6/-1.0 mV       -78.6/-2.5 mV
VBC at 600 ns                   -4.0/-4.9 mV         +0.1/-0.1 mV         -41.1/-45.7 mV
bus current at 600 ns           -0.30/-0.34 %        -0.014/+0.002 %      -7.3/-8.1 %
bias AVDD current               310/311 uA           305/305 uA           310/311 uA
==============================  ===================  ===================  ===================

The VSWL levels, the load shifts of both rails and the power-down current of the bias testbench are
unchanged.

The other testbenches after the change are below (`signoff sim`, schematic, with the extracted msb_array
where the testbench uses it). The dac figures before are from runs dac1_<corner> of the design note on the
wake-up overshoot of the bias lines, and the cal figure before at ff from its run cal1_ff_85C_1v98. No dac
or cal run was made here on the unchanged bias_gen. The other figures before are from the unchanged
bias_gen on a copy of the project (runs <bench>0_<corner>).

==============================  ===================  ===================  ===================
Figure, before/after            tt_27C_1v80          ss_n40C_1v62         ff_85C_1v98
==============================  ===================  ===================  ===================
wake_peak_ratio                 1.007/1.010          1.008/1.010          1.010/1.011
wake-up                         0.672/0.692 us       0.822/0.982 us       1.602/1.712 us
MSB INL                         0.131/0.103 LSB      0.097/0.083 LSB      0.117/0.075 LSB
power                           1.846/1.898 mW       1.620/1.658 mW       2.072/2.133 mW
cal error                       -/0.046, 0.054 LSB   -/0.040, 0.040 LSB   0.150/0.106, 0.113
settle time                     not run              5.82/5.76 ns         5.31/5.29 ns
power-down current              not run              not run              0.205/0.205 uA
droop                           not run              not run              0.0031/0.0066 LSB
cal loop phase margin           -/82.8 deg           -/81.0 deg           -/86.1 deg
==============================  ===================  ===================  ===================

The runs after are dac2_<corner>, cal2_<corner>, settle2_<corner>, pd2_ff_85C_1v98, cell2_ff_85C_1v98 and
loop2_<corner>.
The cal row gives both mismatch samples after the change, and its figures are in LSB. Against the earlier
runs the wake-up time of the dac testbench is 0.02 to 0.16 us later and its power 0.04 to 0.06 mW higher.
The droop of the cell testbench moved from 0.0031 to 0.0066 LSB, as the cell current at the start of the
hold moved by 7 nA. With the inputs of the VSWH regulator swapped (the planted fault), the bias testbench
still reads -1 deg for the VSWH loop at tt (run fault2_tt_27C_1v80).

Trials
------

Each trial changed bias_gen only. The start-up figures are from the wake-up transient of the bias
testbench, run by hand on the schematic with signoff's start-up file (runs hand/<trial>_<corner>), and give
tt, ss and ff in that order.

==============================================  ==================================================  ==============
Change                                          Figures                                             Run
==============================================  ==================================================  ==============
boost follower W = 80 um, xlbi W = 6 um         VSWL 553, 447, 689 ns, VSWH 532, 422, 640 ns,       hand/v1_*,
                                                VSWL load phase margin 68.4 deg (ss), trip only     bias1_*
                                                32 mV below the idle no2 at ss
boost follower W = 40 um                        VSWL 545, 650, 687 ns, overshoot 24.8 mV (ss)       hand/v2_*
as above, xhelp W = 12 um                       VBN 179 to 245 mV above its level                   hand/v3_*
as the first, xlbh holding the integrator      VSWL 593, 494, 700 ns                               hand/v4_*
while nlo is high
boost follower W = 24 um, L = 0.15 um           VSWL 561, 744, 682 ns, overshoot 26.5 mV (ss)       hand/v5_*
as the first, VBN buffer tail on nin           VBN 68 mV low at 600 ns, VSWH 1075 ns, VSWL         hand/v6_ff
                                                1084 ns (ff)
as the first, xlbs on the rail side of xlbf    VSWL 563, 566, 689 ns, overshoot 15.4 mV (ss)       hand/v8_*
xlbi W = 3 um                                   VSWL bleed phase margin 7.6 deg (ss), the boost     try_v9_ss
                                                conducts at rest
xlbi W = 12 um                                  VSWL 539, 588, 685 ns, overshoot 10.5 mV (ss)       hand/v10_*
as above with xlbh                              VSWL 594, 457 ns                                    hand/v11_*
xlbi W = 8 um with xlbh                         VSWL 594, 506, 695 ns                               hand/v12_*
xlbi W = 8 um (adopted)                         VSWL 553, 447 ns                                    hand/v13_*
==============================================  ==================================================  ==============

The try_v9_ss run is the bias testbench run through `signoff sim` on a copy of the project. Holding the
integrator at the mirror diode while the boost is on removes most of the overshoot, but VSWL then lags nvl
by up to 20 mV at tt and the last 10 mV take longer.

Open items
----------

At ff, 85 C neither rail meets 600 ns, and the boost cannot change that. Both follow their references, and
these follow VBN, which the start diode holds 60 to 80 mV low until VBC is up. The VBN buffer, whose tail
is biased from VBN, then brings the line up at about 0.2 mV/ns. 600 ns after PD falls VBN is still
8 mV and VBC 46 mV low in the bias testbench, and nvl 35 mV. The gate of xlbf adds about 0.35 pF to VBC (from its
area), VBC is 4.6 mV further from its level at that time than before, and VSWH comes 9 ns later at ff. A faster
approach of VBN after the hand-over has to keep the wake-up overshoot away, and wider xhelp and a buffer tail
biased from nin both failed (third and sixth trials).

The VSWL load phase margin is 5.9 to 6.5 degrees lower than before, and the cause has not been traced.
