msb array calibrated in wake-length slots, then each cell measured alone

.include $ROOT/build/sequence/timing.spice

* EN rises at 5 ns and clock n after it at n tck
.param range=3
.param tck=10n tr=100p
.param slot_clocks={range == 0 ? wake_clocks0 : range == 1 ? wake_clocks1 : range == 2 ? wake_clocks2 : wake_clocks3}
.param twake={first_slot_clock*tck} tslot={slot_clocks*tck} tsmp={(slot_clocks - 2)*tck}
.param tbias={floor((first_slot_clock - 2)/3)*tck}
.param tmeas={twake+16*tslot} tstep=20n
.csparam twake={twake}
.csparam tslot={tslot}
.csparam tsmp={tsmp}
.csparam tmeas={tmeas}
.csparam tstep={tstep}
.csparam tck={tck}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefsup refsup 0 {vdd}
iref refsup iref 20u
* RSEL leaves reset at RANGE 0 and takes the range four clocks after EN at the latest
vrange0 range0p 0 {dvdd*(range - 2*floor(range/2))}
vrange1 range1p 0 {dvdd*floor(range/2)}
vrz0 range0 range0p pwl(0 {-dvdd*(range - 2*floor(range/2))} {5n+4*tck} {-dvdd*(range - 2*floor(range/2))} {5n+4*tck+tr} 0)
vrz1 range1 range1p pwl(0 {-dvdd*floor(range/2)} {5n+4*tck} {-dvdd*floor(range/2)} {5n+4*tck+tr} 0)

