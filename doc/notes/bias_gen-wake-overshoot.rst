Wake-up overshoot of the bias lines
===================================

At code 255 the output rose to 1.84 times its final full scale about 290 ns after EN at tt, to 1.73 times
at ss, -40 C, and to 1.76 times at ff, 85 C, for about 100 ns of the BIAS state. Two lines caused it, VBN and VPRE.

VBN came up within 40 ns, held by the uncascoded start diode 37 mV (tt) and 35 mV (ss) below its level.
VBC and VSWH followed only once vbp was down, 150 to 300 ns later. The cascode source nodes of every unit
source then rose from VSS, and the channel charge that the sources release as they leave triode (design
note on bias line recovery after switching) lifted VBN by about 90 mV within 40 ns. The VBN buffer sinks
no more than its 8 uA tail, so VBN rose 43 to 56 mV above its level and stayed high for about 150 ns,
while the IREF node wound down to 0.2 to 0.3 V.

VPRE rose 175 to 469 mV above its level over the same time. While VBC is low, the memory
cascode of the preset replica is off, the replica cannot sink the current of its pfet source, and nps
rises towards AVDD. The follower then charges VPRE and the hold nodes behind the PRE switches (about
3.5 pF), which its 6 uA sink brought back only at 1.7 mV/ns.

Fix
---

The start diode now has eight times the segment density (W = 160 um) and its release pfet xsts is twice as
wide (W = 20 um). VBN waits 80 to 120 mV below its level until VBC is up, so the cascode source nodes rise
while the unit sources carry a few percent of their current, and the released charge leaves VBN below its
level. The wider xsts keeps IREF, which follows VBC up through it, too low for the wake-up follower xhelp to
push VBN past its level during the handover, so VBN then reaches its level from below on the buffer alone.

A pfet_01v8_hvt (xpcl, W = 0.42 um, L = 2 um, own well on nps) holds nps about one threshold above npd, the
drain of the replica memory transistor. npd stays at VSS until the memory cascode conducts, so VPRE is held
below its level until then, and the clamp lets go as npd rises to its 0.34 to 0.41 V. At the operating point
it leaks 0.6 to 4.8 nA. The follower and its sink are four copies of the former devices (24 uA), so VPRE
falls back four times faster once the replica conducts, and the copies keep the follower's narrow width.
With the clamp leak, VPRE moves by -0.1 mV (tt), 0.0 mV (ss) and -0.3 mV (ff). The bias blocks draw about
20 uA more from AVDD.

The bias testbench now prints the largest excursions of VBN, VBC and VPRE after PD falls.

Results
-------

Output peak during the wake-up against the final full scale, and line errors 600 ns after EN, from a
whole-converter deck written like the dac testbench's and stopped at 1.2 us (extracted msb_array, runs
wake/base_<corner> and wake/v6_<corner>, hand runs with the sign-off start-up file).

==============================  ==============  ==============  ==============
Figure                          tt_27C_1v80     ss_n40C_1v62    ff_85C_1v98
==============================  ==============  ==============  ==============
peak ratio, before              1.836           1.727           1.762
peak ratio, after               1.005           1.004           1.010
VBN peak at output, before      +49.7 mV        +56.4 mV        +43.4 mV
VBN peak at output, after       +0.2 mV         +3.9 mV         -1.0 mV
VPRE peak, before               +415 mV         +175 mV         +469 mV
VPRE peak, after                +168 mV         +157 mV         +178 mV
VBN at 600 ns, after            +0.07 mV        +0.01 mV        -3.74 mV
VBC at 600 ns, after            -1.2 mV         0.0 mV          -22.5 mV
==============================  ==============  ==============  ==============

The VBN peak is taken while the output exceeds a twentieth of full scale. After the change the largest
output during the wake-up is the converter's own level at full scale after calibration. VPRE peaks while
the output is at 12 to 19 % of full scale, and it is still 68 to 134 mV high when the output passes half
of full scale, with VBN below its level.

The dac testbench confirms the peak on its nominal sample (extracted msb_array, run dac0_tt_27C_1v80 before
and dac1_<corner> after).

