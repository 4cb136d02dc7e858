Reference unit geometry
=======================

The first cal_ref drew each reference unit as one nfet_01v8 of W = 4 um, L = 16 um, the LSB unit scaled by two
in both directions. At the same VBN and drain voltage it carried 9 % (tt), 14 % (ss, -40 C) and 6 % (ff, 85 C)
more than one LSB unit (W = 2 um, L = 8 um), because the narrow-width threshold shift of the 2 um device is
absent at 4 um. Calibrated MSB cells would then sit about 1.5 LSB above sixteen LSB units at every major
transition. A 2 x 2 series-parallel stack of LSB units was also tried and ran 4 to 5 % low, from the body effect
of the upper devices.

Each unit is now two separate nfet_01v8 of W = 2 um, L = 16.2 um in parallel (four unit areas). The length is
stretched from 16 um to cancel the remaining length dependence. The input segments of bias_gen are built from
W = 2 um devices for the same reason. The bias testbench compares the bus current with sixteen times one LSB
unit (ref_gain_err_pct): -0.10 % at tt, +0.10 % at ss and +0.09 % at ff, with a spread of 0.9 % over eight
mismatch samples, which is the mismatch of the single LSB unit in the bench.
