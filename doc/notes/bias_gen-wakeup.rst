Bias line wake-up
=================

VBN drives the gates of every unit source, about 35 pF in the whole DAC. A plain cascoded diode settles that
line with a time constant of C/gm near 250 ns, and the earlier drive (the diode behind a 100 kOhm resistor,
with an nfet_01v8_lvt follower from the IREF node for the first charge) left the bus current 4.4 % high at
ss, -40 C and 8.2 % low at ff, 85 C 600 ns after power-down release. VBC, made by a degenerated diode behind
80 kOhm, was 25 to 105 mV low at that time. A first buffer, a pfet level shift fed from vbp, did not start
without the old follower and put the IREF pin at 0.27 V, with the segment cascodes in triode.

Design
------

The diode stays where it was, with its gates on the line behind the 100 kOhm resistor, and the IREF pin
stays at VBN. A unit-gain OTA (nfet_01v8_lvt pair, pfet_01v8_lvt mirror, 8 uA tail from VBN) now takes
the IREF node as its input and drives the line. The resistor carries only the OTA offset divided by
100 kOhm (18 to 63 nA, at most 0.3 % of the reference), so the diode still sets the current. The error
voltage across the resistor is amplified by the OTA, and the line time constant falls to about 40 ns.
VBC has the same OTA around its degenerated diode. The old followers still charge both lines from their
clamps and are cut off once the OTAs hold them.

Two start-up faults were also fixed. vbp was pulled down from its AVDD clamp by 8 uA only, so VBC and
VPRE waited 200 ns for it. A pull-down of a few tens of uA from vbp, in series with a pfet gated by VBC,
now brings it down and is released as soon as VBC rises. The pfet that releases the uncascoded start-up
diode is wider (W = 10 um), so it keeps conducting until the cascoded segments take the current. A gap
between the two had sent the IREF node to 1.46 V and VBN 32 mV high at ss.

In cal_ref, the mirror-gate preset was 4 to 6 mV below the operating level, because the replica current
source (W = 8 um, L = 8 um, uncascoded) ran 10 % above the reference units. It is now four units in the
reference-unit geometry with their cascode, and the replica pfet has the mirror cascode, so the preset is
within 0.1 mV.

Results
-------

Bias testbench (array gate load, 40-clock preset, start from the power-down clamps, times after PD falls).
At 400 ns PRE is still high and the bus is held by the dump, so no bus figure is given there.

============================  ===========  ============  ===========
Figure                        tt_27C_1v80  ss_n40C_1v62  ff_85C_1v98
============================  ===========  ============  ===========
VBN error at 400 ns           -0.004 mV    -0.65 mV      +0.53 mV
VBN error at 450 ns           -0.10 mV     -0.09 mV      +0.14 mV
VBC error at 400 ns           +10.2 mV     +14.6 mV      +0.3 mV
VBC error at 450 ns           +0.86 mV     -1.45 mV      +1.65 mV
bus current at 450 ns         -0.14 %      -0.35 %       +0.33 %
bus current at 600 ns         -0.005 %     -0.001 %      +0.014 %
bus current at 1 us           -0.006 %     0.000 %       +0.015 %
VBN loop phase margin         69.3 deg     64.6 deg      71.8 deg
VBC loop phase margin         71.7 deg     70.6 deg      72.2 deg
============================  ===========  ============  ===========

The bus current does not meet 0.1 % at 450 ns. Its error there is mostly the mirror gate of cal_ref
recovering after PRE falls (0.5 to 0.9 mV on the gate), with VBC still settling. It is within
0.09 % at 500 ns and 0.015 % at 600 ns. Nothing moves more than these values after 450 ns. The bias blocks draw
213 uA from AVDD at tt (0.38 mW, including the 32 uA delivered to the bus), 16 uA more than before
because of the two OTAs.
