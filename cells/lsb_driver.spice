.subckt lsb_driver D CLKB VSWH VSWL GP GN DVDD VSS
* the unit driver without its CAL path, since an lsb unit never joins the CAL bus.
* A floating D reaches only gates on VSWH, which bias_gen clamps to VSS in power-down.

* local clock
xck0 CK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xck1 CK CLKB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* master, open while CLKB is low
* minimum gate
xdt0 D CK DT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdt1 D CLKB DT DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* on VSWH, drives the slave gate and its node
xdm0 DM DT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdm1 DM DT VSWH VSWH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* slave, open while CLKB is high
* same devices as the unit driver, so an lsb edge leaves with the msb edges
xds0 DM CLKB DS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xds1 DM CK DS VSWH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdx0 DX DS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdx1 DX DS VSWH VSWH sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-ups, gp = d and gn = not d
* one device as strong as the unit driver's stacked pair (8 and 5 um), so the ratio to the pull-down holds
xu1 GP DS VSWH VSWH sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2 GN DX VSWH VSWH sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pull-downs, each gated by the output that takes over, so the switches make before they break
* as in the unit driver
xd0 GP GN VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 GN GP VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lsb_driver
