Fast start of the bias lines
============================

The sequencer raises BST a few ns after PD falls and lowers it at the end of BIAS, and bias_gen uses it to
speed up the start of its lines. Every boost is off while BST is low, which is its state in power-down and
in RUN, so the operating point, the loop gains and the power-down current are those of the lines without it.

====  =========  ==================================================================================
Pin   Level      Function
====  =========  ==================================================================================
BST   DVDD       high from a few ns after PD falls until the end of BIAS, low in power-down and RUN
====  =========  ==================================================================================

Symptom
-------

At ss_85C_1v62 the CAL reference reached 0.3 % of its final value 956 ns after PD fell, and VSWH and VSWL
reached 10 mV of their levels at 1084 and 1155 ns. ff_85C_1v62 was slower still (1121 ns for the
reference). A 30-clock BIAS ends 330 ns after PD falls, and no corner met it.

Cause
-----

The lines start in a chain. The start diode holds VBN about 100 mV low until VBC is up, so vbp, and with it
the current of xbcp, stays low during that hold. VBC then follows nbt through rbcisol with a time constant
near 250 ns, because the VBC buffer cannot work while its inputs sit below about 0.5 V. Once VBC releases the
hold, the VBN buffer brings the 36 pF line up at 0.2 to 0.6 mV/ns, limited by its tail and its pmos mirror.
VSWH and VSWL follow vbp, VBN and VBC.

Design
------

Three boosts act while BST is high.

- xbcis and xbcir open rbcisol while VBC lies below about 0.6 V. nbt then rises with vbp and xbch charges VBC
  directly. A detector on VBC (xbcgp, xbcgn, xbcgs) closes xbcir above that level, so the buffer closes the
  loop as in RUN for the rest of BIAS. Opening rbcisol for the whole of BIAS sent VBC 39 mV above its level.
- xvtb adds a tail to the VBN buffer with its gate on nin, which lies 0.3 to 0.5 V above VBN while the line
  comes up. The 20 kOhm xrvt limits its share once the line is at its level.
- xbkb pulls vbp down three times harder than xbkn, behind its own release xbkr on VBC.

Results
-------

Bias testbench, schematic. Before is the unchanged bias_gen with the new testbench at a 30-clock BIAS
(runs ``signoff sim ... bias --corner NAME --schematic``, build/you/b0). After is the new bias_gen with a
60-clock BIAS (build/you/c3). The sign-off corners run from signoff/rinsetrim.toml and the others from
flow/crossings.toml. Times are after PD falls, the last entry into the band.

=====================  ================  ================  ================  ================
Corner, before/after   reference (ns)    coarse (ns)       VSWH (ns)         VSWL (ns)
=====================  ================  ================  ================  ================
tt_27C_1v80            620/697           600/676           546/351           569/386
ss_n40C_1v62           504/688           476/670           434/362           456/455
ff_85C_1v98            790/714           770/687           662/517           709/402
ss_85C_1v62            956/645           933/630           1084/730          1155/518
ff_85C_1v62            1121/722          1102/694          999/709           1046/735
tt_n40C_1v80           449/693           424/674           436/279           497/277
tt_85C_1v80            846/641           825/676           741/602           941/467
ss_n40C_1v62_rc_low    600/693           598/671           580/469           560/392
ff_85C_1v98_rc_high    462/641           437/680           403/293           487/327
=====================  ================  ================  ================  ================

Every run after the change fails its check, because the reference and the coarse source enter their bands
for the last time 10 to 90 ns after the end of BIAS. At ff_85C_1v98 (trial h1 below) the reference lies within
0.1 % from 420 ns on, and BST falling and PRE falling one clock later move it out again by up to 0.6 %. At
ss_85C_1v62 VSWH also approaches from above and is still 12 mV high at the end of BIAS.

