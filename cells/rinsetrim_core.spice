.subckt rinsetrim_core AVDD DVDD VSS IREF CLK EN RSEL0 RSEL1 BST IOUTP IOUTN DAT0 DAT1 DAT2 DAT3
+ DAT4 DAT5 DAT6 DAT7 DAT8 DAT9 DAT10 DAT11 DAT12 DAT13 DAT14 DAT15 CAL0 CAL1 CAL2 CAL3 CAL4 CAL5 CAL6
+ CAL7 CAL8 CAL9 CAL10 CAL11 CAL12 CAL13 CAL14 CAL15 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 SMP8
+ SMP9 SMP10 SMP11 SMP12 SMP13 SMP14 SMP15 LSB0 LSB1 LSB2 LSB3 PRE VDDL RESETN

* clock, power-down and the logic rail
xpower CLK EN CLKB PD PDB VDDL RESETN DVDD VSS power_ctl

* bias and reference
xbias IREF PD PDB BST RSEL0 RSEL1 VBN VBC VPRE VSWH VSWL AVDD DVDD VSS bias_gen
xref VBN VBC PD PDB PRE CAL AVDD VSS cal_ref

* calibrated msb array
xarray GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GN0 GN1 GN2 GN3 GN4 GN5
+ GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GC0 GC1 GC2 GC3 GC4 GC5 GC6 GC7 GC8 GC9 GC10 GC11
+ GC12 GC13 GC14 GC15 SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 SMP8 SMP9 SMP10 SMP11 SMP12 SMP13
+ SMP14 SMP15 PRE PD VBN VBC VPRE IOUTP IOUTN CAL DVDD VSS msb_array

* binary lsb segment
xlsb LGP0 LGP1 LGP2 LGP3 LGN0 LGN1 LGN2 LGN3 VBN VBC IOUTP IOUTN VSS lsb_segment

* retiming drivers, one per msb cell
xdrv0 DAT0 CAL0 CLKB PD PDB VSWH VSWL GP0 GN0 GC0 DVDD VSS unit_driver
xdrv1 DAT1 CAL1 CLKB PD PDB VSWH VSWL GP1 GN1 GC1 DVDD VSS unit_driver
xdrv2 DAT2 CAL2 CLKB PD PDB VSWH VSWL GP2 GN2 GC2 DVDD VSS unit_driver
xdrv3 DAT3 CAL3 CLKB PD PDB VSWH VSWL GP3 GN3 GC3 DVDD VSS unit_driver
xdrv4 DAT4 CAL4 CLKB PD PDB VSWH VSWL GP4 GN4 GC4 DVDD VSS unit_driver
xdrv5 DAT5 CAL5 CLKB PD PDB VSWH VSWL GP5 GN5 GC5 DVDD VSS unit_driver
xdrv6 DAT6 CAL6 CLKB PD PDB VSWH VSWL GP6 GN6 GC6 DVDD VSS unit_driver
xdrv7 DAT7 CAL7 CLKB PD PDB VSWH VSWL GP7 GN7 GC7 DVDD VSS unit_driver
xdrv8 DAT8 CAL8 CLKB PD PDB VSWH VSWL GP8 GN8 GC8 DVDD VSS unit_driver
xdrv9 DAT9 CAL9 CLKB PD PDB VSWH VSWL GP9 GN9 GC9 DVDD VSS unit_driver
xdrv10 DAT10 CAL10 CLKB PD PDB VSWH VSWL GP10 GN10 GC10 DVDD VSS unit_driver
xdrv11 DAT11 CAL11 CLKB PD PDB VSWH VSWL GP11 GN11 GC11 DVDD VSS unit_driver
xdrv12 DAT12 CAL12 CLKB PD PDB VSWH VSWL GP12 GN12 GC12 DVDD VSS unit_driver
xdrv13 DAT13 CAL13 CLKB PD PDB VSWH VSWL GP13 GN13 GC13 DVDD VSS unit_driver
xdrv14 DAT14 CAL14 CLKB PD PDB VSWH VSWL GP14 GN14 GC14 DVDD VSS unit_driver
xdrv15 DAT15 CAL15 CLKB PD PDB VSWH VSWL GP15 GN15 GC15 DVDD VSS unit_driver

* lsb drivers
xldrv0 LSB0 CLKB VSWH VSWL LGP0 LGN0 DVDD VSS lsb_driver
xldrv1 LSB1 CLKB VSWH VSWL LGP1 LGN1 DVDD VSS lsb_driver
xldrv2 LSB2 CLKB VSWH VSWL LGP2 LGN2 DVDD VSS lsb_driver
xldrv3 LSB3 CLKB VSWH VSWL LGP3 LGN3 DVDD VSS lsb_driver

* output loads
xload IOUTP IOUTN AVDD VSS load

* wire estimates
* outputs run the length of the array, about 400 um of met3 each
cwp IOUTP VSS 60f
cwn IOUTN VSS 60f
* clock spine to 20 drivers, about 600 um of met2
cwclk CLKB VSS 90f
* power-down net to every clamp
cwpd PD VSS 100f
cwpdb PDB VSS 100f
* low-swing rails along the driver row
cwswh VSWH VSS 80f
cwswl VSWL VSS 80f
* bias lines along the array
cwvbn VBN VSS 80f
cwvbc VBC VSS 80f
.ends rinsetrim_core
