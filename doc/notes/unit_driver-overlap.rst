Driver output overlap
=====================

The first output stages were inverters between VSWH and VSWL with wide pull-ups and weak pull-downs, so that a
rising gate would overtake a falling one. The retiming register gives both polarities of a bit one inverter
apart, so on half of the edges the turn-off arrived before the turn-on. With C going from 1 to 0, GC fell before
GP rose, and node X of the driven cell dropped from 0.46 V to 0.28 V at tt (ideal rails of 1.3 V and 0.35 V,
32 uA into X). Weakening the pull-downs further would have spent the 1 ns clock-to-switch budget at ss.

Each pull-down now runs through an nfet_01v8_lvt whose gate is the output that takes over (GN for GP, GP for GN,
GP or GN for GC, GC for both data outputs). An output can only fall once the other is near VSWH, whatever the
order of the register nodes. In the driver testbench GP and GN cross at 0.72 to 0.88 of the swing and X dips by
26 to 48 mV over the three corners.

When C and D change on the same edge, charge stored between the series pull-up pmos can lift the idle output
for about 0.2 ns. The largest such glitch is 0.49 V above VSWL at ff, 85 C, when C rises as D falls, which keeps
the idle switch near its threshold. Keeping D low while C is high avoids the case where GP itself races.
