.subckt unit_driver D C CLKB PD PDB VSWH VSWL GP GN GC DVDD VSS

* local clock
xck0 CK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ eight gates
xck1 CK CLKB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eight gates

* data master, open while CLKB is low
xdm0 D CK DM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdm1 D CLKB DM DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdm2 DMB DM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave
xdm3 DMB DM DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the slave
xdm4 DMP DMB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xdm5 DM CK DMP DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xdm7 DM CLKB DMN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xdm8 DMN DMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xdm6 DM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clear, overrides the keeper

* data slave, open while CLKB is high
xds0 DMB CLKB DS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast output
xds1 DMB CK DS DVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast output
xds2 QD DS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gn stage
xds3 QD DS DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the gn stage
xds4 DSP QD DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xds5 DS CLKB DSP DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xds6 DS CK DSN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xds7 DSN QD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* calibration master, open while CLKB is low
xcm0 C CK CM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcm1 C CLKB CM DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcm2 CMB CM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave
xcm3 CMB CM DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the slave
xcm4 CMP CMB DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xcm5 CM CK CMP DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xcm7 CM CLKB CMN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xcm8 CMN CMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xcm6 CM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down clear, overrides the keeper

* calibration slave, open while CLKB is high
xcs0 CMB CLKB CS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast output
xcs1 CMB CK CS DVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast output
xcs2 QC CS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gp and gn stage
xcs3 QC CS DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the gp and gn stage
xcs4 CSP QC DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xcs5 CS CLKB CSP DVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xcs6 CS CK CSN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xcs7 CSN QC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* low-swing stages, gp = d and not c, gn = not d and not c, gc = c
* an output falls only once the output taking over is high, so the switches make before they break
xgp0 GPH QC VSWH VSWH sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the switch gate
xgp1 GP DS GPH VSWH sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the switch gate
xgp2 GP DS GPL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-down
xgp3 GPL GN VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ interlock, low threshold for the low-swing gate
xgp4 GP QC GCL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-down
xgn0 GNH QC VSWH VSWH sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the switch gate
xgn1 GN QD GNH VSWH sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise into the switch gate
xgn2 GN QD GNL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-down
xgn3 GNL GP VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ interlock, low threshold for the low-swing gate
xgn4 GN QC GCL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-down
xgc0 GCL GC VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ interlock shared by gp and gn
xgc1 GC CS VSWH VSWH sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fast rise into the switch gate
xgc2 GC CS GXL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pull-down
xgc3 GXL GP VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ interlock
xgc4 GXL GN VSWL VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ interlock
.ends unit_driver
