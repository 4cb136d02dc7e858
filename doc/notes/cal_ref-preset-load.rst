Reference preset load on VBN
============================

In the cell testbench a calibrated cell's current rose by 0.09 LSB (tt) and 0.115 LSB (ff, 85 C) over the
4 us hold, and the droop figure at ff was above its 0.1 LSB limit. The hold node moved by less than 0.3 mV.
The change was VBN recovering from a 2 to 3 mV dip at the end of PRE. The mirror-gate replica in cal_ref (an
8 uA nfet_01v8 of W = 8 um, L = 8 um on VBN) was switched off there, its drain fell to VSS, and the charge
released by its gate was pulled from VBN. VBN recovers through the 100 kOhm line resistor of bias_gen with a
time constant near 0.3 us, and 1 mV on VBN moves a cell by about 0.07 LSB.

The replica now runs in every state and only the switch that ties the mirror gate to it opens when PRE falls,
so the load on VBN does not change. The replica costs a steady 8 uA.

============  =========  =======
Corner        droop_lsb  err_lsb
============  =========  =======
tt_27C_1v80   0.0011     -0.017
ss_n40C_1v62  0.0029     -0.024
ff_85C_1v98   0.0075     0.022
============  =========  =======