==============================  ===============  ==============  ==============
Figure                          tt_27C_1v80      ss_n40C_1v62    ff_85C_1v98
==============================  ===============  ==============  ==============
wake_peak_ratio, before         1.841            not run         not run
wake_peak_ratio, after          1.007            1.008           1.010
wake-up, before/after           0.652/0.672 us   0.822 us        1.602 us
MSB INL, before/after           0.138/0.131 LSB  0.097 LSB       0.117 LSB
power, before/after             1.809/1.846 mW   1.620 mW        2.072 mW
==============================  ===============  ==============  ==============

Bias testbench, schematic (runs bias0_<corner> before and bias1_<corner> after). Start-up is the last time
the rail lies 10 mV or more from its level after PD falls.

==============================  ===============  ===============  ==============
Figure                          tt_27C_1v80      ss_n40C_1v62     ff_85C_1v98
==============================  ===============  ===============  ==============
VBN loop phase margin           69.6/71.1 deg    65.0/65.8 deg    72.1/73.9 deg
VBC loop phase margin           72.1/72.6 deg    71.3/71.9 deg    72.3/72.9 deg
VSWH loop phase margin          68.6/68.6 deg    73.9/73.9 deg    64.5/64.5 deg
VSWL loop phase margin          78.9/78.9 deg    74.3/74.3 deg    79.5/79.5 deg
bus current at 600 ns           +0.0004/-0.30 %  -0.009/-0.014 %  -0.039/-7.3 %
VSWH start-up                   432/527 ns       420/420 ns       519/631 ns
VSWL start-up                   363/589 ns       901/1004 ns      431/920 ns
power-down current              0.035/0.036 uA   0.028/0.029 uA   0.044/0.045 uA
bias AVDD current               290/310 uA       283/305 uA       290/310 uA
==============================  ===============  ===============  ==============

Trials
------

Each trial changed bias_gen only and ran on the whole-converter deck above. The peak ratio is given per
corner where it was run.

==============================================  ==================================================  ==============
Change                                          Figures                                             Run
==============================================  ==================================================  ==============
start diode 4x, pfet_01v8 from nps to VSS,      peak 1.220 (tt), 1.427 (ss); VPRE still 263 mV      wake/v1_*
gate on VBC                                     high at tt, VBN 19 mV high at ss
start diode 8x, clamp as pfet_01v8_lvt,         peak 1.006, 1.170, 1.011; VPRE levels moved by up   wake/v2_*
follower and sink 4x with a wider follower      to 12 mV, VPRE 197 mV high at ss
as above, four follower copies, xhelp W = 1 um  VBN 125 mV low at 1.1 us (tt)                       wake/v3b_*
clamp from npd (hvt), four follower copies,     peak 1.005, 1.003, 1.011; VBN 2.8 mV and VBC 25 mV  wake/v4_*
xsts W = 40 um                                  low 620 ns after EN at tt
as above, xsts W = 10 um                        peak 1.096 (ss), VBN 10 mV high during handover     wake/v5a_ss
as above with xsts 40 um, xbch W = 40 um        no faster VBC, peak 1.005 (tt), 1.003 (ss)          wake/v5b_*
xsts W = 20 um (adopted)                        peak 1.005, 1.004, 1.010                            wake/v6_*
as adopted, start diode 4x                      peak 1.035 (ss); VBN 10 mV low at 600 ns (ff)       wake/v7_*
==============================================  ==================================================  ==============

Open items
----------

With the unit sources held low until VBC is up, VBN reaches its level on the 8 uA of its buffer tail, and
the lines settle later. At ff, 85 C the whole-converter deck still has VBN 3.7 mV and VBC 23 mV low 600 ns
after EN, and in the bias testbench, which has no cascode source nodes to release charge into VBN, the bus
current is 7.3 % low at 600 ns. In the whole-converter deck both lines settle about 720 ns after EN, before
the first cell's sample window closes, and the cal testbench reads at most 0.150 LSB at ff on two mismatch
samples (run cal1_ff_85C_1v98). VPRE still overshoots by 157 to 178 mV before the unit sources conduct.
VSWL follows its reference on VBC and comes within 10 mV later than before at every corner, at worst
1004 ns after PD falls at ss, -40 C.
