Driver size
===========

The driver had 51 transistors, and its 20 copies made up 1020 of the 1500 transistors in the transient of the
analog top. It now has 28, which brings that transient to about 1040 transistors. The register is dynamic. Each
bit has a transmission-gate master that is open while CLKB is low, an inverter on VSWH, a transmission-gate slave
that is open while CLKB is high, and a second inverter on VSWH. The slave nodes DS and CS hold their level for half
a period and drive only pull-up gates. The outputs therefore stay static, and a slave node that drifts or takes a
kick does not move a switch gate. The keepers and the power-down clears were removed. The inputs meet only
transmission gates, and every node behind them is on VSWH, which bias_gen clamps to VSS in power-down. A floating
D or C therefore cannot draw current from DVDD, and all three outputs sit at VSS.

The pull-up tree steers VSWH to exactly one output. Each output falls through two nfet_01v8_lvt devices, which
are gated by the other two outputs, with no data device in series. The interlock therefore costs six transistors.

Outputs clocked on the low-swing side
-------------------------------------

A first cut of 23 transistors had no slave. A pmos gated by the local clock sat next to each output, and each
output was cleared through the same interlock. The high output floated while CLKB was low. In the driver testbench
at tt, the gate-drain capacitance of the clock pmos lifted that output by about 0.13 V at every rising CLK. X of
the MSB cell then moved by 110 mV in the middle of each cycle, which gives the output current a glitch whose sign
depends on the code. The clock device cannot simply move to the VSWH side. The output would still float, now
behind the data pmos, and a data change would couple into it in the same way. A clock device shared by GP and GN
would also join the two outputs for one inverter delay on every falling D. The slave stage was therefore added
back, so an output is driven for the whole period.

Ratioed interlock
-----------------

Without data gating in the pull-downs, a rising output must overpower its own pull-down. That pull-down stays on
until the output being replaced has fallen. With lvt pull-downs of 1 um, a stack of 3 um and 4 um pmos stopped GP
near 0.7 V, and GC stayed high at tt. The pull-downs are now 0.6 um, and the pull-ups are 8 um (shared) and 5 um.
With these sizes, the old output crosses mid-swing 0.35 to 0.5 ns after the new one at ss, -40 C. The two outputs
cross at 0.85 to 0.91 of the swing.

Results
-------

The figures below come from the driver testbench, with the other 18 drivers' clock inputs resized for the new
cell.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_85C_1v98
   * - tclk_sw_ns
     - 0.82
     - 1.10
     - 0.75
   * - cross_v (V)
     - 1.32
     - 1.42
     - 1.21
   * - x_dip_mv
     - 25
     - 17
     - 46
   * - glitch_mv
     - 145
     - 119
     - 179
   * - idd_ua
     - 187
     - 182
     - 199
   * - ipd_ua
     - 0.0003
     - 0.0003
     - 0.0030

The same-edge glitch was 0.49 V at ff, and it is now 0.18 V. The slave nodes change only at the clock edge, so
the only charge left to reach the idle output is on the small node between the shared pull-up and the steering
pair. The supply current with data toggling is 3 to 19 percent higher than before, because each edge starts with a
short fight between a rising output and its own pull-down. At ff, 85 C,
with the clock running and static inputs for 1.1 us, the outputs of three drivers stayed within 10 mV of VSWH and
VSWL. The slave nodes stayed within 40 mV of their rails, and X did not drift.
