.subckt msb_cell GP GN GC SMP PRE PD VBN VBC VPRE OUTP OUTN CAL DVDD VSS

* coarse source
* the coarse source is trimmed by calibration, so m copies and one shared cascode are fine here
* 14 lsb units, 28 uA
xc0 nc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half unit, two lsb units in series, 1 uA
xc1 nh VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 nc VBN nh VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit cascode density
xcc X VBC nc VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* memory path
* wide lvt keeps the hold node low at ss and cold, its gate is most of the hold capacitance
xm md HOLD ms VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 13 kohm, memory gm 24 to 40 us over the trim range
xrs ms VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12
* lower density than the unit cascode, leaves the memory drain room
xmc X VBC md VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 20 fF beside the gate, kept small for the loop time constant
xch HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sample switch and dummy
* ron times hold capacitance about 0.24 ns at ss and cold, top of trim
xs CAL SMP HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 0.42 of the switch rather than half: the bus side is the larger capacitance and
* takes more than half of the channel charge
xd HOLD SMPB HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter
xip SMPB SMP DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin SMPB SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preset and power-down clamp
* lvt so it still conducts at ss with VPRE near 0.65 V
xp VPRE PRE HOLD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long channel for low leakage in hold
xpd HOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds SMP low while the logic rail is off, so the local inverter draws no current
xpds SMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current switches
* 32 uA each
xsp OUTP GP X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn OUTN GN X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsc CAL GC X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends msb_cell
