Sequencer decode timing
=======================

DAT turns on the cells from the one after the cell under calibration up to the last cell that the MSB nibble
reaches, counted modulo 16. The input register stores that last cell rather than the nibble, as the 5-bit sum
of the next value of the cell count and ``d[7:4]``. The carry of the sum is set when the run of cells wraps
past cell 15. After the register each DAT line is a majority of three signals:

=================  ===============================================
Signal             Meaning for cell j
=================  ===============================================
``after_cal[j]``   j is above the cell under calibration
``up_to_last[j]``  j is not above the stored last cell
``wrap``           carry of the stored sum
=================  ===============================================

Without a wrap a cell must pass both bounds, and with one either bound will do. An MSB nibble of 0 stores the
cell under calibration itself, so no cell is on. Each bound is a function of four register bits, and DAT is
two gates deep after the register. The add sits in front of the register, where the slack is large because
the code arrives 3 ns after the edge with a whole period to go.

The unit drivers latch DAT on the falling edge, so DAT must be valid 4.0 ns after the rising edge at the slow
corner (half a period less the 0.8 ns output delay and the 0.2 ns uncertainty), with the 5 % derate of the
constraints.

Attempts
--------

Every row is from the stock OpenROAD flow with the constraints unchanged. Cells and flip-flops are those of
the Yosys synthesis of the logic build.

===========================================  =========  ========  =====  ==========
Decode                                       Setup, ss  Hold, ff  Cells  Flip-flops
===========================================  =========  ========  =====  ==========
thermometer, then four rotate stages         -0.840 ns  0.160 ns  235    30
stored last cell, majority (attempt 1)       +0.020 ns  0.120 ns  212    31
the same, ABC mapped for 600 ps (attempt 2)  +0.020 ns  0.120 ns  212    31
===========================================  =========  ========  =====  ==========

Before the change the worst path ran from bit 0 of the cell count through the rotation to DAT3 and arrived
4.84 ns after the edge. After it the worst path runs from bit 2 of the stored last cell through an o31a and a
maj3 to DAT9 and arrives at 3.98 ns. The flow's timing repair works only on violating paths, so the
small margin is that of the repair and not of the logic. The floorplan report of the flow, with an ideal
clock, shows the logic better: its worst slack went from -0.05 to +0.70 ns, and the 0.74 ns of clock
insertion delay at the slow corner then takes most of it. Routing and DRC are clean in every run, and the fast
corner has 2.83 ns of setup slack.

A shorter ABC target in the flow's synthesis (``ABC_CLOCK_PERIOD_IN_PS`` of 600 instead of 1200) gave the same
netlist and the same figures, so the setting was left at 1200.

Equivalence
-----------

The new RTL was proven equivalent at the pins to the RTL with the rotated thermometer, with Yosys
(``equiv_make``, ``equiv_simple`` and ``equiv_induct`` over four clocks, with the asynchronous resets
made synchronous). The registers that both designs share are matched by name, and the stored sum is tied to
the inputs within one clock. A deliberate error in the bound of the new decode was refused by the same
script. The sequencer testbench with its own reference model reports no failure on either RTL.

Gate netlist with delays
------------------------

The logic testbench puts a transport delay on every cell output of the synthesised netlist. With the adder in
front of the register, a few gates settle at time 0 and never change again, and their delayed outputs stayed
unknown, which made DAT unknown from the first edge on. The delay model now copies its input once after the
delay, and all eight delay draws pass.
