Bias line recovery after switching
==================================

In the whole core (schematic, tt) the full-scale current came out at 627 to 780 uA against 510 uA. The run
starts from the operating point with EN high and code 255, where the driver registers are undefined, every
switch is off and every node X and cascode source node sits at VSS. When 15 cells and the LSB bits turn on at
the first falling clock edge, VBN rises by 68 mV and VBC by 340 mV within 5 ns. The IREF node falls to 0.23 V,
and 120 ns later VBN is still 30 mV high. VSWH rises by about 130 mV and VSWL by 100 mV over the same time.
With the clock stopped, every line stays at its operating point. The same collapse happens at each wake-up
from power-down.

Cause
-----

While a unit source is in triode with its drain at VSS, its gate holds about half of its channel charge
against the drain. As the cascode source nodes come up to their operating level, that charge is released
into VBN (about 2.4 pC for the array, from a step of 68 mV on about 35 pF), and the cascode gates release
about 1 pC into VBC. Each line buffer can sink no more than its 8 uA tail, so VBN falls at about
0.36 mV/ns. Meanwhile the segments of the input diode, whose gates are on VBN, take more than the 20 uA
reference, and the IREF node integrates the difference down to 0.23 V. This windup has to be unwound by an
equal error of opposite sign, so a buffer that only slews faster makes VBN undershoot. VSWH follows VBN
because its replica switch and its X reference are both fed from VBN, and VSWL follows VBC.

Trials
------

Each trial changed bias_gen only. The core figures are from the transient described above (full-scale
current 120 ns after the kick, VBN at 140 ns), and the loop figures from the bias testbench at tt.

==================================================  =======  ==========  ========  ========  ==========
Change                                              ipb uA   VBN 140 ns  VBN PM    VBC PM    wake 450 ns
==================================================  =======  ==========  ========  ========  ==========
none                                                627      +30 mV      69.3 deg  71.7 deg  -0.14 %
buffer tails 32 uA, pair and mirror scaled          463      -17 mV      26.0 deg  41.1 deg  -1.78 %
as above, 21.6 pF on VBN, 10.8 pF on VBC, clamp     502      -6 mV       37.1 deg  64.5 deg  +2.53 %
as above without the VBN capacitor                  not run  not run     27.3 deg  65.1 deg  -5.45 %
tails 32 uA, pair W = 2 um, L = 4 um (same gm)      649      +35 mV      71.2 deg  70.8 deg  +0.52 %
pfet_01v8_lvt sinks from the lines, gate at nin     543      +8 mV       not run   not run   not run
sink switched by the buffer mirror, with the tails  369      -50 mV      not run   not run   not run
==================================================  =======  ==========  ========  ========  ==========

The clamp is an nfet_01v8_lvt from AVDD to IREF with its gate on VBC, which holds the IREF node above about
0.53 V. None of these trials meets both the kick recovery and the wake-up and loop figures, so bias_gen is
unchanged. A larger buffer transconductance lowers the phase margin of the VBN loop, and a buffer at the same
transconductance but a larger tail does not slew faster, because its input pair leaves saturation.

The unchanged bias_gen brings VBN back within 1 mV of its operating point about 275 ns after the kick, and
VSWH and VSWL within 5 mV after about 300 ns. With 100 MHz random codes on every data bit (one cell on the
CAL bus), measured peak to peak 200 to 500 ns after the first random code, the ripple is as follows. The mean
of each line stays within 1.4 mV of its operating point.

===========================================  ========  ========  ========  ========
bias_gen                                     VBN       VBC       VSWH      VSWL
===========================================  ========  ========  ========  ========
unchanged                                    0.42 mV   12.0 mV   31.5 mV   20.7 mV
32 uA tails, decoupling and clamp            0.54 mV   4.2 mV    30.9 mV   21.1 mV
===========================================  ========  ========  ========  ========

VBC, VSWH and VSWL do not hold within 1 mV, 10 mV and 10 mV under steady switching.

Open work
---------

The line must shed its charge without winding up the IREF node. The candidates are a sink on VBN that is
driven by the local error between VBN and the buffer input rather than by the IREF node, a low-pass filter
between VBN and the segment gates (the line then returns to its pre-kick level before the reference loop sees
it, at the cost of a pole in that loop), or limiting the release at its source by keeping the cascode source
nodes up while the switches are off. VSWH needs a sink path, and VSWL a reference that does not follow VBC.
