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

The pull-downs of both driver cells have since been narrowed, so that a rising output wins its contest with
VSWH 0.3 V low (design note on the driver pull-down ratio), and the trials below were run again.

Shorter schedule and xtrtol
---------------------------

The deck now holds code 255 for 335 clocks instead of 360, since only the 25 clocks that give the final level
need to lie past the 3 us limit. The MSB steps run in ascending order (0, 15, 16, 31, ... 240, 255), two clocks
each and three for code 0, which follows the full-scale hold, so every later step is 15 LSB or less. The
maximum step is 2.5 ns. The deck has 434 clocks against 492.

Each figure below is from `signoff sim` of the dac bench with two samples, up to nine runs sharing the machine.
CPU is the bench's ngspice_cpu_min, and "old" is the clean-clone sign-off run before these changes, with the
0.6 um pull-downs.

==========================================  ======  ==========  ========  ===========  ==========  ==========
Deck                                        Sample  CPU         MSB INL   wake-up      final FS    power
==========================================  ======  ==========  ========  ===========  ==========  ==========
old, tt_27C_1v80                            1       26.5 min    0.0621    1.6418 us    0.505221    1.6867 mW
old bench, new driver, trtol 1              1       27.1 min    0.0611    1.6418 us    0.505221    1.6764 mW
new deck, trtol 1, 1 ns                     1       22.2 min    0.0616    1.6418 us    0.505224    1.6767 mW
new deck, xtrtol = 7, 2.5 ns                1       11.9 min    0.0570    1.6418 us    0.505211    1.6778 mW
old, tt_27C_1v80                            2       25.6 min    0.0763    2.0018 us    0.513883    1.6932 mW
old bench, new driver, trtol 1              2       27.2 min    0.0565    2.0018 us    0.513882    1.6832 mW
new deck, trtol 1, 1 ns                     2       21.7 min    0.0358    2.0018 us    0.513881    1.6835 mW
new deck, xtrtol = 7, 2.5 ns                2       11.7 min    0.0369    2.0018 us    0.513858    1.6842 mW
old, ss_n40C_1v62                           1       27.5 min    0.0734    1.6518 us    0.555519    1.4941 mW
new deck, trtol 1, 1 ns                     1       26.3 min    0.0600    1.6518 us    0.555521    1.4779 mW
new deck, xtrtol = 7, 2.5 ns                1       12.5 min    0.0629    1.6518 us    0.555501    1.4802 mW
old, ss_n40C_1v62                           2       28.3 min    0.0964    1.8918 us    0.565333    1.4998 mW
new deck, trtol 1, 1 ns                     2       26.7 min    0.0561    1.8918 us    0.565331    1.4837 mW
new deck, xtrtol = 7, 2.5 ns                2       13.0 min    0.0573    1.8918 us    0.565328    1.4894 mW
old, ff_85C_1v98                            1       26.2 min    0.0883    0.5218 us    0.450414    1.8890 mW
new deck, xtrtol = 7, 2.5 ns                1       14.2 min    0.0731    0.5318 us    0.450718    1.8831 mW
old, ff_85C_1v98                            2       26.7 min    0.1110    2.0018 us    0.458086    1.8965 mW
new deck, xtrtol = 7, 2.5 ns                2       14.4 min    0.1161    2.0018 us    0.458367    1.8908 mW
==========================================  ======  ==========  ========  ===========  ==========  ==========

On the same deck and driver, xtrtol = 7 with the 2.5 ns step moves the MSB INL by at most 0.005 LSB, the final
full scale by at most 0.03 mV and the power by at most 0.4 %, and halves the CPU time. With the narrower
pull-downs no driver stuck at ss_n40C_1v62, where xtrtol = 7 failed before. The new order moves
sample 2 at tt from 0.0565 to 0.0358 LSB. In the old order the endpoint at code 255 was measured 30 ns after a
full-scale step and now follows a step of 15 LSB, so a slow tail of about 0.02 LSB after a full-scale step is
the likely cause. It was not examined further.

Shorter trials on the first 0.6 us of the deck (Newton iterations, xtrtol = 7): the maximum step at 2.5 ns
needed 4 % fewer than at 1 ns, and the default (0.1 ns) twice as many. Clock edges of 200 ps instead of 100 ps,
and the logic's inputs from a digital source instead of the analog pins through bridges, changed the count by
less than 3 %. The logic's outputs change only at slot boundaries during the hold.

