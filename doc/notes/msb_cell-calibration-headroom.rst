Calibration headroom and the droop reading
==========================================

In calibration node X sits about 0.1 V below the CAL bus, because the CAL switch carries 32 uA in triode, with
its gate at VSWH and its drain at the hold-node voltage. In operation the OUTP or OUTN switch is saturated and X
is VSWH minus its gate-source voltage. At ff, 85 C the bus is at 0.44 V and X at 0.34 V in calibration, while
the unit source (saturation voltage near 0.27 V there) and its cascode need about 0.37 V. The coarse cascode
therefore runs in triode during calibration but not in operation (X = 0.41 V), and the coarse current changes
by about 0.2 uA between the two. With VBN and VBC held at their operating-point values the cell comes out
0.12 LSB high at ff. Raising VSWH at ff from 1.22 V to 1.40 V moves X to 0.39 V in calibration and 0.58 V in
operation and brings the error to 0.03 LSB. The VSWH level at the typical and fast corners, where X in operation
is 0.47 V and 0.41 V, therefore sets most of the error of a calibrated cell. An X target near 0.55 V at every
corner is enough.

In the cell testbench the cell current rises by 0.07 to 0.11 LSB over the 4 us hold, while the hold node moves
by less than 0.3 mV (0.002 to 0.007 LSB with VBN and VBC held). The change is the recovery of VBN after cal_ref
leaves PRE at the start of the slot. VBN dips by 2 to 3 mV and returns with a time constant near 0.3 us, and
1 mV on VBN moves the coarse current by about 0.07 LSB. With cal_ref alone fed from held bias lines the cell
drifts by 0.001 LSB. The droop row at ff_85C_1v98 reads 0.115 LSB and stays missed until VBN recovers faster
or cal_ref stops disturbing it when PRE falls.

============  =======  =========  ===========  ====================  ==================  =======
Corner        err_lsb  droop_lsb  err_end_lsb  X in calibration (V)  X in operation (V)  Bus (V)
============  =======  =========  ===========  ====================  ==================  =======
tt_27C_1v80   0.063    0.090      -0.045       0.40                  0.47                0.50
ss_n40C_1v62  0.033    0.069      -0.066       0.48                  0.53                0.57
ff_85C_1v98   0.193    0.115      0.071        0.34                  0.41                0.44
============  =======  =========  ===========  ====================  ==================  =======
