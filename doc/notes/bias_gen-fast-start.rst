Fast start of the bias lines
============================

The sequencer raises BST a few ns after PD falls and lowers it at the end of BIAS, and bias_gen uses it to
speed up the start of its lines. Every boost is off while BST is low, which is its state in power-down and
in RUN, so the operating point, the loop gains and the power-down current are those of the lines without it.
BIAS is 47 clocks long (BIAS_CLOCKS of the logic's package, which the bias testbench includes), so it ends
500 ns after PD falls.

====  =========  ==================================================================================
Pin   Level      Function
====  =========  ==================================================================================
BST   DVDD       high from a few ns after PD falls until the end of BIAS, low in power-down and RUN
====  =========  ==================================================================================

Symptom
-------

With the unchanged bias_gen at ss_85C_1v62 the CAL reference reached 0.3 % of its final value 956 ns after
PD fell, and VSWH and VSWL reached 10 mV of their levels at 1084 and 1155 ns. A first set of boosts brought
the reference to 645 ns at that corner, still late, because the start waited for vbp and the release of the
boosts at the end of BIAS and the fall of PRE moved the reference out of its band again.

Cause
-----

The lines start in a chain. The start diode holds VBN about 100 mV low until VBC is up, and every current
taken from VBN, among them the vbp pull-down and the buffer tails, then runs at about a ninth of its level.
At ss, 85 C the vbp pull-down passes through a release pfet whose gate is VBC. With VBC at 0 V that pfet
stops vbp near 0.75 V, above the 0.55 V that xbcp needs, so VBC only started 200 ns after PD fell.

Three edges at the end of BIAS moved the outputs after they had settled:

- xvts sat below the 20 kOhm resistor of xvtb. When BST fell, the source of xvtb floated up by half a volt
  and its gate charge lifted nin by 10 mV and VBN by 0.4 mV (0.2 % on the reference).
- The 4 um pfet switches across rbcisol moved VBC by 0.5 mV on the BST edge, and the coarse source follows
  VBC by about 1 %/mV for a few ns.
- The 2 um preset switch of cal_ref on the 100 ps PRE edge moved the reference by 1.7 % for about a
  nanosecond, one clock after the end of BIAS.

The coarse current as the testbench read it also rang from sample to sample by about 1 % while BST was
high. It was the source current of vcoarse under the trapezoidal integration, and its two-sample mean is
the operating-point current. The testbench now reads the drain current of the cascode xcsc, as it reads the
reference at the mirror device.

Design
------

The boosts of the first attempt stay (rbcisol opened below about 0.6 V on VBC with its detector, the tail
xvtb on the VBN buffer and the stronger vbp pull-down xbkb), with these changes:

- xbkr, the release of the BST pull-down on vbp, is a pfet_01v8_lvt. It pulls vbp below 0.55 V at ss,
  85 C and still lets go as VBC rises, because its source follows vbp and its gate is VBC.
- xbcl, a diode-connected lvt nfet from nbt to VBC (W = 1 um), holds nbt one threshold above VBC. xbch
  (W = 10 um) shares its gate, so it charges VBC with ten times the part of the xbcp current that xbcd does
  not yet take, and the charge ends as VBC reaches its level. Before, nbt ran to AVDD, and with the
  stronger pull-down VBC rose 160 mV above its level at ff. In RUN nbt sits at VBC and xbcl is off.
- xvts is the drain-side switch of xvtb, so the source of xvtb stays at its resistor when BST falls. xvtb
  is 1 um by 1 um, because in RUN its channel now hangs on nin.
- xbcis is 1.5 um and xbcir 1 um wide.
- xawb holds the VSWH integrator at its diode while BST is high. xaw lets go while the pass stage still
  ramps VSWH, and the integrator then wound up and VSWH came down from 12 mV above its level.
- In cal_ref the preset switch xrps is 0.5 um wide and its gate is driven from PRE through about 3 ns of RC
  (xrpg, xrpcp).

Every new path is switched by BST or carries no current in RUN, and no bias current is added. The bias AVDD
current and the power-down current of the testbench are those before the change (table below).

Range at the start
------------------

bias_gen takes its range from the logic's registered RSEL outputs, which leave reset before the RANGE pins
have passed the logic's two input stages. With RSEL reset to RANGE 3 the whole converter at RANGE 0 started
towards the full scale of RANGE 3, and its output rose to 1.54 times its final full scale at tt and 1.69 at
ff_85C_1v98 (dac testbench, no mismatch). RSEL now resets to RANGE 0, so every range starts below its level,
and the bias and cal testbenches hold their range inputs at RANGE 0 for four clocks after PD falls, as the
logic does at the latest. At RANGE 3 that start costs up to 6 ns, and the 45-clock BIAS left 1 ns at
ss_85C_1v62, so BIAS was lengthened to 47 clocks.

Bias testbench at the sign-off corners with the range held at RANGE 0 for four clocks and a 47-clock BIAS
(``signoff sim signoff/rinsetrim.toml bias --corner NAME``, runs build/chk/bias_NAME, schematic). Times
are after PD falls, against 500 ns of BIAS.

=====================  ===============  ===============  ===============  ===============
Corner                 reference (ns)   coarse (ns)      VSWH (ns)        VSWL (ns)
=====================  ===============  ===============  ===============  ===============
tt_27C_1v80            275              261              287              285
ss_n40C_1v62           359              334              317              416
ff_85C_1v98            361              343              317              376
ss_85C_1v62            448              432              480              475
=====================  ===============  ===============  ===============  ===============

The crossings with these lengths are in the document on crossings of the specification's ranges.

Results
-------

Bias testbench, schematic, 45-clock BIAS and the range pins static, runs ``signoff sim ... bias --corner NAME --schematic`` in
build/d/f3/NAME. tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98 run from signoff/rinsetrim.toml and the others
from flow/crossings.toml (ss_85C_1v62 is not yet a corner of signoff/rinsetrim.toml in this tree). Times
are after PD falls, the last entry into the band (reference and coarse 0.3 %, rails 10 mV), and BIAS ends
at 480 ns. Before is main's bias_gen, which does not use BST, with a 30-clock BIAS (runs build/you/b0 of
the first attempt), whose coarse times were read from the source current of vcoarse. Every run after
the change passes its start-up check.

