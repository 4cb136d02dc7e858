Sequencer gate-level simulation
===============================

The routed sequencer is simulated in Icarus with the delays of its layout. OpenSTA reads the final database
of the stock OpenROAD flow with its extracted parasitics and writes one SDF for each Liberty corner of the
flow (ss_n40C_1v60 and ff_n40C_1v95). The netlist runs on the kit's cell models with their specify blocks,
and both the cell and the interconnect delays are annotated. The testbench releases EN at RANGE 3, drives a
random code on every clock, and runs the wake-up and one rotation in RUN, which is 16 sample windows in WAKE
and 16 in RUN.

Every SMP pulse must last at least one clock. An SMP edge within half a clock of a CAL edge, or SMP high while
CAL changes, counts as a pulse at a slot boundary. No output may be unknown at a falling edge after the
release.

Results
-------

The run is made with ``make review-r7`` outside CI, and takes about 8 minutes, most of it in the flow.

===============================  ============  ============
Figure                           ss_n40C_1v60  ff_n40C_1v95
===============================  ============  ============
SMP pulses                       32            32
pulses shorter than a clock      0             0
pulses at a slot boundary        0             0
clocks with an unknown output    0             0
shortest SMP pulse               59.698 ns     59.952 ns
closest SMP and CAL edges        9.137 ns      9.733 ns
latest DAT change after CLK      3.675 ns      1.136 ns
===============================  ============  ============

The figures are those of the logic with a BIAS of 30 clocks and WAKE slots of 8 clocks at RANGE 3 (design
note on the sequencer wake-up length). The shortest pulse is a WAKE window of six clocks, shortened by the
skew between the rise and the fall of the sample flip-flop's output.

Limits
------

Icarus does not apply the timing checks of the SDF (setup, hold, recovery, removal and pulse width), which
the flow's timing analysis covers, and the SDF carries no derate. Icarus also cannot read escaped instance
names in an SDF, so they are made plain in both the netlist and the SDF before the run. The timing model of
the bleeder cell names a supply pin that the cell does not have, and that line is dropped from a copy of the
models. EN glitches and RANGE changes are left out of this run. The short SMP pulses they can cause are
described in Sequencer output timing, section Gate netlist with delays.
