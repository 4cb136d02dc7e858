Bias line wake-up
=================

VBN drives the gates of every unit source, about 4300 um2 of gate in the MSB array and LSB segment, which is
30 to 40 pF. Fed by the 20 uA reference alone, the line took over 1 us to charge from its power-down clamp, and
the plain cascoded diode then settles with a time constant of C/gm near 250 ns.

The diode now drives the line through a 100 kOhm res_high_po, and an nfet_01v8_lvt follower from AVDD, gated by
the IREF node, charges the line while the node is above it. Because the segment cascodes cannot conduct before
VBC is up, an uncascoded diode at the segment density closes the loop during that time and is released by a
pfet_01v8_lvt whose gate is VBC. VBC has the same follower arrangement. Without that uncascoded diode, VBN
overshot to 1.14 V at tt and took microseconds to come back through the resistor.

The result still depends on the follower strength and is not closed. In the bias testbench (array gate load on
VBN and VBC, 40-clock preset), the bus current 600 ns after power-down release is within 0.04 % of final at tt
but 4.8 % high at ss, -40 C and 9.6 % low at ff, 85 C. It is within 1.1 % at 1 us at every corner. A buffered
VBN line, with the diode inside the buffer loop, is the likely fix.