Final level after the codes
---------------------------

The final level is now taken over 25 clocks at code 255 after the MSB steps and the random codes, about 1.7 us
after READY, and the hold at code 255 ends 3.06 us after EN. With the final slot at the end of the hold, a
pytest case whose output was still creeping into the slot read its wake-up 0.03 us inside the limit, since
the slot's own mean had not arrived. Now an output still outside the band when the hold ends is counted as
woken only at the final slot. The deck has 441 clocks. The MSB steps now begin 20 clocks sooner after READY,
and the MSB INL of the two tt samples moved from 0.057 and 0.037 to 0.104 and 0.077 LSB (`signoff sim`,
schematic, 12.7 and 13.5 CPU-minutes), as fewer cells had been calibrated again in RUN by then.

The same deck on the merged extraction of the drawn msb_array took 15.1 and 14.8 CPU-minutes at tt, with an
MSB INL of 0.132 and 0.109 LSB, and with the regulated rails 17.5 and 17.4 CPU-minutes at ss and 16.4 and
16.6 at ff, with up to ten runs sharing the machine. The extraction adds 2062 wiring capacitors and about 15 %
to a run.

Adopted and rejected
--------------------

Adopted: source times on a whole-picosecond grid, lsb_driver for the four LSB bits, 32 random codes, the
shorter schedule with the final level at its end, a maximum step of 2.5 ns, and xtrtol = 7 together with the
narrower pull-downs. Rejected:
the smooth clock, which let wrong codes through on the rising edge at tt, half a period early; chgtol =
1e-13, which moved the MSB INL by 0.016 LSB, a tenth of the agreement limit between the model and the
transistors; and gear, which was slower.

Hold until READY
----------------

The hold at code 255 now ends a fixed number of clocks after READY instead of 3.06 us after EN, and READY's
clock comes from the logic's own sequence constants (the synchroniser and the step out of OFF, BIAS and the 16
WAKE slots). The bench fails when READY rises on any other clock. wakeup_us keeps its definition, but an
output still outside its 0.5 LSB band at the end of the hold has an unknown wake-up, so it reads one clock
past the 3 us limit (3.01 us) and the log says why. The final level is taken after the MSB steps and the
random codes as before, and it must lie after the hold.

The levers were first tried at the old lengths (BIAS of 60 clocks, WAKE slots of 12, READY 2.55 us after EN),
where the unchanged bench exists, at tt_27C_1v80 with the mismatch of sample 1. The first row is `signoff sim`
of the unchanged bench (run base). The others are the bench run by hand with that run's header, netlist and
start-up file, two at a time. Every figure is from the schematic with msb_array extracted. Time points are
the rows that wrdata wrote, which do not depend on the load of the machine, while the CPU time per point rose
from 0.040 to 0.045 s as more runs shared it.

=========================================  =======  ======  ======  =========  ============  =======  ======  ======  ==========
Deck                                       Run      Clocks  Points  CPU (min)  Wake-up (us)  MSB INL  Agree   Anchor  Power (mW)
=========================================  =======  ======  ======  =========  ============  =======  ======  ======  ==========
unchanged                                  base     441     22665   14.9       0.642         0.1348   0.0900  -0.358  1.846
hold to 10 clocks after READY              hold     399     20642   13.7       0.642         0.1131   0.0682  -0.356  1.846
hold, one-clock steps, 16 codes, 10 final  levers   337     17299   13.0       0.642         0.0976   0.0518  -0.342  1.850
the same deck again                        levers2  337     17299   13.0       0.642         0.0976   0.0518  -0.342  1.850
=========================================  =======  ======  ======  =========  ============  =======  ======  ======  ==========

MSB INL, agreement and anchor are in LSB. The output peak during the wake-up was 1.009 in every run, and 16
cells were sampled in WAKE. The MSB INL of the hold run differs from the base run because the steps now follow
READY within a few clocks, before any cell has been calibrated again in RUN, so they measure the cells as WAKE
left them. It is not a settling error. The one-clock steps of the levers run moved it by a further -0.016 LSB,
close to the -0.014 LSB that the first periods of the base run give below.

The single levers were also read from the waveform of the base run, since each of them only samples that
waveform differently.

