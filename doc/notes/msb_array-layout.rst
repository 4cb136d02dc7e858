Drawn MSB array
===============

The MSB array is drawn by one script, which places the kit's devices and draws straight wires on a fixed
grid. It is 315.25 um wide and 105.45 um tall (33,243 um2). The coarse sources of the 16 cells sit in a
common-centroid array at the bottom, a routing channel above it collects each cell's coarse drains, and the 16
cells stand above the channel in columns of 18 um, one column per cell, with cell 0 on the left.

.. image:: ../msb_array_layout.png

Floorplan
---------

From the bottom edge upwards a cell column holds:

- the half unit (two 2/8 fingers in series on one diffusion, gates on VBN), with the 3 x 3 um MIM hold
  capacitor above it on metal 3 and 4, its bottom plate taken to the VSS rail beside it
- the degeneration resistor (res_high_po, 0.35 x 12 um) across the column
- the memory transistor, four fingers of 5/1 um under one threshold implant
- a row with the sample switch, its dummy, the preset switch, the two clamps and the SMP inverter, over a
  substrate tie
- the cascode row, seventeen 2/0.5 fingers on one diffusion with their gates on VBC (two fingers for the
  memory cascode, fifteen for the unit cascode), sharing node X
- the switch row (OUTP and OUTN switches on one diffusion, the CAL switch on another)
- the buses on metal 3, from the bottom: CAL, a VSS shield, OUTN, OUTP

The switch gates GP, GN and GC leave the top edge on metal 2. Each SMP line enters at the bottom edge on metal
4, crosses the coarse array and lands on its cell's sample switch, so no SMP line runs beside the CAL bus or
the outputs. The CAL bus reaches each sample switch by a short metal 3 branch that comes down from the bus.
PD, PRE, VPRE and DVDD run across all columns on metal 2, VBN and VBC on first metal and local interconnect.

========================  ==========================================
Port                      Where it is labelled
========================  ==========================================
GP0-15, GN0-15, GC0-15    metal 2, at the top edge above each switch
SMP0-15                   metal 4, at the bottom edge of each column
OUTP, OUTN, CAL           metal 3, left end of the bus
PRE, PD, VPRE, DVDD       metal 2, left end of the line
VBN, VBC                  first metal, left edge
VSS                       metal 2, the bar at the right edge
========================  ==========================================

Common-centroid coarse sources
------------------------------

Each cell's 14 units are split into four segments of four fingers: A and B hold four units, C and D three units
and a dummy finger. The 64 segments form a grid of 8 columns by 8 rows. Cell (i, j), with i and j from 0 to 3,
takes A at column i, row j, C at column 7 - i, row j, D at column i, row 7 - j and B at column 7 - i,
row 7 - j. A with B and C with D are point-symmetric about the centre of the grid, so every cell's segments
have their centroid at the centre. A linear gradient of threshold voltage or oxide thickness across the array
then moves every cell's coarse current by the same amount, and the memory path's trim range (1.4 to 4.6 uA) is
left for random mismatch and the bias error. A row of dummy segments above and below the grid and a dummy
finger at each end of every row give the outer segments the same surroundings as the inner ones. Every dummy
has its gate, source and drain on VSS, so LVS drops it.

The half unit is not in the grid. It carries 1 uA of the 29 uA, and in the grid its middle node would need a
second track per cell across the channel. Its offset from the centroid moves the coarse current by far less
than the trim range, and calibration removes it.

The columns above the array are assigned so that cell (i, j) sits above one of the two segment columns that
hold its segments. Each segment's drains rise on metal 3 to the cell's own track in the channel, and one
metal 3 line per cell continues to the half unit and the cascode row.

Devices as drawn
----------------

LVS merges parallel fingers, so the drawing may split a device that the schematic writes as one. The memory
transistor (20/1) is four fingers of 5/1, the memory cascode (4/0.5) two fingers of 2/0.5, and the unit
cascode and the coarse units are drawn finger by finger at the schematic's 2 um. The extracted netlist
simulates each finger at its drawn width, so the memory transistor takes the kit's model for a 5 um device.
Its current is set by calibration, so this moves only the hold-node voltage.

The array's netlist no longer carries estimated wire capacitors, which LVS refuses as ideal elements, and
every row of the whole converter that holds the array simulates its extraction instead. For those rows
layout/merge_fingers.py writes the extraction again with the parallel fingers of each device merged into one
instance with m and the 116 dummies left out, which brings the 868 transistors back to the schematic's 256
and keeps all 2062 wiring capacitors. A merged instance takes one mismatch draw, as the schematic's m copies
of the coarse source do.

Extracted wiring capacitance
----------------------------

