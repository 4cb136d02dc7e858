.subckt lsb_segment GP0 GP1 GP2 GP3 GN0 GN1 GN2 GN3 VBN VBC OUTP OUTN VSS

* bit 0, 1 unit
xs0_0 C0_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc0_0 X0 VBC C0_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode

* bit 1, 2 units
xs1_0 C1_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc1_0 X1 VBC C1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs1_1 C1_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc1_1 X1 VBC C1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode

* bit 2, 4 units
xs2_0 C2_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc2_0 X2 VBC C2_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs2_1 C2_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc2_1 X2 VBC C2_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs2_2 C2_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc2_2 X2 VBC C2_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs2_3 C2_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc2_3 X2 VBC C2_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode

* bit 3, 8 units
xs3_0 C3_0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_0 X3 VBC C3_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs3_1 C3_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_1 X3 VBC C3_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs3_2 C3_2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_2 X3 VBC C3_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs3_3 C3_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_3 X3 VBC C3_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs3_4 C3_4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_4 X3 VBC C3_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs3_5 C3_5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_5 X3 VBC C3_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs3_6 C3_6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_6 X3 VBC C3_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
xs3_7 C3_7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb unit
xc3_7 X3 VBC C3_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode

* switch pairs
xp0 OUTP GP0 X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.504 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ msb density at 2 ua, minimum width
xn0 OUTN GN0 X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.504 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ msb density at 2 ua, minimum width
xp1 OUTP GP1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.252 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ msb density at 4 ua, minimum width
xn1 OUTN GN1 X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.252 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ msb density at 4 ua, minimum width
xp2 OUTP GP2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the msb switch, 8 ua
xn2 OUTN GN2 X2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the msb switch, 8 ua
xp3 OUTP GP3 X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the msb switch, 16 ua
xn3 OUTN GN3 X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the msb switch, 16 ua
.ends lsb_segment
