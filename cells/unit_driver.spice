.subckt unit_driver D C CLKB PD PDB VSWH VSWL GP GN GC DVDD VSS
* PD and PDB are not used. Every node that a floating D or C can reach drives only gates on VSWH, which
* bias_gen clamps to VSS in power-down, so nothing on DVDD conducts and the outputs sit at VSS.

* local clock
xck0 CK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xck1 CK CLKB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* masters, open while CLKB is low
* the inputs meet only transmission gates, so a floating input draws no current
* minimum gate
xdt0 D CK DT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdt1 D CLKB DT DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* on VSWH, drives the slave gate and its node
xdm0 DM DT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdm1 DM DT VSWH VSWH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum gate
xct0 C CK CT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct1 C CLKB CT DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* on VSWH, drives the slave gate and its node
xcm0 CM CT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcm1 CM CT VSWH VSWH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* slaves, open while CLKB is high
* DS and CS are dynamic for half a period and drive only pull-up gates, so the outputs stay static
* the nmos opens first and carries the falling edge that turns a pull-up on
xds0 DM CLKB DS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* passes VSWH, so a pfet_01v8 in the VSWH well
xds1 DM CK DS VSWH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* turns the gn pull-up on
xdx0 DX DS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdx1 DX DS VSWH VSWH sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as the data slave
xcs0 CM CLKB CS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcs1 CM CK CS VSWH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* turns the shared gp and gn pull-up on
xcx0 CX CS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcx1 CX CS VSWH VSWH sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-ups, gp = d and not c, gn = not d and not c, gc = c
* a rising output must overpower its own pull-down, still held on by the output it replaces
* shared by gp and gn, twice the width of the steering pair below it
xu0 UA CX VSWH VSWH sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* steering pair
xu1 GP DS UA VSWH sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xu2 GN DX UA VSWH sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* single device, so narrower for the same rise
xu3 GC CS VSWH VSWH sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-downs, each gated by an output that takes over
* an output falls only once its successor is well up, so the switches make before they break
* minimum width, so a rising output still wins with VSWH 0.3 V low at ss, where the old output
* still falls within 0.65 ns of the new one rising
xd0 GP GN VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1 GP GC VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 GN GP VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3 GN GC VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4 GC GP VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5 GC GN VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends unit_driver