=====================  ==============  ==============  ==============  ==============
Corner, before/after   VBN peak (mV)   VBC peak (mV)   VSWH peak (mV)  VSWL peak (mV)
=====================  ==============  ==============  ==============  ==============
tt_27C_1v80            0.0/0.4         0.0/1.2         8.9/7.7         7.9/4.1
ss_n40C_1v62           2.6/2.7         2.8/6.4         2.9/0.8         9.9/10.9
ff_85C_1v98            0.0/0.5         0.0/1.1         7.2/12.2        7.1/8.3
ss_85C_1v62            0.0/0.5         0.0/1.2         11.2/12.5       12.1/8.1
ff_85C_1v62            0.0/0.5         0.0/1.2         7.7/12.5        6.5/11.3
tt_n40C_1v80           20.1/7.1        7.1/4.1         12.5/1.0        14.0/5.0
tt_85C_1v80            0.0/0.5         0.0/1.1         9.8/12.9        10.1/8.2
ss_n40C_1v62_rc_low    0.0/0.4         0.0/1.0         20.4/46.3       7.5/7.7
ff_85C_1v98_rc_high    2.0/0.5         0.3/1.7         10.0/5.5        0.8/0.0
=====================  ==============  ==============  ==============  ==============

Peaks are above the level at the operating point, RANGE 3.

=====================  ===========  ===========  ===========  ===========
Loop phase margin,     VBN (deg)    VBC (deg)    VSWH (deg)   VSWL (deg)
before/after
=====================  ===========  ===========  ===========  ===========
tt_27C_1v80            71.0/69.8    70.8/70.2    68.6/68.6    72.3/72.3
ss_n40C_1v62           65.8/64.0    70.4/69.6    73.9/73.9    67.7/67.6
ff_85C_1v98            73.7/72.8    71.2/70.7    64.5/64.5    73.5/73.5
ss_85C_1v62            71.8/70.5    71.9/71.5    70.6/70.6    74.2/74.2
=====================  ===========  ===========  ===========  ===========

The margins are measured with BST low. The VBN and VBC margins fall by up to 1.8 deg, from the gate and
drain loads of xvtb and the on-resistance of xbcis and xbcir in series with rbcisol. The bias AVDD current is
unchanged (309.1 uA at ss_85C_1v62, 310.8 uA at ff_85C_1v98) and the power-down current of the testbench
moved from 0.045 to 0.046 uA at ff_85C_1v98.

Trials
------

Each trial changed bias_gen only and ran on the wake-up transient of the bias testbench at ss_85C_1v62,
by hand with the sign-off start-up file (runs build/you/hand/TRIAL_ss_85C_1v62).

==============================================  ==================================================  =======
Change                                          Figures                                             Run
==============================================  ==================================================  =======
buffer tails four times, no BST                 VBC still 880 mV low at 330 ns                      v1
start diode at four times the density           reference 805 ns, VSWL 1010 ns                      e1
rbcisol opened, tails four times, start 4x      reference 510 ns, VBC 140 mV low at 330 ns          e3
rbcisol open during BST, tail 4x on VBN,        reference 706 ns                                    f1
vbp pull-down
as above with the boost tails 8x                reference 636 ns                                    f2
rbcisol open during BST, VBN tail on nin,       reference 434 ns (30-clock BIAS), 580 ns and VBC    g1, c1
VBC tail 4x, vbp pull-down with its release     39 mV high with a 45-clock BIAS
as above without the VBC tail                   reference 424 ns (30-clock BIAS)                    g4
VBN mirror four times wider                     VBN 5 mV and VBC 57 mV above their levels           g3
rbcisol reopened above 0.6 V on VBC             reference 590 ns (45-clock BIAS), VBN 1.1 mV high   h1
as above without the VBN tail                   reference 763 ns, VSWL 892 ns (60-clock BIAS)       h3
VBN tail with 20 kOhm (adopted), 40 kOhm        reference 645 and 650 ns, VSWH 730 and 772 ns       r22, r44
==============================================  ==================================================  =======

Open items
----------

No BIAS length up to 60 clocks passes the testbench at every corner. The kick when BST and PRE fall is the
first item. The coarse source also reads about 1 % off its final current while BST is high at ff_85C_1v98
with VBN and VBC within 0.1 mV of their levels (trial h1), and the cause has not been traced. The dac
testbench (wake_peak_ratio) was not run after the change. At RANGE 0 and tt_27C_1v80 (the wake-up transient
of the bias testbench with both range pins low, by hand, run build/you/hand/r0_tt_27C_1v80) VBN peaks
17 mV and VSWH 58 mV above their final levels and the reference 7.3 % above its final value, so the boost
overshoots at the lowest range. No such run was made on the unchanged bias_gen.
