Memory preset replica
=====================

VPRE was 40 mV above the hold-node voltage that a calibrated MSB cell reaches at mid-trim (0.539 V against
0.499 V at tt). The replica's degeneration resistor was still the older l = 14 um, and its 3 uA came from a
pfet mirror of the vbp line, whose wide nfet sink runs about 15 % above the LSB-unit density, so the replica
carried 3.5 uA. The follower that copies the replica gate onto VPRE also sat 18 mV above it, because it works
at a higher drain voltage than the level-shift diode.

The replica now uses the cell's memory path exactly (nfet_01v8_lvt W = 20 um, L = 1 um over res_high_po
w = 0.35 um, l = 12 um, cascode nfet_01v8 W = 4 um, L = 0.5 um at VBC), its current source is narrowed to give
about 3.1 uA, and the follower is narrowed from 2 um to 1.85 um. The hold-node targets come from a calibrated
cell at mid-trim driven by the same bias lines.

============  ===========  ========  =========
Corner        Hold target  VPRE      Error
============  ===========  ========  =========
tt_27C_1v80   0.499 V      0.503 V   +4.7 mV
ss_n40C_1v62  0.572 V      0.581 V   +8.3 mV
ff_85C_1v98   0.443 V      0.435 V   -7.8 mV
============  ===========  ========  =========

The residue follows the cell's own mid-trim current, which is 3.06 uA at ss and 3.32 uA at ff because the
coarse source tracks the reference differently at each corner.