* One clock for each MSB step. The level at the end of the first period of each step differs from the end of
  the second by at most 0.035 LSB (code 175) and mostly by less than 0.02 LSB, with no common sign. The MSB
  INL from the first periods is 0.1207 LSB against 0.1348. Sampling the second period 2 ns before its end
  instead gives 0.1513, so the change lies within the bench's own spread between sample instants. Code 0,
  after the full-scale hold, reads 0.017 LSB high at the end of its first period and 0.002 LSB at its second,
  so it keeps two clocks.
* A shorter final level. The first 10 of the 25 final clocks read 0.029 LSB above the mean of all 25 and the
  first 6 read 0.045 LSB above it, against the band of 0.5 LSB, and their spreads are 0.074 and 0.054 LSB
  against 0.143. The anchor moved by 0.014 LSB in the levers run.
* Fewer random codes. The analog power over the first 16 of the 32 codes is 1.6488 mW against 1.6526 mW
  (0.2 % less) and over the first 8 it is 1.6364 mW (1.0 % less), against a limit of 3.6 mW. The bench
  prints random_codes beside power_mw.

The decks at the new lengths also raise EN at 43 ns instead of 103 ns, at the same phase to the clock, because
the core rests at its operating point before EN. This was not run at the old lengths.

Time points per clock in the base run were 32 before EN, 47 in BIAS, 49.5 in WAKE, 48.7 in RUN at code 255,
57.6 in the two-clock steps, 68.5 in the random codes and 49.4 in the final clocks, so a clock of the hold
costs as much as any other. In the new deck the one-clock steps take 66 points a clock.

Settle testbench
----------------

The settle testbench has the same logic in Icarus, so ngspice had cut its trtol to 1 as well, and it ran
1090 ns with a maximum step of 0.1 ns, although only the two periods after the steps are measured. It now
sets xtrtol = 7 and a maximum step of 2.5 ns, and a PWL source with a corner every 0.1 ns from 860 to 875 ns
and from 980 to 995 ns keeps the time points of those windows on the old spacing. Both decks below are
`signoff sim` of the settle testbench with msb_array extracted, and the CPU time is ngspice's own, from the
same deck run by hand with signoff's start-up file.

=================  ==================================  ==================================  =========  =========
Corner             time_ns, old deck (by side)          time_ns, new deck (by side)         CPU, old   CPU, new
=================  ==================================  ==================================  =========  =========
tt_27C_1v80        5.371 (5.357, 4.878, 5.035, 5.371)   5.372 (5.356, 4.900, 5.048, 5.372)  646 s      254 s
ss_n40C_1v62       5.823 (5.592, 5.592, 5.723, 5.823)   5.807 (5.616, 5.637, 5.762, 5.807)  not timed  304 s
ff_85C_1v98        5.319 (5.319, 4.305, 4.454, 5.268)   5.312 (5.313, 4.339, 4.440, 5.248)  not timed  not timed
=================  ==================================  ==================================  =========  =========

The sides are listed as IOUTP rising, IOUTN rising, IOUTP falling and IOUTN falling. No side moved by more
than 0.05 ns, and at tt the run costs 40 % of the old one. A grid made of a PULSE source with a count of
pulses gave no breakpoints here (4940 time points against 6200), and its figures moved by up to 1.5 ns, so
the PWL source stays.

New lengths
-----------

With the logic's outputs BST and RSEL and the shorter sequence (BIAS of 30 clocks, WAKE slots of 8 at RANGE
3), READY rises 161 clocks after EN, 1.608 us. The first deck at these lengths ran 231 clocks at tt and 223 at
the other corners: 2 before EN, 161 to READY, 5 more of the hold, 33 of MSB steps, 16 random codes at tt and 8
elsewhere, and 14 final clocks. It took 8.8 to 9.7 CPU-minutes, so three small levers were added. The adopted
deck runs 8 random codes at every corner, takes the final level over 6 clocks and ends the hold 2 clocks after
READY, and its codes change at the falling clock edge, on the breakpoints that the clock already sets, instead
of 3 ns after the rising edge. It runs 216 clocks.

Every run below is `signoff sim` of the dac testbench, except unchanged_tt and cut_tt, which are the unchanged
bench (with the matching edit of its deck for the new interface) and the adopted bench run by hand with the
header, netlist and start-up file of fast_tt sample 1. All are schematic with msb_array extracted, with two to
four runs sharing the machine with those of other branches.