=====================  ===============  ===============  ===============  ===============
Corner, before/after   reference (ns)   coarse (ns)      VSWH (ns)        VSWL (ns)
=====================  ===============  ===============  ===============  ===============
tt_27C_1v80            620/267          600/253          546/280          569/277
ss_n40C_1v62           504/354          476/329          434/312          456/411
ff_85C_1v98            790/349          770/331          662/304          709/366
ss_85C_1v62            956/442          933/426          1084/473         1155/469
ff_85C_1v62            1121/456         1102/440         999/428          1046/435
tt_n40C_1v80           449/288          424/313          436/200          497/302
tt_85C_1v80            846/364          825/348          741/362          941/384
ss_n40C_1v62_rc_low    600/387          598/380          580/384          560/328
ff_85C_1v98_rc_high    462/238          437/208          403/247          487/314
=====================  ===============  ===============  ===============  ===============

Errors at the end of BIAS, after the change:

=====================  ==============  ==============  ==============  ==============
Corner                 reference (%)   coarse (%)      VSWH (mV)       VSWL (mV)
=====================  ==============  ==============  ==============  ==============
tt_27C_1v80            +0.02           -0.01           +0.1            +1.4
ss_n40C_1v62           +0.14           +0.00           -3.7            +5.7
ff_85C_1v98            -0.03           -0.01           +5.2            -1.0
ss_85C_1v62            +0.10           +0.04           -9.1            -6.3
ff_85C_1v62            -0.10           -0.04           -1.8            +2.6
tt_n40C_1v80           +0.04           -0.01           -1.1            +0.9
tt_85C_1v80            +0.04           -0.00           +0.5            +4.8
ss_n40C_1v62_rc_low    +0.13           -0.01           -2.5            +6.5
ff_85C_1v98_rc_high    -0.03           -0.01           +3.2            -4.9
=====================  ==============  ==============  ==============  ==============