Total wiring capacitance of each net from Magic's extraction (capacitance only), against the estimate of
100 fF that the schematic carried. Run: ``signoff run signoff/msb_array.toml``, extracted layout.

======  =========  ===============================================
Net     Extracted  Largest parts
======  =========  ===============================================
CAL     102.8 fF   59.5 fF to VSS (shield), 4.0 fF to VBC
OUTP    66.7 fF    27.5 fF to VSS, 24.7 fF to OUTN
OUTN    78.6 fF    39.8 fF to VSS (shield), 24.7 fF to OUTP
VBN     843.8 fF   686.9 fF to VSS
VBC     112.1 fF   48.9 fF to VSS
======  =========  ===============================================

VBN is eight times the estimate. Most of it is the poly heads of the 256 gate fingers of 8 um and the first
metal rails that join them. The gates themselves load VBN with about 23 pF (two thirds of W L Cox over
4096 um2), so the wiring adds about 4% to the load that the VBN line settles. Each hold node carries 10.6 fF of wiring.

Trim needed by each cell
------------------------

The testbench for the row trim_share runs the extracted array with ideal bias lines: VBN and VBC from one
cascoded LSB unit at 2 uA with its drain at 0.3 V, VSWH from a replica switch at 32 uA over a 0.57 V source,
VSWL at 0.37 V and the CAL reference as an ideal 32 uA source. For each cell it finds the calibrated operating
point, then clamps the memory gate with PD and holds the bus at the calibrated level, so that the bus source
carries the current that the memory path must add. The figure is the largest distance of that current from
3 uA, as a share of the 1.6 uA half range. The limit is 50%, which leaves half of the range for mismatch.

============  ==============  ==========================
Corner        trim_share (%)  CAL bus in calibration (V)
============  ==============  ==========================
tt_27C_1v80   1.2             0.499
ss_n40C_1v62  2.2             0.577
ff_85C_1v98   25.3            0.418
============  ==============  ==========================

The cells are alike within the precision printed, as the row has no mismatch. At ff the bus, and with it node X,
is low in calibration, the coarse cascodes run near triode and the coarse current falls (see Calibration
headroom and the droop reading). With the kit's mismatch models at tt, in the run
``signoff sim signoff/msb_array.toml trim --corner tt_27C_1v80 --samples 4`` on the extracted layout, the largest
share over the 16 cells was 7.5% to 24.7% in the four samples. Part of that spread is the mismatch of the
testbench's own reference unit, which moves every cell alike.

Planted fault
-------------

The fault swapped_outputs takes the drains of the OUTP and OUTN switches to each other's bus, a slip in the
via stacks of the switch row. LVS refuses it: the GP switches appear on OUTN and the GN switches on OUTP.

Problems met while drawing
--------------------------

==========================  ========================================  ========================================
Symptom                     Cause                                     Fix
==========================  ========================================  ========================================
LVS refused the netlist     the five estimated wire capacitors are    the estimates were taken out of the
                            ideal elements                            array's netlist
ct.4 (mcon over li)         contacts spanned the 5 um diffusion of    mcons kept within the local
                            the memory transistor, local              interconnect
                            interconnect only its licons
m1.2 at the md riser        memory drain riser 0.08 um from the       riser drawn from the drain strip, the
                            drain strip, two shapes of one net        cascode row moved to line up with it
m1.2 at the X strap         cascode and switch source vias of one     switch rows moved so that their X
                            net 0.1 um apart                          drains line up with the cascode's
met1.5 (Magic)              contacts ran to the ends of the metal     contacts kept 0.06 um inside the metal
                            on source and drain strips and on the
                            1 um clamp gate
licon.7 (Magic)             contacts 0.06 um from the tie ends        0.12 um at the ends
LU.2 (Magic)                the cell rows were over 15 um from the    tie strips under the cell rows and
                            array's substrate ties                    under the small devices
licon.9, psdm.5a (Magic)    pfet poly contact 0.19 um from p          pfet heads moved out by 0.05 um
                            diffusion, 0.235 um needed
CAL to OUTN 24 fF           adjacent buses on metal 3                 VSS shield between them, now 1.5 fF
SMP(k) to hold k+1 0.3 fF   SMP metal 4 beside the next cell's hold   SMP moved to the middle of the column,
                            plate and its riser                       now 0.2 fF
trim_share 37% at tt        testbench VBN from a plain diode, whose   cascoded reference unit with its drain
                            drain sits far above the units'           at 0.3 V
==========================  ========================================  ========================================

A step on SMP(k) couples 0.2 fF into hold node k + 1, whose total capacitance (MIM, memory gate and wiring) is
estimated at 150 fF. That node moves by about 2.4 mV and its cell by about 0.04 LSB for as long as SMP(k) is
high. The step
reverses when SMP(k) falls, so the held trim is kept.
