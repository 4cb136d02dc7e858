rinsetrim-dac datasheet
=======================

rinsetrim-dac is an 8-bit, 100 MS/s current-steering DAC hard macro on SKY130 for the activation inputs of
analog compute-in-memory tiles. It leaves power-down and delivers a calibrated, settled output within 3 us,
so a tile can sleep between inference bursts. The four MSBs switch 15 thermometer units of 32 uA, each
served by one of 16 switched-current memory cells. Fifteen cells carry the signal while the sixteenth is
calibrated against a common reference, and the cell under calibration moves on every 250 ns, so the output
never loses a unit. The four LSBs switch a binary segment of cascoded sources. The LSB is 2 uA at RANGE 3,
and the full scale of 510 uA develops about 0.51 V across the on-chip 1 kOhm res_high_po load of each side.

Every figure in this datasheet names the run that made it and says whether it comes from the Python model
of errors and noise, from the schematic, or from the extracted layout of msb_array, the only block drawn so
far. Figures from the same clean-clone sign-off run as the README's results table are marked
"sign-off run".

Block diagram
-------------

::

            D[7:0] EN RANGE[1:0] CLK
                 |      |
        +--------v------+---------+      +-----------+
        | rinsetrim_logic         |      | bias_gen  |<-- IREF (20 uA)
        | on a switched rail:     |      | cal_ref   |--> CAL bus (32 uA)
        | input register, decode, |      +-----+-----+
        | rotation, sequencer     |            | VBN VBC VPRE VSWH VSWL
        +----+-----------+--------+            |
   DAT,CAL x16|    SMP x16|  LSB x4            |
        +----v-----------|--------+   +--------v-----------------+
        | unit_driver x16         |   | msb_array: 16 x msb_cell  |
        | lsb_driver x4           |-->| coarse source + memory    |
        | retiming on CLK falling |   | path + switches P/N/CAL   |
        | power_ctl: clock, PD,   |-->| lsb_segment: 1,2,4,8 units|
        | logic header, reset     |   +------+-------------+-----+
        +-------------------------+          | IOUTP       | IOUTN
                                          load (2 x 1 kOhm to AVDD)

Each memory cell is a fixed coarse source of 28 uA in parallel with a cascoded, source-degenerated
nfet_01v8_lvt memory transistor that stores only the trim. During calibration the cell's CAL switch ties its
cascode node to the CAL bus, cal_ref pushes 32 uA into the bus, and the sample switch closes the memory
transistor's gate onto the bus, so the memory path settles to the remainder. A half-size dummy switch takes
back the channel charge when the sample switch opens.

Pins
----

=============  =========  ==============================================================================
Pin            Direction  Function
=============  =========  ==============================================================================
AVDD           supply     analog supply, 1.62 V to 1.98 V
DVDD           supply     drivers and retiming registers, and the logic through a header switch
VSS            ground     common ground
IREF           input      20 uA into the pin, at most 1.0 V once the bias is up, dumped to VSS in
                          power-down; during the start the pin rises to the source's limit, and the
                          wake-up is met only with a source that can drive it far above AVDD (the
                          testbenches use an ideal source); with a source that stops near 1.0 V the
                          bias lines come up only after READY
CLK            input      sample clock, 100 MHz
D[7:0]         input      code, registered on the rising edge of CLK
EN             input      power-down while low; resets the logic at once, released through two stages
RANGE[1:0]     input      full scale of 0.5, 0.67, 0.8 or 1.0 times 510 uA for 0 to 3
READY          output     high once the wake-up calibration has finished, from a flip-flop
IOUTP, IOUTN   output     differential output, each side with 1 kOhm to AVDD on chip
=============  =========  ==============================================================================

The output follows the falling edge of CLK after the registering edge, a latency of 1.5 cycles. A change of
RANGE returns the sequencer to BIAS and reruns the wake-up.

Operating conditions
--------------------

=======================  ===================  ======================================================
Condition                Range                Note
=======================  ===================  ======================================================
AVDD, DVDD               1.62 V to 1.98 V     the logic runs behind a pfet header from DVDD
junction temperature     -40 C to 85 C
CLK                      100 MHz              50 % duty cycle, edges of 100 ps in every testbench
IREF                     20 uA                from a source outside the macro, excluded from power;
                                              the wake-up is met only with a source that drives
                                              the pin far above AVDD during the start
tile input               0.5 pF per side      the load of every testbench
=======================  ===================  ======================================================

