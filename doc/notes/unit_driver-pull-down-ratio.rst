Driver pull-down ratio
======================

Each driver output rises through its pull-up while its pull-down is still held on by the output it replaces,
so the pull-up must win that contest before the old output can fall. In the unit driver the pull-up is two
pfet_01v8 in series (the shared CX device and the steering device, whose source sits below VSWH and takes
body effect), against a single nfet_01v8_lvt pull-down from VSWL. At ss_n40C_1v62 the contest was close, so a
drop of VSWH slowed the rising output sharply, the contention current pulled VSWH down further, and in a
whole-converter run at that corner a driver stayed between its outputs for four clocks (design note on the
whole-converter bench run time).

The pull-downs of both driver cells are now at the minimum width of 0.42 um instead of 0.6 um. The table gives
the delay from the falling clock edge to the rising output reaching VSWH minus 0.1 V, from a hand deck of one
unit driver and one lsb_driver at ss_n40C_1v62 with ideal VSWH and VSWL (0.35 V) sources and the switch gates of a
cell as their load, VSWH stepped from 1.5 V down.

=====  =================  =================
VSWH   GP, 0.6 um         GP, 0.42 um
=====  =================  =================
1.5 V  0.71 ns            0.57 ns
1.4 V  1.02 ns            0.71 ns
1.3 V  1.84 ns            0.94 ns
1.2 V  3.40 ns            1.21 ns
=====  =================  =================

The lsb_driver, whose pull-up is a single device, was already at 0.6 ns with VSWH at 1.2 V.

In the driver testbench (`signoff sim` of the driver bench at the three corners, schematic) the new outputs
rise about 10 ps sooner at every corner, the old outputs fall 20 to 160 ps later, and the two outputs cross
higher (1.445 V against 1.41 V at ss_n40C_1v62, 1.34 V against 1.31 V at
tt_27C_1v80), so both switches of a cell conduct a little longer during an exchange. The slowest fall is on
the exchange from GN to GC at ss, 0.62 ns after GC rises against 0.45 ns before.
