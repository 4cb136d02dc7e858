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

* loop-gain probes at the two buffer inputs, open until the loop-gain runs
rprn iref nprn 1e15
vbrkn nprn xbias.nin dc 0 ac 0
ibrkn 0 xbias.nin dc 0 ac 0
rprc xbias.nbt nprc 1e15
vbrkc nprc xbias.ninc dc 0 ac 0
ibrkc 0 xbias.ninc dc 0 ac 0

* wake-up errors of 0.1 % need tighter tolerances than the defaults
.options reltol=1e-5 vntol=1e-8

.control
save v(dvdd) v(iref) v(vbn) v(vbc) v(vpre) v(vswh) v(vswl) v(xcal.nmi) i(vcal) i(vdd) i(vdvdd) i(vlsb) v(nprn) v(nprc) v(xbias.nin) v(xbias.ninc) i(vbrkn) i(vbrkc)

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
set vbns = "$&vbn"
set vbcs = "$&vbc"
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

* power-down and wake-up from the clamps, times after PD falls
tran 1n 5u
meas tran iapd avg i(vdd) from=2.5u to=3u
meas tran idpd avg i(vdvdd) from=2.5u to=3u
let ipd_ua = -(iapd + idpd)*1e6
meas tran ical_w400 find i(vcal) at=3.4u
meas tran vbn_w400 find v(vbn) at=3.4u
meas tran vbc_w400 find v(vbc) at=3.4u
meas tran ical_w450 find i(vcal) at=3.45u
meas tran vbn_w450 find v(vbn) at=3.45u
meas tran vbc_w450 find v(vbc) at=3.45u
meas tran ical_w600 find i(vcal) at=3.6u
meas tran vbn_w600 find v(vbn) at=3.6u
meas tran vbc_w600 find v(vbc) at=3.6u
meas tran ical_w1000 find i(vcal) at=4u
meas tran vbn_w1000 find v(vbn) at=4u
meas tran vbc_w1000 find v(vbc) at=4u
let wake400_err_pct = 100*(ical_w400*1e6/$icr3 - 1)
let wake450_err_pct = 100*(ical_w450*1e6/$icr3 - 1)
let wake600_err_pct = 100*(ical_w600*1e6/$icr3 - 1)
let wake1000_err_pct = 100*(ical_w1000*1e6/$icr3 - 1)
let vbn_wake400_mv = 1000*(vbn_w400 - $vbns)
let vbn_wake450_mv = 1000*(vbn_w450 - $vbns)
let vbn_wake600_mv = 1000*(vbn_w600 - $vbns)
let vbn_wake1000_mv = 1000*(vbn_w1000 - $vbns)
let vbc_wake400_mv = 1000*(vbc_w400 - $vbcs)
let vbc_wake450_mv = 1000*(vbc_w450 - $vbcs)
let vbc_wake600_mv = 1000*(vbc_w600 - $vbcs)
let vbc_wake1000_mv = 1000*(vbc_w1000 - $vbcs)
print ipd_ua wake400_err_pct wake450_err_pct wake600_err_pct wake1000_err_pct
print vbn_wake400_mv vbn_wake450_mv vbn_wake600_mv vbn_wake1000_mv
print vbc_wake400_mv vbc_wake450_mv vbc_wake600_mv vbc_wake1000_mv

* largest excursion once settled, from 450 ns to 2 us after release
meas tran icalmax max i(vcal) from=3.45u to=5u
meas tran icalmin min i(vcal) from=3.45u to=5u
meas tran vbnmax max v(vbn) from=3.45u to=5u
meas tran vbnmin min v(vbn) from=3.45u to=5u
meas tran vbcmax max v(vbc) from=3.45u to=5u
meas tran vbcmin min v(vbc) from=3.45u to=5u
let wake_after450_pct = 100*max(abs(icalmax*1e6/$icr3 - 1), abs(icalmin*1e6/$icr3 - 1))
let vbn_after450_mv = 1000*max(abs(vbnmax - $vbns), abs(vbnmin - $vbns))
let vbc_after450_mv = 1000*max(abs(vbcmax - $vbcs), abs(vbcmin - $vbcs))
print wake_after450_pct vbn_after450_mv vbc_after450_mv

* loop gain of the two line buffers, Tian's double injection
* the probe replaces the resistor at the buffer input, whose body is opened
let rin = @r.xbias.xrin.rbody[resistance] + @r.xbias.xrin.rhead[resistance]
let rinc = @r.xbias.xrinc.rbody[resistance] + @r.xbias.xrinc.rhead[resistance]
alter @r.xbias.xrin.rbody[resistance] = 1e15
alter @r.xbias.xrinc.rbody[resistance] = 1e15
alter @rprn[resistance] = rin
alter @rprc[resistance] = rinc
op
* dc current that the buffer offset diverts from the diode
let offset_current_na = 1e9*max(abs(i(vbrkn)), abs(i(vbrkc)))
print offset_current_na
alter @vbrkn[acmag] = 1
ac dec 40 1k 1g
let tv = -v(nprn)/v(xbias.nin)
set tvplot = $curplot
alter @vbrkn[acmag] = 0
alter @ibrkn[acmag] = 1
ac dec 40 1k 1g
let ti = -i(vbrkn)/(1 + i(vbrkn))
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_n when tmag=1 fall=1
meas ac ph_n find tph when tmag=1 fall=1
let dc_n = 20*log10(tmag[0])
alter @ibrkn[acmag] = 0
set nplot = $curplot

alter @vbrkc[acmag] = 1
ac dec 40 1k 1g
let tv = -v(nprc)/v(xbias.ninc)
set tvplot = $curplot
alter @vbrkc[acmag] = 0
alter @ibrkc[acmag] = 1
ac dec 40 1k 1g
let ti = -i(vbrkc)/(1 + i(vbrkc))
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_c when tmag=1 fall=1
meas ac ph_c find tph when tmag=1 fall=1
let dc_c = 20*log10(tmag[0])
alter @ibrkc[acmag] = 0

let vbn_loop_pm_deg = 180 + {$nplot}.ph_n
let vbn_loop_ugf_mhz = {$nplot}.ugf_n/1e6
let vbn_loop_dc_db = {$nplot}.dc_n
let vbc_loop_pm_deg = 180 + ph_c
let vbc_loop_ugf_mhz = ugf_c/1e6
let vbc_loop_dc_db = dc_c
print vbn_loop_pm_deg vbn_loop_ugf_mhz vbn_loop_dc_db vbc_loop_pm_deg vbc_loop_ugf_mhz vbc_loop_dc_db
.endc
.end