The sign-off corners are tt_27C_1v80, ss_n40C_1v62 (slow devices, high resistors and capacitors),
ff_85C_1v98 (fast devices, low resistors and capacitors) and ss_85C_1v62 (slow devices when hot at the low
supply, with high resistors and capacitors), which holds the calibration, settling and stability rows. Five
further crossings of these ranges were run once on the short testbenches, and every row is met there
(document on crossings of the specification's ranges).

Calibration sequence
--------------------

========  ==================================  =================================================================
State     Length                              Action
========  ==================================  =================================================================
OFF       while EN is low                     bias gates, IREF, hold nodes and driver inputs clamped; the
                                              logic's rail is off and its reset held
BIAS      47 clocks                           clamps released, hold nodes preset to VPRE, the reference
                                              mirror preset from a replica, BST high, bias lines and rails
                                              settle
WAKE      16 slots of 8 clocks (9, 9, 10      cells 0 to 15 calibrated in turn, SMP high from clock 1 to the
          at RANGE 2, 1, 0)                   slot's last clock but one; PRE stays high through the first
                                              clock, until the drivers have put cell 0 on the CAL bus
RUN       slots of 25 clocks                  READY high, the rotation continues, SMP high from clock 1 to 22
========  ==================================  =================================================================

EN passes through three clocks of synchronisation, so READY rises 178 clocks (1.78 us) after EN at RANGE 3
and 210 clocks (2.10 us) at RANGE 0, and one clock later where the logic's reset is released after the first
clock edge that follows EN (ss_85C_1v62). A cell holds its trim for 15 slots (3.75 us) between refreshes. Any low
level on EN resets the logic at once and clears READY, so the whole wake-up reruns; the whole converter woke
again only 3.06 us after such a 50 ns pulse with CLK stopped, above the 3 us of the specification, with
READY rising again 1.80 us after EN (`make review-r4`, ss_n40C_1v62, schematic with msb_array extracted, no
mismatch); this is an open item.

The output at full scale settles within half an LSB of its final level before READY rises at tt (0.99 and
1.05 us in the sign-off run, with the ideal IREF source of every testbench), because the cells leave BIAS at
their preset currents, which lie within a few LSB of the calibrated level. With a reference source that stops
at AVDD the output is still rising at 3 us at ss_n40C_1v62 and ff_85C_1v98 (a whole-converter run outside the
project's testbenches, none of which has such a source). During BIAS the output can rise above its final full
scale, to 1.07 times at tt and up to 1.19 times at ss_n40C_1v62 and 1.56 at RANGE 0, which is an open item, so
a tile must ignore the output until READY. The refreshes in RUN keep the cells at their WAKE level while the
code switches at full rate: over a RUN rotation on pseudo-random codes the largest change of a cell is
0.0105 LSB and the sum over 15 cells 0.046 LSB at most (`make review-c3c4`, three corners, two samples each,
msb_array extracted; see the document Calibration in RUN). That run was made with the 60-clock BIAS and
12-clock WAKE slots and has not been repeated with the present lengths.

Power modes
-----------

With EN low and CLK stopped, bias_gen clamps every gate line, the drivers' rails fall to VSS and the logic's
rail is switched off, and the macro draws the leakage given in the electrical table (pd_current). With EN
low and CLK running, the clock buffer in power_ctl still toggles; that current is not a row and was not
simulated. Active power at 100 MS/s is given for pseudo-random codes (power).

Full scale by RANGE
-------------------

The rows of the electrical table are taken at RANGE 3. The other ranges were run once at tt_27C_1v80 on the
whole converter without mismatch (`make ranges`, schematic with msb_array extracted).

.. include:: ranges.rst

Electrical characteristics
--------------------------

Minimum, typical (tt_27C_1v80, mean of its samples) and maximum over the three sign-off corners and their
mismatch samples, from the sign-off run. The source column gives where each figure comes from: model,
schematic, extracted (msb_array drawn and extracted, the rest schematic) or logic flow (the routed
sequencer).

.. include:: electrical.rst

The model's figures are the 99.7th percentile of 2000 converters drawn with the parameters that the model
testbench measures at the corner: the reference and its spread over eight cal_ref instances, the LSB units
of four lsb_segment instances, the injection and droop of eight cells calibrated and held one slot each as in
RUN, and the sampled noise. The noise is an estimate from a .noise run of one cell in sample mode, because
ngspice has no periodic noise analysis and its devices are silent in transient: the hold-node noise
integrated from 1 kHz to 100 GHz, times the memory path's transconductance.

Plots
-----

.. figure:: dac_tt.png

   Wake-up at code 255 from EN at 0.1 us, READY, the MSB-transition steps, 32 pseudo-random codes and the
   final clocks at code 255. Whole converter at tt_27C_1v80 without mismatch (`make sim`, schematic with
   msb_array extracted).

.. figure:: model_linearity_tt.png

   99.7th percentile of |INL| and |DNL| at every code over 2000 model converters at tt_27C_1v80, with the
   transistors' |INL| at the MSB transitions of one whole-converter run marked (`make datasheet-plots`).

.. figure:: settle_ss.png

   Full-scale steps at ss_n40C_1v62, the slowest corner, msb_array extracted (`make datasheet-plots`).

.. figure:: model_spectrum_tt.png

   Spectrum of one model converter on a 511-of-4096 coherent sine just below fs/8, through the rotation,
   the droop and the sampled noise, at tt_27C_1v80 (`make datasheet-plots`).

.. figure:: msb_array_layout.png

   msb_array as drawn by layout/msb_array.py: the 16 coarse sources in common centroid inside a ring of
   dummies, each memory transistor, hold capacitor and sample switch beside its cell, and the switches in a
   row towards the outputs.