* system pins
ven eni 0 pwl(0 0 5n 0 {5n+tr} {dvdd})
ren eni en 1k
* CLK idles low and runs one cycle wherever a driver must retime DAT or CAL
* the driver registers have no reset, so a cycle after EN and three more in BIAS load them with DAT and CAL low
vclk clki 0 pwl(0 0
+ {tck+0*tbias} 0 {tck+0*tbias+tr} {dvdd} {tck+0*tbias+tck/2} {dvdd} {tck+0*tbias+tck/2+tr} 0
+ {tck+1*tbias} 0 {tck+1*tbias+tr} {dvdd} {tck+1*tbias+tck/2} {dvdd} {tck+1*tbias+tck/2+tr} 0
+ {tck+2*tbias} 0 {tck+2*tbias+tr} {dvdd} {tck+2*tbias+tck/2} {dvdd} {tck+2*tbias+tck/2+tr} 0
+ {tck+3*tbias} 0 {tck+3*tbias+tr} {dvdd} {tck+3*tbias+tck/2} {dvdd} {tck+3*tbias+tck/2+tr} 0
+ {twake+0*tslot} 0 {twake+0*tslot+tr} {dvdd} {twake+0*tslot+tck/2} {dvdd} {twake+0*tslot+tck/2+tr} 0
+ {twake+1*tslot} 0 {twake+1*tslot+tr} {dvdd} {twake+1*tslot+tck/2} {dvdd} {twake+1*tslot+tck/2+tr} 0
+ {twake+2*tslot} 0 {twake+2*tslot+tr} {dvdd} {twake+2*tslot+tck/2} {dvdd} {twake+2*tslot+tck/2+tr} 0
+ {twake+3*tslot} 0 {twake+3*tslot+tr} {dvdd} {twake+3*tslot+tck/2} {dvdd} {twake+3*tslot+tck/2+tr} 0
+ {twake+4*tslot} 0 {twake+4*tslot+tr} {dvdd} {twake+4*tslot+tck/2} {dvdd} {twake+4*tslot+tck/2+tr} 0
+ {twake+5*tslot} 0 {twake+5*tslot+tr} {dvdd} {twake+5*tslot+tck/2} {dvdd} {twake+5*tslot+tck/2+tr} 0
+ {twake+6*tslot} 0 {twake+6*tslot+tr} {dvdd} {twake+6*tslot+tck/2} {dvdd} {twake+6*tslot+tck/2+tr} 0
+ {twake+7*tslot} 0 {twake+7*tslot+tr} {dvdd} {twake+7*tslot+tck/2} {dvdd} {twake+7*tslot+tck/2+tr} 0
+ {twake+8*tslot} 0 {twake+8*tslot+tr} {dvdd} {twake+8*tslot+tck/2} {dvdd} {twake+8*tslot+tck/2+tr} 0
+ {twake+9*tslot} 0 {twake+9*tslot+tr} {dvdd} {twake+9*tslot+tck/2} {dvdd} {twake+9*tslot+tck/2+tr} 0
+ {twake+10*tslot} 0 {twake+10*tslot+tr} {dvdd} {twake+10*tslot+tck/2} {dvdd} {twake+10*tslot+tck/2+tr} 0
+ {twake+11*tslot} 0 {twake+11*tslot+tr} {dvdd} {twake+11*tslot+tck/2} {dvdd} {twake+11*tslot+tck/2+tr} 0
+ {twake+12*tslot} 0 {twake+12*tslot+tr} {dvdd} {twake+12*tslot+tck/2} {dvdd} {twake+12*tslot+tck/2+tr} 0
+ {twake+13*tslot} 0 {twake+13*tslot+tr} {dvdd} {twake+13*tslot+tck/2} {dvdd} {twake+13*tslot+tck/2+tr} 0
+ {twake+14*tslot} 0 {twake+14*tslot+tr} {dvdd} {twake+14*tslot+tck/2} {dvdd} {twake+14*tslot+tck/2+tr} 0
+ {twake+15*tslot} 0 {twake+15*tslot+tr} {dvdd} {twake+15*tslot+tck/2} {dvdd} {twake+15*tslot+tck/2+tr} 0
+ {twake+16*tslot} 0 {twake+16*tslot+tr} {dvdd} {twake+16*tslot+tck/2} {dvdd} {twake+16*tslot+tck/2+tr} 0
+ {tmeas+1*tstep} 0 {tmeas+1*tstep+tr} {dvdd} {tmeas+1*tstep+tck/2} {dvdd} {tmeas+1*tstep+tck/2+tr} 0
+ {tmeas+2*tstep} 0 {tmeas+2*tstep+tr} {dvdd} {tmeas+2*tstep+tck/2} {dvdd} {tmeas+2*tstep+tck/2+tr} 0
+ {tmeas+3*tstep} 0 {tmeas+3*tstep+tr} {dvdd} {tmeas+3*tstep+tck/2} {dvdd} {tmeas+3*tstep+tck/2+tr} 0
+ {tmeas+4*tstep} 0 {tmeas+4*tstep+tr} {dvdd} {tmeas+4*tstep+tck/2} {dvdd} {tmeas+4*tstep+tck/2+tr} 0
+ {tmeas+5*tstep} 0 {tmeas+5*tstep+tr} {dvdd} {tmeas+5*tstep+tck/2} {dvdd} {tmeas+5*tstep+tck/2+tr} 0
+ {tmeas+6*tstep} 0 {tmeas+6*tstep+tr} {dvdd} {tmeas+6*tstep+tck/2} {dvdd} {tmeas+6*tstep+tck/2+tr} 0
+ {tmeas+7*tstep} 0 {tmeas+7*tstep+tr} {dvdd} {tmeas+7*tstep+tck/2} {dvdd} {tmeas+7*tstep+tck/2+tr} 0
+ {tmeas+8*tstep} 0 {tmeas+8*tstep+tr} {dvdd} {tmeas+8*tstep+tck/2} {dvdd} {tmeas+8*tstep+tck/2+tr} 0
+ {tmeas+9*tstep} 0 {tmeas+9*tstep+tr} {dvdd} {tmeas+9*tstep+tck/2} {dvdd} {tmeas+9*tstep+tck/2+tr} 0
+ {tmeas+10*tstep} 0 {tmeas+10*tstep+tr} {dvdd} {tmeas+10*tstep+tck/2} {dvdd} {tmeas+10*tstep+tck/2+tr} 0
+ {tmeas+11*tstep} 0 {tmeas+11*tstep+tr} {dvdd} {tmeas+11*tstep+tck/2} {dvdd} {tmeas+11*tstep+tck/2+tr} 0
+ {tmeas+12*tstep} 0 {tmeas+12*tstep+tr} {dvdd} {tmeas+12*tstep+tck/2} {dvdd} {tmeas+12*tstep+tck/2+tr} 0
+ {tmeas+13*tstep} 0 {tmeas+13*tstep+tr} {dvdd} {tmeas+13*tstep+tck/2} {dvdd} {tmeas+13*tstep+tck/2+tr} 0
+ {tmeas+14*tstep} 0 {tmeas+14*tstep+tr} {dvdd} {tmeas+14*tstep+tck/2} {dvdd} {tmeas+14*tstep+tck/2+tr} 0
+ {tmeas+15*tstep} 0 {tmeas+15*tstep+tr} {dvdd} {tmeas+15*tstep+tck/2} {dvdd} {tmeas+15*tstep+tck/2+tr} 0
+ {tmeas+16*tstep} 0 {tmeas+16*tstep+tr} {dvdd} {tmeas+16*tstep+tck/2} {dvdd} {tmeas+16*tstep+tck/2+tr} 0)
rclk clki clk 1k