Largest excursion above the operating point during the wake-up at RANGE 3, before/after for VBN and VBC
(before from the first attempt's table). With main's bias_gen VPRE peaks 256 mV above its level at
ff_85C_1v98 and 184 mV at ss_n40C_1v62, and the reference 5.1 % above its value at ss_n40C_1v62 (hand runs
build/me/m0r3_CORNER).

=====================  =============  =============  =============  ===============
Corner                 VBN (mV)       VBC (mV)       VPRE (mV)      reference (%)
=====================  =============  =============  =============  ===============
tt_27C_1v80            0.0/0.2        0.0/0.4        7.5            0.15
ss_n40C_1v62           2.6/3.4        2.8/10.2       2.0            5.41
ff_85C_1v98            0.0/0.2        0.0/7.4        221.3          0.14
ss_85C_1v62            0.0/0.2        0.0/0.8        0.1            0.16
ff_85C_1v62            0.0/0.2        0.0/0.5        51.9           0.16
tt_n40C_1v80           20.1/12.6      7.1/14.2       3.4            7.30
tt_85C_1v80            0.0/0.2        0.0/0.6        71.4           0.12
ss_n40C_1v62_rc_low    0.0/0.1        0.0/0.4        0.0            0.16
ff_85C_1v98_rc_high    2.0/1.4        0.3/21.1       231.8          0.19
=====================  =============  =============  =============  ===============

The reference peaks at ss_n40C_1v62 and tt_n40C_1v80 come from VBN, which the start diode releases
there before VBC is at its level. VBC at ff_85C_1v98_rc_high and VPRE at ff come down from above.

Loop phase margins and unity-gain frequencies at the sign-off corners, with BST low. Before is the
unchanged bias_gen (first attempt's table), after is build/d/f3.

=====================  =================  =================  =================  =================
Corner, before/after   VBN (deg, MHz)     VBC (deg, MHz)     VSWH (deg, MHz)    VSWL (deg, MHz)
=====================  =================  =================  =================  =================
tt_27C_1v80            71.0/70.5, 2.62    70.8/68.7, 5.36    68.6/68.6, 3.53    72.3/72.2, 10.78
ss_n40C_1v62           65.8/64.9, 3.68    70.4/67.9, 6.00    73.9/73.9, 3.92    67.7/67.5, 11.23
ff_85C_1v98            73.7/73.4, 2.04    71.2/69.5, 4.81    64.5/64.5, 3.21    73.5/73.5, 10.04
ss_85C_1v62            71.8/71.2, 2.29    71.9/70.5, 4.57    70.6/70.6, 2.76    74.2/74.1, 8.48
=====================  =================  =================  =================  =================

Currents of the bias testbench after the change. The unchanged bias_gen drew 310.9, 305.3, 310.8 and
309.1 uA from AVDD at these corners and 0.045 uA in power-down at ff_85C_1v98.

=====================  ==================  ==================
Corner                 bias AVDD (uA)      power-down (uA)
=====================  ==================  ==================
tt_27C_1v80            310.9               0.036
ss_n40C_1v62           305.4               0.029
ff_85C_1v98            310.8               0.045
ss_85C_1v62            309.1               0.036
=====================  ==================  ==================

RANGE 0
-------

With both range pins low the wake-up transient of the bias testbench was run by hand (build/me/fr0_CORNER
after, build/me/m0r0_CORNER for main's bias_gen). Peaks are above the RANGE 0 operating point, and the
times are the same last entries as above.

=============  ==============  ==============  ==============  ==============  ===============
Corner         VBN (mV)        VBC (mV)        VPRE (mV)       reference (%)   reference (ns)
=============  ==============  ==============  ==============  ==============  ===============
tt_27C_1v80    25.3/20.7       17.6/14.1       not read/44.8   12.3/0.69       886/385
ss_n40C_1v62   34.8/30.0       86.8/65.8       229.1/11.0      47.0/25.5       871/604
ff_85C_1v98    10.7/6.2        1.8/123.3       249.8/226.1     1.09/1.49       955/449
ss_85C_1v62    1.2/2.7         2.4/6.6         232.6/1.9       1.98/3.96       1018/550
=============  ==============  ==============  ==============  ==============  ===============

The VBN peak at RANGE 0 falls about 70 ns after PD, while VBC is still near 0 V and the unit sources carry
no current. At ff_85C_1v98 the lvt release pulls vbp 130 mV below its RANGE 0 level, so xbcp runs at about
three times its current and VBC rises 123 mV past its level before it comes back. A pull-down of a third
of the width (xbkb W = 8 um, trial x4) holds that to 47 mV and the reference peak to 1.12 %, but VSWH at
ss_85C_1v62 then enters its band at 483 ns, after a 45-clock BIAS.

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

The trials below changed bias_gen, and the last ones cal_ref, on top of the design above. The hand runs
(build/me/TRIAL_CORNER) take the wake-up transient of the bias testbench with the sign-off start-up file,
and the runs named f2 and ab1 to ab4 are ``signoff sim`` runs in build/d (their names are not those of
the table above). The corner is ss_85C_1v62 unless
the row names another, and the BIAS length is 45 clocks unless it says 30.

=================================================  ==================================================  =======
Change                                             Figures                                             Run
=================================================  ==================================================  =======
both buffers three times, 30-clock BIAS            VBN 3.4 mV and VBC 10.7 mV above their levels at    e1
                                                   ff_85C_1v98, reference 630 ns
nmos release of xbkb on the VBC detector,          reference 423 ns, VBC 239 mV high at ff_85C_1v98,   p1
30-clock BIAS                                      vbp dips 34 mV when BST falls
lvt release xbkr (adopted), 30-clock BIAS          reference 444 ns, VBC 162 mV high at ff_85C_1v98    p2
as above, xbkb W = 8 um                            VBC 75 mV high at ff_85C_1v98                       p3
lvt release and the clamp xbcl (adopted),          reference 472 ns, VBC peak 1.4 mV at ff_85C_1v98    p4
30-clock BIAS
as above without xvtb                              reference 660 ns                                    p5
pull-up on VBN from the xva current above 0.6      VBN 13.7, 6.4 and 2.8 mV above its level, because   p7, p9,
of the tail, gain 16, 8 and 4                      VBN runs ahead of VBC                               p8
IREF excess through a second release pfet,         VBN 650 mV low at 100 ns, reference 1162 ns         p10
mirrored into vbp and the buffer tails
xvts on the drain side of xvtb (adopted)           VBN moves 0.04 mV instead of 0.4 mV when BST        p12
                                                   falls, tt_27C_1v80
preset switch 0.5 um                               reference 490 ns at tt_27C_1v80, a 0.4 % spike      p12r
                                                   when PRE falls
as above with the RC on its gate (adopted)         reference 326 ns at tt_27C_1v80                     p12q
xbcis 0.42 um, xbcir 1 um                          VBC loop 62.2 deg at ss_n40C_1v62                   f2
xbcis 4 um, 1.5 um (adopted)                       VBC loop 69.5 and 67.9 deg at ss_n40C_1v62          ab1, ab3
VSWH integrator held during BIAS (adopted)         VSWH 469 ns instead of 625 ns                       w1
VSWL integrator held the same way                  VSWL 607 ns, and 612 ns at ff_85C_1v62              w3l
xbcl 2 um and 1.4 um                               VBC peak 1.7 mV instead of 17.8 mV at               w2, w3
                                                   ff_85C_1v98_rc_high, VSWL 641 ns (2 um) and 587 ns
                                                   at ff_85C_1v62 (1.4 um)
xvtb 1 um by 1 um (adopted)                        VBN loop 64.9 instead of 62.5 deg at ss_n40C_1v62   ab4
xbkb W = 8 um                                      VBC peak 47 mV instead of 123 mV at ff_85C_1v98,    x4r0, x4
                                                   RANGE 0, VSWH 483 ns
=================================================  ==================================================  =======


Open items
----------

A shorter BIAS is limited by ss_85C_1v62 (VSWH 473 ns, VSWL 469 ns) and ff_85C_1v62 (reference 456 ns),
so 42 clocks would fail. The dac testbench (wake_peak_ratio, pd_current) and the cal testbench were not
run after the change, so the output peak at RANGE 0 to 3 is known only through the reference and VBC
peaks above, in particular the 123 mV VBC peak at ff_85C_1v98, RANGE 0. The VBN and reference peaks at
the cold corners remain, as with the unchanged bias_gen.

Start-up row
------------

The bias testbench prints startup_late, the number of the four quantities that enter their bands after the
end of BIAS, and the project's row bias_startup in signoff/rinsetrim.toml holds it at zero at every sign-off
corner. An earlier form of the testbench voided its run on a late start, which also took away the loop
margins of that run, so the planted fault that swaps the inputs of the VSWH regulator gave no figure instead
of a failing vswh_regulator_stability row.
