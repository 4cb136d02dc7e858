* bias_gen and cal_ref, operating point, range steps and power-down

.include $ROOT/build/sequence/timing.spice

vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference from its own bench supply
vrs refsup 0 {vdd}
iref refsup iref 20u

* range pins, stepped by alter
* RSEL leaves reset at RANGE 0 and takes the pins on the third clock edge after the logic's reset
* releases, so the lines start towards the lowest full scale for up to four clocks after PD falls
vr0 range0p 0 {dvdd}
vr1 range1p 0 {dvdd}
vrz0 range0 range0p pwl(0 0 {trel} 0 {trel+100p} {-dvdd} {trel+4*tclk} {-dvdd} {trel+4*tclk+100p} 0)
vrz1 range1 range1p pwl(0 0 {trel} 0 {trel+100p} {-dvdd} {trel+4*tclk} {-dvdd} {trel+4*tclk+100p} 0)

* power-down from tpd to trel, then the BIAS state of the sequencer
* BIAS ends after the 3 clocks of the synchroniser and bias_clocks clocks, and the preset holds
* one clock longer. The boost is raised a few ns after PD falls, once the logic's rail is up.
.param tpd=0.5u trel=3u tclk=10n
.param tbias={(3 + bias_clocks)*tclk}
vpd pdsrc 0 pwl(0 0 {tpd} 0 {tpd+100p} {dvdd} {trel} {dvdd} {trel+100p} 0)
vpdb pdbsrc 0 pwl(0 {dvdd} {tpd} {dvdd} {tpd+100p} 0 {trel} 0 {trel+100p} {dvdd})
vbst bstsrc 0 pwl(0 0 {trel+5n} 0 {trel+5.1n} {dvdd} {trel+tbias} {dvdd} {trel+tbias+100p} 0)
vpre presrc 0 pwl(0 0 {trel} 0 {trel+100p} {dvdd} {trel+tbias+tclk} {dvdd} {trel+tbias+tclk+100p} 0)
rpd pdsrc pd 1k
rpdb pdbsrc pdb 1k
rbst bstsrc bst 1k
rpre presrc pre 1k
.csparam trel={trel} tbias={tbias}

* calibration bus held at the memory gate level
vcal cal 0 0.55

xbias iref pd pdb bst range0 range1 vbn vbc vpre vswh vswl avdd dvdd 0 bias_gen
xcal vbn vbc pd pdb pre cal avdd 0 cal_ref

* gate load of the msb array and lsb segment on VBN and VBC, less the coarse source below
xlbn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=255 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbc 0 vbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=272 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one lsb unit, compared with a sixteenth of the reference
xlu nlu vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xluc lsb vbc nlu 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlsb lsb 0 0.55
* coarse source of one msb cell, its drain held at the X level
xcs0 ncs vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 m=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs1 ncsh vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs2 ncs vbn ncsh 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsc coarse vbc ncs 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcoarse coarse 0 0.55

* wire
cwbn vbn 0 1p
cwbc vbc 0 1p
cwpre vpre 0 0.5p
cwh vswh 0 1p
cwl vswl 0 1p

* loop-gain probes, open until the loop-gain runs
* the buffers break at their input resistors, the rails at the gate of the device that senses them
rprn iref un 1e15
vbrkn un xbias.nin dc 0 ac 0
ibrkn 0 xbias.nin dc 0 ac 0
rprc xbias.nbt uc 1e15
vbrkc uc xbias.ninc dc 0 ac 0
ibrkc 0 xbias.ninc dc 0 ac 0
* copies of the replica switch and of the VSWL input device, switched off until the loop-gain runs
xsenseh avdd dh xbias.nxr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vuh vswh uh 0
vbrkh uh dh dc 0 ac 0
ibrkh 0 dh dc 0 ac 0
xsensel xbias.nlb dl xbias.nlt avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
vul vswl ul 0
vbrkl ul dl dc 0 ac 0
ibrkl 0 dl dc 0 ac 0

* switching load of 20 drivers toggling at every clock, off until the load cases
* On the driver testbench with its data toggling at 100 MHz a unit driver draws 5.5 to 5.9 uA
* from VSWH and returns 3.8 to 4.2 uA into VSWL at the three corners. The 11 fC of switch-gate
* charge is 1.1 uA of that and the rest is contention, so 20 drivers take up to 113 uA and 80 uA.
ilh vswh 0 dc 0
ill 0 vswl dc 0

* wake-up errors of 0.1 % need tighter tolerances than the defaults
.options reltol=1e-5 vntol=1e-8

