Sample switch charge injection
==============================

With a half-size dummy (sample switch W = 1 um, dummy W = 0.5 um, both nfet_01v8_lvt at L = 0.15 um) the hold
node stepped up by 0.8 mV at tt and 2.2 mV at ff, 85 C when SMP fell, and the calibrated cell came out 0.03 LSB
(tt) and 0.11 LSB (ff) above the reference. Without a dummy it came out 0.07 LSB and 0.03 LSB below. The dummy
is sized to take back half of the switch's channel charge, but the bus side of the switch (bus wiring, the CAL
switch and node X behind it) is the larger capacitance and receives more than half.

The sample switch is now W = 1.2 um with the 0.5 um dummy. Run with VBN and VBC held at their operating-point
values, so that only the cell contributes, the cell testbench gives +0.004 LSB at tt and -0.024 LSB at ss,
-40 C. The ff figure (+0.12 LSB) is set by node X, not by injection (see Calibration headroom).