On this branch's own bias_gen the bias lines are not up by the end of the shorter BIAS. The output at code 255
overshoots to 1.09 to 1.45 times its final level and is still outside its band at the end of the hold, so
every run reads wakeup_us as 3.01 us, the MSB INL reads 1.4 to 1.9 LSB, and the tt and ss runs stop on the
wake-up peak. The same bench with the fast-start bias_gen of the bias generator's own branch (commit 1ff1648,
not merged here) meets every row at tt and ff. At ss it wakes up in 1.62 us but overshoots to 1.32 times its
final level, and the MSB INL reads 0.554 LSB, so that run also stops on its peak. Those runs were made in a
copy of this branch with only cells/bias_gen.spice replaced. Both sets are listed, because the CPU time of a
failing wake-up need not be that of a working one.

=========================  ============  =========  ======  ======  =========  ==========  =====  =======  ======  ======  ==========
bias_gen, corner           Run           Deck       Sample  Points  CPU (min)  Wake-up     Peak   MSB INL  Agree   Anchor  Power (mW)
=========================  ============  =========  ======  ======  =========  ==========  =====  =======  ======  ======  ==========
this branch, tt_27C_1v80   new_tt        first      1       12445   9.59       3.01 (out)  1.349  1.868    1.823   -0.596  1.841
this branch, tt_27C_1v80   new_tt        first      2       12247   9.37       3.01 (out)  1.358  1.727    1.667   -0.502  1.850
this branch, ss_n40C_1v62  new_ss        first      none    12294   9.67       3.01 (out)  1.450  1.434    1.422   -0.579  1.609
this branch, ff_85C_1v98   new_ff        first      none    11902   9.19       3.01 (out)  1.092  1.692    1.680   -0.084  2.054
fast start, tt_27C_1v80    unchanged_tt  unchanged  1       22777   14.29      1.042       1.043  0.0674   0.0488  -0.382  1.852
fast start, tt_27C_1v80    fast_tt       first      1       12447   9.26       1.042       1.043  0.0647   0.0470  -0.384  1.855
fast start, tt_27C_1v80    fast_tt       first      2       12240   8.83       1.142       1.022  0.0900   0.0104  -0.357  1.857
fast start, ss_n40C_1v62   fast_ss       first      none    12288   9.40       1.622       1.320  0.554    0.543   -0.508  1.609
fast start, ff_85C_1v98    fast_ff       first      none    11907   8.91       0.972       1.010  0.0600   0.0477  0.466   2.058
fast start, tt_27C_1v80    cut_tt        adopted    1       11172   7.77       1.042       1.043  0.0706   0.0540  -0.382  1.845
fast start, ss_n40C_1v62   cut_ss        adopted    none    11538   7.36       1.622       1.320  0.564    0.552   -0.565  1.610
fast start, ff_85C_1v98    cut_ff        adopted    none    11168   7.74       0.902       1.011  0.0595   0.0470  0.475   2.059
=========================  ============  =========  ======  ======  =========  ==========  =====  =======  ======  ======  ==========

Wake-up is in us, and "out" marks an output outside its band at the end of the hold. 16 cells were sampled in
WAKE in every run. Power is over 32 codes in the unchanged bench, 16 in the first deck at tt and 8 in every
other run. On the same sample at tt the adopted deck reads the same wake-up and peak as the unchanged bench,
0.0706 against 0.0674 LSB of MSB INL, 0.0540 against 0.0488 LSB of agreement, an anchor 0.001 LSB away and
0.4 % less power, in 7.77 CPU-minutes against 14.29.

Where the budget stands
-----------------------

With the adopted deck a run took 7.77 CPU-minutes at tt (cut_tt), 7.36 at ss (cut_ss) and 7.74 at ff (cut_ff),
against 13.7 to 17.7 in earlier sign-off runs and 14.29 for the unchanged bench on the same sample. The margin
under 8 minutes is thin, because the CPU time of a time point varied from 0.031 to 0.046 s between these runs
with the load of the machine, and the first deck took 9.40 minutes at ss (fast_ss) with only 6 % more points
than cut_ss. The points per clock are close to those of the base run (47.8 in BIAS, 51 in WAKE and 69 in the
random codes against 47, 49.5 and 68.5), so the saving is entirely in clocks. BIAS and WAKE hold about 8050 of
the 11200 points of a tt run and the steps another 2180, and neither can shrink without changing the sequence
or the MSB INL measurement. A firm margin would need fewer transistors switching at each clock edge. At ff the
shorter final level moved wakeup_us from 0.972 to 0.902 us, which suggests that the output there approaches
its final level slowly near the edge of the band. It was not examined further.
