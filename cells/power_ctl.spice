.subckt power_ctl CLK EN CLKB PD PDB VDDL RESETN DVDD VSS

* enable buffer
* small pin load
xe0 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1 ENB EN DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the clock gate, the header gate and the PD stage
xe2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe3 ENI ENB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* clamp lines
* about 0.5 pF each of clamp gates and wire, edges near 1 ns
xp0 PDB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 PDB ENB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 PD ENI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 PD ENI DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock gate and buffer, CLKB parks high in power-down
* stacked pair
xk0 CKN CLK CKX VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xk1 CKX ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the pmos on CLK carries the edge that retimes the drivers
xk2 CKN CLK DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 CKN ENI DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* taper of about 3
xk4 CKM CKN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xk5 CKM CKN DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 driver inputs of about 7 fF and 0.1 pF of wire, rise stronger than fall since CLKB rising retimes
xk6 CLKB CKM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk7 CLKB CKM DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* logic rail header
* the weak pull-down on the header gate turns the rail on over a few ns, to limit the inrush
xh0 HG ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* quick turn-off
xh1 HG ENI DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 mV at 1 mA at ss and -40 C, hvt for leakage
xh2 VDDL HG DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=200 l=0.15 nf=20 ad=58 as=58 pd=400.58 ps=400.58
* drains the rail in power-down, so the logic outputs and the rail sensor start from zero
xh3 VDDL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset held until the rail is up
* ratioed rail sensor that trips near the top of the rail
xr0 SB VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1 SB VDDL DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor of the sensor and not EN, drives one logic input
xr2 RNP ENB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 RESETN SB RNP DVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 RESETN SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr5 RESETN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends power_ctl