.control
save v(dvdd) v(iref) v(vbn) v(vbc) v(vpre) v(vswh) v(vswl) v(xcal.nmi) i(vcal) i(vdd) i(vdvdd) i(vlsb) i(vcoarse) @m.xcal.xmcb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcsc.msky130_fd_pr__nfet_01v8[id] v(un) v(uc) v(uh) v(ul) v(xbias.nin) v(xbias.ninc) i(vbrkn) i(vbrkc) i(vbrkh) i(vbrkl)
alter @m.xsenseh.msky130_fd_pr__nfet_01v8[m] = 1e-9
alter @m.xsensel.msky130_fd_pr__pfet_01v8_lvt[m] = 1e-9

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
let irefs_a = abs(@m.xcal.xmcb.msky130_fd_pr__pfet_01v8_lvt[id])
set irefs = "$&irefs_a"
let icoarse_ua = -i(vcoarse)*1e6
let icoarses_a = @m.xcsc.msky130_fd_pr__nfet_01v8[id]
set icoarses = "$&icoarses_a"
set icr3 = "$&ical_r3"
let ilsb_ua = -i(vlsb)*1e6
let ref_gain_err_pct = 100*(ical_ua/(16*ilsb_ua) - 1)
let iavdd_ua = -i(vdd)*1e6
let idvdd_ua = -i(vdvdd)*1e6
set vbns = "$&vbn"
set vbcs = "$&vbc"
set vpres = "$&vpre"
set vswhs = "$&vswh"
set vswls = "$&vswl"
print iref_pin_v vbn vbc vpre vswh vswl vmirror_in ical_ua ical_r3 ilsb_ua icoarse_ua ref_gain_err_pct iavdd_ua idvdd_ua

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
* The reference is taken at the mirror output, because the bus dump sinks it while PRE is high.
tran 1n 5u
meas tran iapd avg i(vdd) from=2.5u to=3u
meas tran idpd avg i(vdvdd) from=2.5u to=3u
let ipd_ua = -(iapd + idpd)*1e6
let bias_end_ns = 1e9*tbias
let tend = trel + tbias
set tends = "$&tend"
set trels = "$&trel"
let iref_out = abs(@m.xcal.xmcb.msky130_fd_pr__pfet_01v8_lvt[id])
let refrel = iref_out/$irefs - 1
* The coarse current is the drain current of its cascode, because the source current of vcoarse
* rings from sample to sample by about 1 % under the trapezoidal integration.
let icoarse_out = @m.xcsc.msky130_fd_pr__nfet_01v8[id]
let coarserel = icoarse_out/$icoarses - 1
let errh = v(vswh) - $vswhs
let errl = v(vswl) - $vswls
let inwin = (time ge trel) * (time le trel + 2u)

* last time each lies outside its band, so one that never arrives reads the whole 2 us
let tref = vecmax((abs(refrel) ge 0.003) * inwin * time)
let tcoarse = vecmax((abs(coarserel) ge 0.003) * inwin * time)
let twh = vecmax((abs(errh) ge 10m) * inwin * time)
let twl = vecmax((abs(errl) ge 10m) * inwin * time)
let ref_wake_ns = (tref gt trel) * 1e9*(tref - trel)
let coarse_wake_ns = (tcoarse gt trel) * 1e9*(tcoarse - trel)
let vswh_wake_ns = (twh gt trel) * 1e9*(twh - trel)
let vswl_wake_ns = (twl gt trel) * 1e9*(twl - trel)
print bias_end_ns ref_wake_ns coarse_wake_ns vswh_wake_ns vswl_wake_ns ipd_ua
let late = (ref_wake_ns gt bias_end_ns) + (coarse_wake_ns gt bias_end_ns) + (vswh_wake_ns gt bias_end_ns) + (vswl_wake_ns gt bias_end_ns)
set lates = "$&late"

* errors at the end of BIAS
meas tran iref_end find iref_out at=$tends
meas tran icoarse_end find icoarse_out at=$tends
meas tran vbn_end find v(vbn) at=$tends
meas tran vbc_end find v(vbc) at=$tends
meas tran vswh_end find v(vswh) at=$tends
meas tran vswl_end find v(vswl) at=$tends
let ref_end_err_pct = 100*(iref_end/$irefs - 1)
let coarse_end_err_pct = 100*(icoarse_end/$icoarses - 1)
let vbn_end_mv = 1000*(vbn_end - $vbns)
let vbc_end_mv = 1000*(vbc_end - $vbcs)
let vswh_end_mv = 1000*(vswh_end - $vswhs)
let vswl_end_mv = 1000*(vswl_end - $vswls)
print ref_end_err_pct coarse_end_err_pct vbn_end_mv vbc_end_mv vswh_end_mv vswl_end_mv

