Register keepers and leakage
============================

The master latch first held its node with a weak unclocked inverter (0.42/1 um), overridden through the input
transmission gate. At ss, -40 C and 1.62 V the long nfet of the keeper won against the gate and the 1 kOhm
source resistance. The node stopped at 0.51 V, the input drew 37 uA, and the driver never switched. Both
latches now use clocked keepers, so nothing opposes a write except the power-down clear, which only meets the
keeper's minimum series pmos.

At ff, 85 C, a pfet_01v8 of 0.15 um length leaks 57 nA per um of width, against 0.09 nA for pfet_01v8_hvt. The
register, the clock buffer and the power-down logic therefore use pfet_01v8_hvt, as the standard cells do. The
pmos of the low-swing stages stay pfet_01v8 for drive, which costs nothing in power-down because their rails
are then at VSS. Measured with EN low and CLK stopped, power_ctl and 20 drivers draw 7.6 nA from DVDD at ff,
85 C, 1.98 V. The DVDD current only settles once bias_gen has drained VSWH, because the rail couples into the
register nodes through the pmos gates, so the testbench averages it from 640 ns after EN falls.
