First cell after BIAS
=====================

With the regulated VSWH and VSWL rails and the extracted msb_array, the clean-clone sign-off run failed the
cal_error row at ss_n40C_1v62. Five of its eight samples read 0.23 to 0.38 LSB against the limit of 0.25, while
tt and ff stayed at 0.042 to 0.148 LSB. In the worst sample only cell 0 was off: it delivered 32.49 uA against
a bus reference of 31.95 uA measured during its own slot, and 31.82 uA in every later slot, while the other 15
cells matched their references within 0.02 LSB.

Cell 0 is calibrated in the first WAKE slot, straight after BIAS. The larger rail decoupling brings VSWH and
VSWL up later than before (design note on the low-swing rail loops), and the X nodes of the array, which follow
VSWH, kick VBC through the cascodes while they rise. At ss, -40 C the reference and VBC were still recovering
from that kick when cell 0 was sampled, so cell 0 stored a reference about 0.13 uA higher than the settled one.

BIAS now lasts 60 clocks instead of 40, which the plan allows where the reference needs it. The first WAKE
slot starts 630 ns after EN instead of 430 ns, READY rises 255 clocks after EN at RANGE 3 and 287 at RANGE 0,
and the cal testbench follows the logic. In the cal testbench at ss_n40C_1v62 (`signoff sim`, extracted
msb_array, samples 1 and 2) the error fell from 0.326 and 0.158 LSB to 0.045 and 0.042 LSB. The settle
testbench moved its steps by the same 200 ns, so they still fall between two WAKE slot boundaries.