* logic outputs, 1 kohm each
* PRE falls with SMP, one clock after the drivers have put cell 0 on the bus
vpre prei 0 pwl(0 0 5n 0 {5n+tr} {dvdd} {twake+tck} {dvdd} {twake+tck+tr} 0)
rpre prei pre 1k
* start-up boost through BIAS, off from the first WAKE edge
vbst bsti 0 pwl(0 0 5n 0 {5n+tr} {dvdd} {twake} {dvdd} {twake+tr} 0)
rbst bsti bst 1k

* one slot per cell, DAT all low
vcal0 cali0 0 pulse(0 {dvdd} {twake+0*tslot} {tr} {tr} {tslot-tr} 1)
rcal0 cali0 cal0 1k
vcal1 cali1 0 pulse(0 {dvdd} {twake+1*tslot} {tr} {tr} {tslot-tr} 1)
rcal1 cali1 cal1 1k
vcal2 cali2 0 pulse(0 {dvdd} {twake+2*tslot} {tr} {tr} {tslot-tr} 1)
rcal2 cali2 cal2 1k
vcal3 cali3 0 pulse(0 {dvdd} {twake+3*tslot} {tr} {tr} {tslot-tr} 1)
rcal3 cali3 cal3 1k
vcal4 cali4 0 pulse(0 {dvdd} {twake+4*tslot} {tr} {tr} {tslot-tr} 1)
rcal4 cali4 cal4 1k
vcal5 cali5 0 pulse(0 {dvdd} {twake+5*tslot} {tr} {tr} {tslot-tr} 1)
rcal5 cali5 cal5 1k
vcal6 cali6 0 pulse(0 {dvdd} {twake+6*tslot} {tr} {tr} {tslot-tr} 1)
rcal6 cali6 cal6 1k
vcal7 cali7 0 pulse(0 {dvdd} {twake+7*tslot} {tr} {tr} {tslot-tr} 1)
rcal7 cali7 cal7 1k
vcal8 cali8 0 pulse(0 {dvdd} {twake+8*tslot} {tr} {tr} {tslot-tr} 1)
rcal8 cali8 cal8 1k
vcal9 cali9 0 pulse(0 {dvdd} {twake+9*tslot} {tr} {tr} {tslot-tr} 1)
rcal9 cali9 cal9 1k
vcal10 cali10 0 pulse(0 {dvdd} {twake+10*tslot} {tr} {tr} {tslot-tr} 1)
rcal10 cali10 cal10 1k
vcal11 cali11 0 pulse(0 {dvdd} {twake+11*tslot} {tr} {tr} {tslot-tr} 1)
rcal11 cali11 cal11 1k
vcal12 cali12 0 pulse(0 {dvdd} {twake+12*tslot} {tr} {tr} {tslot-tr} 1)
rcal12 cali12 cal12 1k
vcal13 cali13 0 pulse(0 {dvdd} {twake+13*tslot} {tr} {tr} {tslot-tr} 1)
rcal13 cali13 cal13 1k
vcal14 cali14 0 pulse(0 {dvdd} {twake+14*tslot} {tr} {tr} {tslot-tr} 1)
rcal14 cali14 cal14 1k
vcal15 cali15 0 pulse(0 {dvdd} {twake+15*tslot} {tr} {tr} {tslot-tr} 1)
rcal15 cali15 cal15 1k

