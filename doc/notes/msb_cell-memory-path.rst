Memory path transconductance
============================

The memory path was first sized for a transconductance of 20 uS: an nfet_01v8_lvt of W = 20 um, L = 1 um over
about 26 kOhm of res_high_po (w = 0.35 um, l = 24 um), with a 5 x 5 um MIM capacitor on the gate. In the loop
testbench at ss, -40 C, 1.62 V the hold node reached 0.69 V at the top of the trim range (memory at 4.6 uA),
above the 0.65 V that the sample switch and the reference mirror allow, and the loop time constant at the bottom
of the range (1.4 uA) was 16.6 ns against 15 ns. A wider gate lowers the hold node but adds hold capacitance,
and shorter LVT devices have a higher threshold at ss, so neither fixed both.

The hold node sits near the threshold plus I/Gm, so a smaller degeneration resistor lowers it and speeds the
loop at once. The resistor is now w = 0.35 um, l = 12 um (about 13 kOhm) and the MIM capacitor 3 x 3 um, with
the same memory transistor. The transconductance is 23 to 41 uS over the trim range (35 uS at mid-trim), so the
trim range takes about 100 mV on the hold node, and error currents from a given hold-node step are about 1.7
times those of a 20 uS path.

====================  =============  =======================  ==================  =================
Corner, trim          Hold node (V)  Loop time constant (ns)  Phase margin (deg)  Ron x C_hold (ns)
====================  =============  =======================  ==================  =================
ss_n40C_1v62, bottom  0.519          12.0                     82.9                0.14
ss_n40C_1v62, mid     0.572          7.6                      80.0                0.19
ss_n40C_1v62, top     0.615          6.1                      80.4                0.24
tt_27C_1v80, bottom   0.444          14.3                     87.5                0.08
ff_85C_1v98, bottom   0.395          14.9                     95.7                0.06
====================  =============  =======================  ==================  =================

The loop time constant is taken as 1 / (2 pi f_u) from the loop gain, with 130 fF of bus wiring and idle cells
on the CAL bus.
