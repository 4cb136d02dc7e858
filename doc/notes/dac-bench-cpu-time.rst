Whole-converter bench run time
==============================

The dac testbench simulates the whole core (about 1050 transistors, with the logic in Icarus through d_cosim)
for 5 us of wake-up, MSB steps and random codes. Its budget is 8 CPU-minutes a run, and it took about 28 on
this machine (an 8-core 2.0 GHz Xeon under KVM). A 600 ns part of the deck run under ngspice's rusage spent
84 s of its 110 s analysis time loading the devices and 11 s factoring the matrix, about 8 ms for every Newton
iteration. The time points cluster at the clock edges: 14 of the roughly 60 points of each clock fall within
0.5 ns after the rising edge and 14 within 0.5 ns after the falling edge, and the rest are held to the maximum
step. The cost of a run is therefore the number of iterations, and the circuit sets the cost of each.

Trials at tt
------------

Every full-length run below is the dac deck at tt_27C_1v80 with the mismatch of sample 1, run by hand with
signoff's start-up file (SPICE_USERINIT_DIR), one ngspice thread, and up to seven runs sharing the machine.
CPU is ngspice's user and system time. MSB INL, wake-up and the analog power (AVDD plus DVDD over the random
codes) are the bench's own figures from the schematic.

=====================================================  ========  ===========  ========  ========  ========
Deck                                                   CPU       time points  MSB INL   wake-up   power
=====================================================  ========  ===========  ========  ========  ========
A: as landed (ngspice cuts trtol to 1)                 1660 s    not logged   0.0674    1.642 us  1.494 mW
B: A with xtrtol = 7                                   1042 s    31653        0.0632    1.642 us  1.495 mW
C: B with source times on a whole-picosecond grid      1029 s    31686        0.0632    1.642 us  1.495 mW
C with data changing at the falling edge               1018 s    30824        0.0634    1.642 us  1.495 mW
C with the maximum step 1 ns                           1000 s    28905        0.0613    1.642 us  1.495 mW
C with method gear                                     1358 s    38537        0.0590    1.642 us  1.497 mW
C with a smooth clock without breakpoints, 1 ns        887 s     13956        2.758     1.772 us  1.514 mW
H: C with lsb_driver                                   1015 s    31367        0.0629    1.642 us  1.487 mW
H with chgtol = 1e-13, 1 ns                            784 s     22365        0.0785    1.642 us  1.487 mW
H with chgtol = 1e-13, 1 ns, 32 random codes           734 s     20627        0.0785    1.642 us  1.488 mW
H with 1 ns and 32 random codes                        902 s     26372        0.0621    1.642 us  1.488 mW
=====================================================  ========  ===========  ========  ========  ========

The as-landed CPU time is half of the 55.5 CPU-minutes of the two tt samples run by `signoff sim` together.
The lsb_driver rows draw new mismatch for every device placed after the drivers in rinsetrim_core, the loads
among them, so their full scale moved by 1 LSB while VBN, VBC, VSWH, VSWL and the switch gate levels matched
the earlier core to 0.1 mV at 1 us (1 us decks of both cores with the same sample).

Shorter trials on the first 1 us of the deck compared Newton iterations: abstol = 1e-10 and itl4 = 30 changed
nothing, an extra breakpoint source 0.2 ns ahead of every clock edge added 19 %, and the same deck without the
logic (its outputs tied low) needed 22 % fewer.

The slow corner
---------------

The last row of the tt table went through a clean-clone sign-off run, and at ss_n40C_1v62 both samples failed
the function row with an MSB INL of 13.4 and 53.5 LSB. The same two samples were then run by hand.

=========================================================  ==================  ==================
Deck at ss_n40C_1v62                                       MSB INL (1, 2)      CPU a run
=========================================================  ==================  ==================
lsb_driver, ps grid, 32 codes, xtrtol = 7, 0.5 ns          13.38, 53.47        16.5 min
lsb_driver, ps grid, 32 codes, trtol 1, 1 ns               0.0734, 0.0964      24.9, 25.9 min
lsb_driver, ps grid, 32 codes, trtol 1, 0.5 ns             0.0735, 0.0962      25.8, 26.3 min
lsb_driver, ps grid, 32 codes, xtrtol = 3, 1 ns            0.0699, 0.1072      18.3, 19.0 min
lsb_driver, ps grid, 32 codes, xtrtol = 2, 1 ns            0.0725, 0.0730      21.4, 21.7 min
=========================================================  ==================  ==================

With xtrtol at 2 and 3 both samples pass, but sample 2 reads anywhere from 0.073 to 0.107 LSB as the tolerance
changes, against 0.004 LSB between trtol 1 and xtrtol 7 at tt, so the slow corner stays close to the failure.

A run of sample 1 with xtrtol = 7 that saved the driver outputs shows what went wrong. On the step from code
255 to 15, the driver of cell 1 turned its GP pull-up off and its GN pull-up on. GN rose to 1.0 V within 1 ns,
fell back to 0.54 V over the next 13 ns, and took another 30 ns to reach 1.1 V. GP, with no pull-up left,
floated at 1.46 to 1.53 V until GN pulled it down, so cell 1 stayed on IOUTP for four clocks, and cell 5 for
one. VSWH was at 1.525 V during the hold, as in the bias testbench, and fell to 1.23 V during the steps, so
the pull-ups had about 0.3 V less gate drive than designed.

The same run with trtol 1 keeps VSWH above 1.489 V through the steps, and GN of cell 1 reaches 1.50 V within 4
ns while GP falls. A driver caught between its outputs draws a contention current from VSWH, and a lower VSWH
holds it there, so the loose truncation error started a collapse that the accurate run does not show. The
accurate run does not rule that state out, because the interlock depends on VSWH holding its level under the
switching load, which is the regulator's open stability and droop case (the VSWH regulator row and the design
note on full-scale step settling).

Adopted and rejected
--------------------

Source times are written in whole picoseconds, so sources that change together share one breakpoint (the old
four-digit times split 100 ps edges into 0 and 200 ps). The four LSB drivers are now lsb_driver, the unit
driver without its CAL path, 14 transistors against 28. The maximum step is 1 ns, which moved the MSB INL by
at most 0.002 LSB at tt and ss. The random-code part has 32 codes, which moves the analog power by less than
0.1 % against 64 in the same run.

xtrtol is not used, at 7 or at the smaller values that passed, because of the slow corner. The smooth clock (a tanh of a sine with 100 ps edges) gave
the fewest points but let wrong codes through on the rising edge at tt, half a period early. chgtol = 1e-13
moved the MSB INL by 0.016 LSB, a tenth of the agreement limit between the model and the transistors, and gear
was slower, so neither is used either.

Where the budget stands
-----------------------

With trtol at 1 the adopted deck costs about 3 CPU-seconds a clock here (24.9 CPU-minutes for 492 clocks at
ss, with seven runs sharing the machine). In the clean-clone sign-off run, with every bench sharing the
machine, the six dac runs took 28.3 to 31.6 CPU-minutes each and the whole of .ci/run 247 CPU-minutes. The
wake-up figure alone needs 335 clocks, since its final slot must start after the 3 us limit, which is more
than 16 CPU-minutes on this machine, so the 8-minute budget is out of reach here with this circuit and trtol
at 1. With xtrtol = 7 the same deck costs about 1.8 CPU-seconds a clock (902 s at tt), which would bring a run
to about 15 minutes here and about 8 on the faster kind of machine that the project has also run on, where the
B deck took 582 CPU-seconds against 1042 here. That needs a VSWH that holds its level at ss under the
switching load, so that the drivers resolve whatever the truncation tolerance.
