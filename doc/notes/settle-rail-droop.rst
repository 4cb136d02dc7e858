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
