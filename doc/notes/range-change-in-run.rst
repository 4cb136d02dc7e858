RANGE change in RUN
===================

bias_gen takes the range from the logic's registered outputs RSEL0 and RSEL1 instead of the RANGE pins. A
change of RANGE reaches the sequencer through the input register, and on the edge on which the sequencer
restarts from BIAS, READY falls, RSEL takes the new range and BST rises again. The full scale therefore cannot
move while READY is high, and a RANGE pulse that no rising edge samples never reaches bias_gen.

Testbench
---------

benches/range_change.py writes the deck of the dac testbench (the same sources, bridges, loads and options)
at code 255 throughout, with RANGE 3 from the start and READY on the clock that the logic's sequence
constants give. 20 clocks into RUN it changes RANGE in one of two ways, each a bench of flow/review.toml
(`make review-r22`, tt_27C_1v80, no mismatch, outside CI).

============  ===========================================================================================
Bench         RANGE pins
============  ===========================================================================================
range_step    3 to 2, 3 ns after a rising edge, and held
range_pulse   2 for 5 ns, from 2 ns before a rising edge to 3 ns after it, then 3 again
============  ===========================================================================================

The band is 0.5 LSB of the mean of the 10 end-of-period samples before the change. The bench fails if those
samples are not inside it or if READY is low before the change. The cell exchange at a RUN slot boundary
takes the output up to 0.95 LSB out of the band for about a nanosecond after the falling edge (dac testbench
at tt, sample 1), so the output counts as having left the band only when a period ends outside it, and the
time of leaving is the last crossing of the band before that sample. ready_first is 1 when READY crossed
half of DVDD before that time, or when the output never left the band. The review rows require ready_first
and, for the step, ready_fell.

Results
-------

The runs r22-range_step and r22-range_pulse (`make review-r22`) were made with the final sequence lengths
(BIAS of 45 clocks, WAKE slots of 8 at RANGE 3) and the fast-start bias_gen, schematic with msb_array
extracted. Times are from the change of the RANGE pins.

=============================  ============  ============
Figure                         range_step    range_pulse
=============================  ============  ============
READY falls                    28.09 ns      23.08 ns
output leaves its band         28.51 ns      25.84 ns
lead of READY                  0.41 ns       2.76 ns
ready_first                    1             1
ngspice CPU                    9.3 min       9.4 min
=============================  ============  ============

The step is registered on the first rising edge after the change (7 ns), and READY falls 1.1 ns after the
third. The pulse is registered on the edge that it spans, so it restarts the wake-up exactly as a held
change does, and READY falls 1.1 ns after the second edge that follows it.

Both rows are met, the step only by 0.41 ns, because READY and the full scale change on the same edge. A receiver
that registers READY on the next rising edge sees it low about 9.5 ns after the output has left its band.
