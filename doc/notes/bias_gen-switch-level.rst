Switch-on level
===============

VSWH is the replica switch's gate voltage with its source held at an X reference. That reference was a fixed
8 uA from the IREF mirror into a res_high_po resistor, so it followed the resistor corner and temperature. At
ff, 85 C, where the resistors are low, X in an MSB cell sat at 0.42 V in operation and 0.34 V in calibration
(0.48 V and 0.41 V at tt), the coarse cascode left saturation during calibration, and the calibrated cell came
out 0.19 LSB high at ff in the cell testbench.

The reference is now 4 uA into a divider from AVDD (res_high_po, l = 360 um over l = 70.5 um, opened by an nfet
in power-down). The IR term falls at ff and the AVDD term (about a sixth of the supply) rises there, so the
reference holds 0.570 V within 0.5 mV at all three corners. X in the cell is 0.55 V in operation at every
corner. VSWH is 1.44 V (tt), 1.52 V (ss, -40 C, 1.62 V) and 1.36 V (ff, 85 C). At ss the pass device keeps
98 mV across it with its gate at 0.44 V, and a 50 uA step of load moves VSWH by 8 mV, as at the other corners.

============  ============  ==============  ======  =======
Corner        X, operation  X, calibration  VSWH    err_lsb
============  ============  ==============  ======  =======
tt_27C_1v80   0.551 V       0.439 V         1.436   -0.017
ss_n40C_1v62  0.558 V       0.493 V         1.522   -0.024
ff_85C_1v98   0.543 V       0.388 V         1.361   0.022
============  ============  ==============  ======  =======

Note that X in calibration is bounded by the CAL bus, which sits at the hold-node voltage (0.44 V at ff), so a
higher VSWH only reduces the drop across the CAL switch.