* peaks during the wake-up
meas tran ref_peak max refrel from=$trels to=5u
meas tran coarse_peak max coarserel from=$trels to=5u
meas tran vbn_peak max v(vbn) from=$trels to=5u
meas tran vbc_peak max v(vbc) from=$trels to=5u
meas tran vpre_peak max v(vpre) from=$trels to=5u
meas tran vswh_peak max v(vswh) from=$trels to=5u
meas tran vswl_peak max v(vswl) from=$trels to=5u
let ref_overshoot_pct = 100*ref_peak
let coarse_overshoot_pct = 100*coarse_peak
let vbn_overshoot_mv = 1000*(vbn_peak - $vbns)
let vbc_overshoot_mv = 1000*(vbc_peak - $vbcs)
let vpre_overshoot_mv = 1000*(vpre_peak - $vpres)
let vswh_overshoot_mv = 1000*(vswh_peak - $vswhs)
let vswl_overshoot_mv = 1000*(vswl_peak - $vswls)
print ref_overshoot_pct coarse_overshoot_pct vbn_overshoot_mv vbc_overshoot_mv vpre_overshoot_mv vswh_overshoot_mv vswl_overshoot_mv

* rail levels under the switching load
alter @ilh[dc] = 115u
alter @ill[dc] = 80u
op
let vswh_load_shift_mv = 1000*(v(vswh) - $vswhs)
let vswl_load_shift_mv = 1000*(v(vswl) - $vswls)
print vswh_load_shift_mv vswl_load_shift_mv

* the same currents reversed, which the bleeds alone cannot take
alter @ilh[dc] = -115u
alter @ill[dc] = -80u
op
let vswh_reverse_shift_mv = 1000*(v(vswh) - $vswhs)
let vswl_reverse_shift_mv = 1000*(v(vswl) - $vswls)
print vswh_reverse_shift_mv vswl_reverse_shift_mv
alter @ilh[dc] = 0
alter @ill[dc] = 0

* loop gains by Tian's double injection
* the probe replaces the resistor at each buffer input, whose body is opened, and the
* sensing device of each rail, which is switched off for its copy behind the probe
let rin = @r.xbias.xrin.rbody[resistance] + @r.xbias.xrin.rhead[resistance]
let rinc = @r.xbias.xrinc.rbody[resistance] + @r.xbias.xrinc.rhead[resistance]
alter @r.xbias.xrin.rbody[resistance] = 1e15
alter @r.xbias.xrinc.rbody[resistance] = 1e15
alter @rprn[resistance] = rin
alter @rprc[resistance] = rinc
alter @m.xbias.xshr.msky130_fd_pr__nfet_01v8[m] = 1e-9
alter @m.xbias.xlb.msky130_fd_pr__pfet_01v8_lvt[m] = 1e-9
alter @m.xsenseh.msky130_fd_pr__nfet_01v8[m] = 1
alter @m.xsensel.msky130_fd_pr__pfet_01v8_lvt[m] = 1
op
* dc current that the buffer offset diverts from the diode
let offset_current_na = 1e9*max(abs(i(vbrkn)), abs(i(vbrkc)))
print offset_current_na

