* bias_gen and cal_ref, operating point, range steps and power-down

.param tpd=0.5u trel=3u

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference from its own bench supply
vrs refsup 0 {vdd}
iref refsup iref 20u

* range pins, stepped by alter
vr0 range0 0 {dvdd}
vr1 range1 0 {dvdd}

* power-down from tpd to trel, then preset for 40 clocks
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd+100p} {dvdd} {trel} {dvdd} {trel+100p} 0)
vpdb pdbsrc 0 pwl(0 {dvdd} {tpd} {dvdd} {tpd+100p} 0 {trel} 0 {trel+100p} {dvdd})
vpre presrc 0 pwl(0 0 {trel} 0 {trel+100p} {dvdd} {trel+400n} {dvdd} {trel+400.1n} 0)
rpd pdsrc pd 1k
rpdb pdbsrc pdb 1k
rpre presrc pre 1k

* calibration bus held at the memory gate level
vcal cal 0 0.55

xbias iref pd pdb range0 range1 vbn vbc vpre vswh vswl avdd dvdd 0 bias_gen
xcal vbn vbc pd pdb pre cal avdd 0 cal_ref

* gate load of the msb array and lsb segment on VBN and VBC
xlbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=271 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbc 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=287 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one lsb unit, compared with a sixteenth of the reference
xlu nlu vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xluc lsb vbc nlu 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlsb lsb 0 0.55

* wire
cwbn vbn 0 1p
cwbc vbc 0 1p
cwpre vpre 0 0.5p
cwh vswh 0 1p
cwl vswl 0 1p

.control
save v(dvdd) v(iref) v(vbn) v(vbc) v(vpre) v(vswh) v(vswl) v(xcal.nmi) i(vcal) i(vdd) i(vdvdd) i(vlsb)

* operating point at range 3
op
let dvv = v(dvdd)
set dvs = "$&dvv"
let iref_pin_v = v(iref)
let vbn = v(vbn)
let vbc = v(vbc)
let vpre = v(vpre)
let vswh = v(vswh)
let vswl = v(vswl)
let vmirror_in = v(xcal.nmi)
let ical_ua = i(vcal)*1e6
let ical_r3 = ical_ua
set icr3 = "$&ical_r3"
let ilsb_ua = -i(vlsb)*1e6
let ref_gain_err_pct = 100*(ical_ua/(16*ilsb_ua) - 1)
let iavdd_ua = -i(vdd)*1e6
let idvdd_ua = -i(vdvdd)*1e6
print iref_pin_v vbn vbc vpre vswh vswl vmirror_in ical_ua ical_r3 ilsb_ua ref_gain_err_pct iavdd_ua idvdd_ua

* headroom of every reference unit, unit cascode, mirror device and mirror cascode
let ref_headroom_v = 10
let unit_headroom_v = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach half a b
    let h = @m.xcal.xu{$k}{$half}.msky130_fd_pr__nfet_01v8[vds] - @m.xcal.xu{$k}{$half}.msky130_fd_pr__nfet_01v8[vdsat]
    if h < unit_headroom_v
      let unit_headroom_v = h
    end
  end
  let h = @m.xcal.xuc{$k}.msky130_fd_pr__nfet_01v8[vds] - @m.xcal.xuc{$k}.msky130_fd_pr__nfet_01v8[vdsat]
  if h < ref_headroom_v
    let ref_headroom_v = h
  end
end
if unit_headroom_v < ref_headroom_v
  let ref_headroom_v = unit_headroom_v
end
let mirror_headroom_v = 10
foreach dev xma xmb xmca xmcb
  let h = @m.xcal.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcal.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if h < mirror_headroom_v
    let mirror_headroom_v = h
  end
end
if mirror_headroom_v < ref_headroom_v
  let ref_headroom_v = mirror_headroom_v
end
print unit_headroom_v mirror_headroom_v ref_headroom_v

* range steps
alter vr1 = 0
alter vr0 = 0
op
let ical_r0 = i(vcal)*1e6
print ical_r0
alter vr0 = $dvs
op
let ical_r1 = i(vcal)*1e6
print ical_r1
alter vr1 = $dvs
alter vr0 = 0
op
let ical_r2 = i(vcal)*1e6
print ical_r2
alter vr0 = $dvs

* power-down and wake-up
tran 2n 5u
meas tran iapd avg i(vdd) from=2.5u to=3u
meas tran idpd avg i(vdvdd) from=2.5u to=3u
let ipd_ua = -(iapd + idpd)*1e6
meas tran ical_wake450 find i(vcal) at=3.45u
meas tran ical_wake600 find i(vcal) at=3.6u
meas tran ical_wake1000 find i(vcal) at=4u
let wake450_err_pct = 100*(ical_wake450*1e6/$icr3 - 1)
let wake600_err_pct = 100*(ical_wake600*1e6/$icr3 - 1)
let wake1000_err_pct = 100*(ical_wake1000*1e6/$icr3 - 1)
print ipd_ua wake450_err_pct wake600_err_pct wake1000_err_pct
.endc
.end