* sample window, from clock 1 to the last but one of the slot
vsmp0 smpi0 0 pulse(0 {dvdd} {twake+0*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp0 smpi0 smp0 1k
vsmp1 smpi1 0 pulse(0 {dvdd} {twake+1*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp1 smpi1 smp1 1k
vsmp2 smpi2 0 pulse(0 {dvdd} {twake+2*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp2 smpi2 smp2 1k
vsmp3 smpi3 0 pulse(0 {dvdd} {twake+3*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp3 smpi3 smp3 1k
vsmp4 smpi4 0 pulse(0 {dvdd} {twake+4*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp4 smpi4 smp4 1k
vsmp5 smpi5 0 pulse(0 {dvdd} {twake+5*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp5 smpi5 smp5 1k
vsmp6 smpi6 0 pulse(0 {dvdd} {twake+6*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp6 smpi6 smp6 1k
vsmp7 smpi7 0 pulse(0 {dvdd} {twake+7*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp7 smpi7 smp7 1k
vsmp8 smpi8 0 pulse(0 {dvdd} {twake+8*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp8 smpi8 smp8 1k
vsmp9 smpi9 0 pulse(0 {dvdd} {twake+9*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp9 smpi9 smp9 1k
vsmp10 smpi10 0 pulse(0 {dvdd} {twake+10*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp10 smpi10 smp10 1k
vsmp11 smpi11 0 pulse(0 {dvdd} {twake+11*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp11 smpi11 smp11 1k
vsmp12 smpi12 0 pulse(0 {dvdd} {twake+12*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp12 smpi12 smp12 1k
vsmp13 smpi13 0 pulse(0 {dvdd} {twake+13*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp13 smpi13 smp13 1k
vsmp14 smpi14 0 pulse(0 {dvdd} {twake+14*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp14 smpi14 smp14 1k
vsmp15 smpi15 0 pulse(0 {dvdd} {twake+15*tslot+tck} {tr} {tr} {tsmp-tr} 1)
rsmp15 smpi15 smp15 1k

* one cell at a time on OUTP, after a step with all of them on OUTN
vdat0 dati0 0 pulse(0 {dvdd} {tmeas+1*tstep} {tr} {tr} {tstep-tr} 1)
rdat0 dati0 dat0 1k
vdat1 dati1 0 pulse(0 {dvdd} {tmeas+2*tstep} {tr} {tr} {tstep-tr} 1)
rdat1 dati1 dat1 1k
vdat2 dati2 0 pulse(0 {dvdd} {tmeas+3*tstep} {tr} {tr} {tstep-tr} 1)
rdat2 dati2 dat2 1k
vdat3 dati3 0 pulse(0 {dvdd} {tmeas+4*tstep} {tr} {tr} {tstep-tr} 1)
rdat3 dati3 dat3 1k
vdat4 dati4 0 pulse(0 {dvdd} {tmeas+5*tstep} {tr} {tr} {tstep-tr} 1)
rdat4 dati4 dat4 1k
vdat5 dati5 0 pulse(0 {dvdd} {tmeas+6*tstep} {tr} {tr} {tstep-tr} 1)
rdat5 dati5 dat5 1k
vdat6 dati6 0 pulse(0 {dvdd} {tmeas+7*tstep} {tr} {tr} {tstep-tr} 1)
rdat6 dati6 dat6 1k
vdat7 dati7 0 pulse(0 {dvdd} {tmeas+8*tstep} {tr} {tr} {tstep-tr} 1)
rdat7 dati7 dat7 1k
vdat8 dati8 0 pulse(0 {dvdd} {tmeas+9*tstep} {tr} {tr} {tstep-tr} 1)
rdat8 dati8 dat8 1k
vdat9 dati9 0 pulse(0 {dvdd} {tmeas+10*tstep} {tr} {tr} {tstep-tr} 1)
rdat9 dati9 dat9 1k
vdat10 dati10 0 pulse(0 {dvdd} {tmeas+11*tstep} {tr} {tr} {tstep-tr} 1)
rdat10 dati10 dat10 1k
vdat11 dati11 0 pulse(0 {dvdd} {tmeas+12*tstep} {tr} {tr} {tstep-tr} 1)
rdat11 dati11 dat11 1k
vdat12 dati12 0 pulse(0 {dvdd} {tmeas+13*tstep} {tr} {tr} {tstep-tr} 1)
rdat12 dati12 dat12 1k
vdat13 dati13 0 pulse(0 {dvdd} {tmeas+14*tstep} {tr} {tr} {tstep-tr} 1)
rdat13 dati13 dat13 1k
vdat14 dati14 0 pulse(0 {dvdd} {tmeas+15*tstep} {tr} {tr} {tstep-tr} 1)
rdat14 dati14 dat14 1k
vdat15 dati15 0 pulse(0 {dvdd} {tmeas+16*tstep} {tr} {tr} {tstep-tr} 1)
rdat15 dati15 dat15 1k

xpower clk en clkb pd pdb vddl resetn dvdd 0 power_ctl
xbias iref pd pdb bst range0 range1 vbn vbc vpre vswh vswl avdd dvdd 0 bias_gen
xref vbn vbc pd pdb pre calref avdd 0 cal_ref
* cal_ref's current is read where it enters the bus, in the last clock of each sample window,
* so it is the current that the cell under calibration was compared with
vcalm calref cal 0

xarray gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7 gc8 gc9 gc10 gc11 gc12 gc13 gc14 gc15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ pre pd vbn vbc vpre outp outn cal dvdd 0 msb_array

xdrv0 dat0 cal0 clkb pd pdb vswh vswl gp0 gn0 gc0 dvdd 0 unit_driver
xdrv1 dat1 cal1 clkb pd pdb vswh vswl gp1 gn1 gc1 dvdd 0 unit_driver
xdrv2 dat2 cal2 clkb pd pdb vswh vswl gp2 gn2 gc2 dvdd 0 unit_driver
xdrv3 dat3 cal3 clkb pd pdb vswh vswl gp3 gn3 gc3 dvdd 0 unit_driver
xdrv4 dat4 cal4 clkb pd pdb vswh vswl gp4 gn4 gc4 dvdd 0 unit_driver
xdrv5 dat5 cal5 clkb pd pdb vswh vswl gp5 gn5 gc5 dvdd 0 unit_driver
xdrv6 dat6 cal6 clkb pd pdb vswh vswl gp6 gn6 gc6 dvdd 0 unit_driver
xdrv7 dat7 cal7 clkb pd pdb vswh vswl gp7 gn7 gc7 dvdd 0 unit_driver
xdrv8 dat8 cal8 clkb pd pdb vswh vswl gp8 gn8 gc8 dvdd 0 unit_driver
xdrv9 dat9 cal9 clkb pd pdb vswh vswl gp9 gn9 gc9 dvdd 0 unit_driver
xdrv10 dat10 cal10 clkb pd pdb vswh vswl gp10 gn10 gc10 dvdd 0 unit_driver
xdrv11 dat11 cal11 clkb pd pdb vswh vswl gp11 gn11 gc11 dvdd 0 unit_driver
xdrv12 dat12 cal12 clkb pd pdb vswh vswl gp12 gn12 gc12 dvdd 0 unit_driver
xdrv13 dat13 cal13 clkb pd pdb vswh vswl gp13 gn13 gc13 dvdd 0 unit_driver
xdrv14 dat14 cal14 clkb pd pdb vswh vswl gp14 gn14 gc14 dvdd 0 unit_driver
xdrv15 dat15 cal15 clkb pd pdb vswh vswl gp15 gn15 gc15 dvdd 0 unit_driver

* lsb segment at code 0, gate load of the bias lines and rails
xlsb vswl vswl vswl vswl vswh vswh vswh vswh vbn vbc outp outn 0 lsb_segment

* outputs held near their loaded level
vop outp 0 1.3
von outn 0 1.3

* wire
cwclk clkb 0 90f
cwpd pd 0 100f
cwpdb pdb 0 100f
cwswh vswh 0 80f
cwswl vswl 0 80f
cwvbn vbn 0 80f
cwvbc vbc 0 80f

* klu takes about a third off the run time at this size
.options klu
.control
save vop#branch vcalm#branch xarray.xc0_hold
let tend = tmeas + 17*tstep
tran 0.1n $&tend 0 5n

* level that the first calibration starts from: the highest on the hold node of cell 0 in the
* first clock of its sample window, where charge from the CAL bus shows
let t1 = twake + tck
let t2 = t1 + tck
meas tran hold0_at_smp_v max v(xarray.xc0_hold) from=$&t1 to=$&t2

* reference in each slot
* the reading of the last slot is the reference, because the bias lines may still move early
* in the wake-up; ref_drift_lsb is the largest departure of an earlier slot from it
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t2 = twake + $j*tslot + tck + tsmp
  let t1 = t2 - tck
  meas tran iref$j avg vcalm#branch from=$&t1 to=$&t2
end
let iref = iref15
let lsb = iref/16
let ref_drift_lsb = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let drift = (iref$j - iref)/lsb
  if abs(drift) > abs(ref_drift_lsb)
    let ref_drift_lsb = drift
  end
end

* cells one at a time
* the off-switch leakage of the other fifteen is taken out with the all-OUTN step
let t2 = tmeas + tstep
let t1 = t2 - tck
meas tran ibase avg vop#branch from=$&t1 to=$&t2
let err_min_lsb = 1e3
let err_max_lsb = -1e3
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t2 = tmeas + ($j + 2)*tstep
  let t1 = t2 - tck
  meas tran iop$j avg vop#branch from=$&t1 to=$&t2
  let err = (ibase*15/16 - iop$j - iref)/lsb
  if err < err_min_lsb
    let err_min_lsb = err
  end
  if err > err_max_lsb
    let err_max_lsb = err
  end
end
let error_lsb = abs(err_min_lsb)
if err_max_lsb > error_lsb
  let error_lsb = err_max_lsb
end
let iref_ua = iref*1e6
print error_lsb err_min_lsb err_max_lsb iref_ua ref_drift_lsb hold0_at_smp_v
.endc
.end