* every loop at the bleed currents alone (case 0) and under the switching load (case 1)
* A margin counts only when T starts within 20 degrees of zero phase with more than 20 dB,
* because a loop with reversed feedback reads about 270 degrees. The gain margin is taken
* at the first -180 degree crossing above the unity-gain frequency, or at 1 GHz if none.
set resplot = $curplot
foreach case 0 1
  alter @ilh[dc] = {$case}*115u
  alter @ill[dc] = {$case}*80u
  foreach loop n c h l
    alter @vbrk{$loop}[acmag] = 1
    ac dec 40 0.1 1g
    let tv = -v(u{$loop})/(v(u{$loop}) - 1)
    set tvplot = $curplot
    alter @vbrk{$loop}[acmag] = 0
    alter @ibrk{$loop}[acmag] = 1
    ac dec 40 0.1 1g
    alter @ibrk{$loop}[acmag] = 0
    let ti = -i(vbrk{$loop})/(1 + i(vbrk{$loop}))
    let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    let f = real(frequency)
    let np = length(tmag)
    let ugf = 0
    let phu = 0
    let k = 0
    while k < np - 1
      if tmag[k] ge 1
        if tmag[k+1] lt 1
          let a = log10(tmag[k])/(log10(tmag[k]) - log10(tmag[k+1]))
          let ugf = 10^(log10(f[k]) + a*(log10(f[k+1]) - log10(f[k])))
          let phu = tph[k] + a*(tph[k+1] - tph[k])
          break
        end
      end
      let k = k + 1
    end
    let gm = -20*log10(tmag[np-1])
    while k < np - 1
      if tph[k] gt -180
        if tph[k+1] le -180
          let a = (tph[k] + 180)/(tph[k] - tph[k+1])
          let gm = -20*log10(tmag[k]) - a*20*(log10(tmag[k+1]) - log10(tmag[k]))
          break
        end
      end
      let k = k + 1
    end
    let ok = (abs(tph[0]) le 20) * (20*log10(tmag[0]) gt 20) * (ugf gt 0)
    let lf = tph[0]
    let dc = 20*log10(tmag[0])
    set acplot = $curplot
    setplot $resplot
    let pm{$loop}{$case} = {$acplot}.ok*(180 + {$acplot}.phu) - (1 - {$acplot}.ok)
    let ugf{$loop}{$case} = {$acplot}.ugf/1e6
    let dc{$loop}{$case} = {$acplot}.dc
    let lf{$loop}{$case} = {$acplot}.lf
    let gm{$loop}{$case} = {$acplot}.gm
  end
end

* the worse load case of each loop
foreach loop n c h l
  let w = pm{$loop}0 le pm{$loop}1
  let pm{$loop} = w*pm{$loop}0 + (1 - w)*pm{$loop}1
  let ugf{$loop} = w*ugf{$loop}0 + (1 - w)*ugf{$loop}1
  let dc{$loop} = w*dc{$loop}0 + (1 - w)*dc{$loop}1
  let gm{$loop} = w*gm{$loop}0 + (1 - w)*gm{$loop}1
end
let vbn_loop_pm_deg = pmn
let vbn_loop_ugf_mhz = ugfn
let vbn_loop_dc_db = dcn
let vbn_loop_gm_db = gmn
let vbc_loop_pm_deg = pmc
let vbc_loop_ugf_mhz = ugfc
let vbc_loop_dc_db = dcc
let vbc_loop_gm_db = gmc
let vswh_loop_pm_deg = pmh
let vswh_loop_ugf_mhz = ugfh
let vswh_loop_dc_db = dch
let vswh_loop_gm_db = gmh
let vswh_bleed_pm_deg = pmh0
let vswh_bleed_ugf_mhz = ugfh0
let vswh_bleed_dc_db = dch0
let vswh_bleed_gm_db = gmh0
let vswh_load_pm_deg = pmh1
let vswh_load_ugf_mhz = ugfh1
let vswh_load_dc_db = dch1
let vswh_load_gm_db = gmh1
let vswl_loop_pm_deg = pml
let vswl_loop_ugf_mhz = ugfl
let vswl_loop_dc_db = dcl
let vswl_loop_gm_db = gml
let vswl_bleed_pm_deg = pml0
let vswl_bleed_ugf_mhz = ugfl0
let vswl_bleed_dc_db = dcl0
let vswl_bleed_gm_db = gml0
let vswl_load_pm_deg = pml1
let vswl_load_ugf_mhz = ugfl1
let vswl_load_dc_db = dcl1
let vswl_load_gm_db = gml1
print lfn0 lfc0 lfh0 lfh1 lfl0 lfl1
print vbn_loop_pm_deg vbn_loop_ugf_mhz vbn_loop_dc_db vbn_loop_gm_db vbc_loop_pm_deg vbc_loop_ugf_mhz vbc_loop_dc_db vbc_loop_gm_db
print vswh_loop_pm_deg vswh_loop_ugf_mhz vswh_loop_dc_db vswh_loop_gm_db vswh_bleed_pm_deg vswh_bleed_ugf_mhz vswh_bleed_dc_db vswh_bleed_gm_db vswh_load_pm_deg vswh_load_ugf_mhz vswh_load_dc_db vswh_load_gm_db
print vswl_loop_pm_deg vswl_loop_ugf_mhz vswl_loop_dc_db vswl_loop_gm_db vswl_bleed_pm_deg vswl_bleed_ugf_mhz vswl_bleed_dc_db vswl_bleed_gm_db vswl_load_pm_deg vswl_load_ugf_mhz vswl_load_dc_db vswl_load_gm_db

* Quantities that enter their bands after the end of BIAS, held at zero by the row bias_startup. A
* count rather than a voided run, so the loop margins of the same run stay judged when a rail is broken.
let startup_late = $lates
print startup_late
.endc
.end
