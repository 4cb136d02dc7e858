.subckt lsb_segment GP0 GP1 GP2 GP3 GN0 GN1 GN2 GN3 VBN VBC OUTP OUTN VSS

* lsb units of 2 uA under unit cascodes, each unit its own pair so it takes its own mismatch draw

* bit 0, 1 unit
xs0_0 C0_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0_0 X0 VBC C0_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1, 2 units
xs1_0 C1_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1_0 X1 VBC C1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_1 C1_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1_1 X1 VBC C1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 4 units
xs2_0 C2_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_0 X2 VBC C2_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_1 C2_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_1 X2 VBC C2_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_2 C2_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_2 X2 VBC C2_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_3 C2_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2_3 X2 VBC C2_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 8 units
xs3_0 C3_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_0 X3 VBC C3_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_1 C3_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_1 X3 VBC C3_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_2 C3_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_2 X3 VBC C3_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_3 C3_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_3 X3 VBC C3_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_4 C3_4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_4 X3 VBC C3_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_5 C3_5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_5 X3 VBC C3_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_6 C3_6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_6 X3 VBC C3_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_7 C3_7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3_7 X3 VBC C3_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch pairs at the msb switch density
* 16 uA, half the msb switch
xp3 OUTP GP3 X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 OUTN GN3 X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 uA, a quarter of the msb switch
xp2 OUTP GP2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 OUTN GN2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4 uA, minimum width, length stretched to the msb density
xp1 OUTP GP1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.252 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 OUTN GN1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.252 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 uA, minimum width, length stretched to the msb density
xp0 OUTP GP0 X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.504 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 OUTN GN0 X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.504 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lsb_segment
