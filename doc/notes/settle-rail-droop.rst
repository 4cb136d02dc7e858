Full-scale step settling
========================

The first settle runs counted the last time the output left the half-LSB band anywhere up to the end of the
100 ns hold, and read 96 ns at tt on the side whose current rises. The waveform showed the step itself settled
near 9 ns. The late crossings were the clock feedthrough of every later falling edge, about 1 mV on the
output, which belongs to the following periods. The bench now takes the final level just ahead of the falling
edge that ends the hold and looks for the last excursion only within the period of the step.

With that window the step still settles in 8.9 ns at tt (schematic, cells at their preset currents), over the
8 ns limit. The output first moves to within 1 mV in 4.5 ns and then undershoots by 4.8 mV (2.4 LSB) at 6 ns,
recovering with a time constant near 2 ns. All 16 drivers draw their switch-gate charge from VSWH on the same
edge, VSWH drops by 30 mV and VSWL rises by 17 mV, and node X of every cell follows VSWH down and back up.
While X recovers, the switches draw the extra charge from the output. A larger VSWH and VSWL decoupling
capacitor, or a regulator that recovers within a nanosecond, is the fix, and it must not slow the rails'
start-up after power-down, which already takes about 300 ns of the 400 ns BIAS state.

Decoupling trials
-----------------

Each trial changed the VSWH and VSWL parts of bias_gen only. The settle figure comes from the settle
testbench at tt, the start-up times (VSWH and VSWL within 10 mV of their final level after PD falls) and the
wake errors from the bias testbench at tt.

==============================================  ========  ========  ========  ==========  ==========
bias_gen                                        settle    VSWH up   VSWL up   wake 450    wake 600
==============================================  ========  ========  ========  ==========  ==========
12 + 12 capacitors, 21.6 pF each rail           8.9 ns    230 ns    728 ns    -0.144 %    -0.005 %
36 + 24 capacitors, pass stage x3, xslb W 4 um  5.36 ns   230 ns    591 ns    -0.139 %    -0.0001 %
==============================================  ========  ========  ========  ==========  ==========

The second row has 64.8 pF on VSWH and 43.2 pF on VSWL (60 capacitors of 30 um x 30 um, 54000 um2 of MIM
against 21600 um2). Its pass stage (xcs, xcl and xpass) is three times wider at the same ratio, so VSWH
still charges at about 1.2 mA at wake-up, and xslb is four times wider. On the full-scale edge VSWH drops by
11 mV and VSWL rises by 8 mV, and the output no longer undershoots. The settle times are 5.36, 4.69, 4.87
and 5.31 ns (p up, n up, p down, n down).

This version is not adopted. In the whole core VSWH follows the VBN overshoot after wake-up (1.58 V at
440 ns after EN rises) and only the 10 uA bleed brings it down, which takes three times longer on the larger
capacitor. At the step VSWH was still 100 mV above its 1.435 V level and X 85 mV high, so the settle figure
above was not taken at the operating point, and VSWH was still 40 mV high at 880 ns. A 20 uA bleed shortens
the decay but moves the wake error at 600 ns to -0.016 %. A pfet sink from VSWH to VSS with its gate on the
error amplifier output (W = 4 um, L = 0.5 um, body on AVDD) barely conducts, because that node falls only to
0.37 V. VSWH needs a sink that discharges the larger capacitor at about the pass stage's rate before a
larger decoupling can be used.

End-of-period check
-------------------

The settle bench first took the last crossing of the half-LSB band inside the step's period, which reads a
short time when the output enters the band, leaves it again and is still outside at the next edge. At ss,
-40 C the side that takes the current read 5.66 ns that way while it was still 2.1 mV (about 1 LSB) from its
final level at the end of the period. A side outside the band at the end of the period now counts the whole
period (9.5 ns), and the ss figure is 9.5 ns.
