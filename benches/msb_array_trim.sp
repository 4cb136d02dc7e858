msb array: trim needed by each cell to reach the CAL reference

.param ical=32u
.csparam ical={ical}
* memory path trim range, 1.4 to 4.6 uA about its middle
.csparam imid=3u
.csparam ihalf=1.6u

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* bias lines from one cascoded lsb unit at 2 uA, its drain held near 0.3 V as in the cells
ibn avdd vbn 2u
xbnc vbn vbc nbn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn nbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibc avdd vbc 2u
xbc vbc vbc nbc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbcs nbc 0 0.3

* switch levels: replica switch at 32 uA over a 0.57 V source, off level near 0.65 of it
ish avdd vswh 32u
xsh vswh vswh nxr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vxr nxr 0 0.57
vswl vswl 0 0.37
vpre vpre 0 0.55
vpreset pre 0 0

* cell selection: gsel k closes the CAL switch of cell k, ssel k its sample switch
vpdsel pdsel 0 0
bpd pd 0 v = v(pdsel)*v(dvdd)
bgc0 gc0 0 v = v(vswl) + v(gsel0)*(v(vswh) - v(vswl))
bgc1 gc1 0 v = v(vswl) + v(gsel1)*(v(vswh) - v(vswl))
bgc2 gc2 0 v = v(vswl) + v(gsel2)*(v(vswh) - v(vswl))
bgc3 gc3 0 v = v(vswl) + v(gsel3)*(v(vswh) - v(vswl))
bgc4 gc4 0 v = v(vswl) + v(gsel4)*(v(vswh) - v(vswl))
bgc5 gc5 0 v = v(vswl) + v(gsel5)*(v(vswh) - v(vswl))
bgc6 gc6 0 v = v(vswl) + v(gsel6)*(v(vswh) - v(vswl))
bgc7 gc7 0 v = v(vswl) + v(gsel7)*(v(vswh) - v(vswl))
bgc8 gc8 0 v = v(vswl) + v(gsel8)*(v(vswh) - v(vswl))
bgc9 gc9 0 v = v(vswl) + v(gsel9)*(v(vswh) - v(vswl))
bgc10 gc10 0 v = v(vswl) + v(gsel10)*(v(vswh) - v(vswl))
bgc11 gc11 0 v = v(vswl) + v(gsel11)*(v(vswh) - v(vswl))
bgc12 gc12 0 v = v(vswl) + v(gsel12)*(v(vswh) - v(vswl))
bgc13 gc13 0 v = v(vswl) + v(gsel13)*(v(vswh) - v(vswl))
bgc14 gc14 0 v = v(vswl) + v(gsel14)*(v(vswh) - v(vswl))
bgc15 gc15 0 v = v(vswl) + v(gsel15)*(v(vswh) - v(vswl))
bsmp0 smp0 0 v = v(ssel0)*v(dvdd)
bsmp1 smp1 0 v = v(ssel1)*v(dvdd)
bsmp2 smp2 0 v = v(ssel2)*v(dvdd)
bsmp3 smp3 0 v = v(ssel3)*v(dvdd)
bsmp4 smp4 0 v = v(ssel4)*v(dvdd)
bsmp5 smp5 0 v = v(ssel5)*v(dvdd)
bsmp6 smp6 0 v = v(ssel6)*v(dvdd)
bsmp7 smp7 0 v = v(ssel7)*v(dvdd)
bsmp8 smp8 0 v = v(ssel8)*v(dvdd)
bsmp9 smp9 0 v = v(ssel9)*v(dvdd)
bsmp10 smp10 0 v = v(ssel10)*v(dvdd)
bsmp11 smp11 0 v = v(ssel11)*v(dvdd)
bsmp12 smp12 0 v = v(ssel12)*v(dvdd)
bsmp13 smp13 0 v = v(ssel13)*v(dvdd)
bsmp14 smp14 0 v = v(ssel14)*v(dvdd)
bsmp15 smp15 0 v = v(ssel15)*v(dvdd)
vgsel0 gsel0 0 0
vgsel1 gsel1 0 0
vgsel2 gsel2 0 0
vgsel3 gsel3 0 0
vgsel4 gsel4 0 0
vgsel5 gsel5 0 0
vgsel6 gsel6 0 0
vgsel7 gsel7 0 0
vgsel8 gsel8 0 0
vgsel9 gsel9 0 0
vgsel10 gsel10 0 0
vgsel11 gsel11 0 0
vgsel12 gsel12 0 0
vgsel13 gsel13 0 0
vgsel14 gsel14 0 0
vgsel15 gsel15 0 0
vssel0 ssel0 0 0
vssel1 ssel1 0 0
vssel2 ssel2 0 0
vssel3 ssel3 0 0
vssel4 ssel4 0 0
vssel5 ssel5 0 0
vssel6 ssel6 0 0
vssel7 ssel7 0 0
vssel8 ssel8 0 0
vssel9 ssel9 0 0
vssel10 ssel10 0 0
vssel11 ssel11 0 0
vssel12 ssel12 0 0
vssel13 ssel13 0 0
vssel14 ssel14 0 0
vssel15 ssel15 0 0

* CAL reference, and a source that holds the bus at its calibrated level when the memory is clamped
ical avdd cal {ical}
rforce cal calf 1e12
vforce calf 0 0

vop outp 0 1.3
von outn 0 1.3

xarray vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7 gc8 gc9 gc10 gc11 gc12 gc13 gc14 gc15
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15
+ pre pd vbn vbc vpre outp outn cal dvdd 0 msb_array

* each cell in turn: calibrated operating point, then its coarse source alone at the same bus level,
* where vforce carries the current that the memory path must add
.control
set share_max = 0
set share_min = 1e3
set hold_max = 0
set hold_min = 1e3
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vgsel$k dc = 1
  alter vssel$k dc = 1
  op
  let level = v(cal)
  set level = "$&level"
  let best = $hold_max
  if level gt best
    set hold_max = "$&level"
  end
  let best = $hold_min
  if level lt best
    set hold_min = "$&level"
  end

  alter vssel$k dc = 0
  alter vpdsel dc = 1
  alter vforce dc = $level
  alter rforce = 1
  op
  let share = abs(i(vforce) - imid)/ihalf
  let best = $share_max
  if share gt best
    set share_max = "$&share"
  end
  let best = $share_min
  if share lt best
    set share_min = "$&share"
  end

  alter rforce = 1e12
  alter vpdsel dc = 0
  alter vgsel$k dc = 0
end
let trim_share_pct = 100*$share_max
let trim_share_min_pct = 100*$share_min
let hold_max = $hold_max
let hold_min = $hold_min
print trim_share_pct trim_share_min_pct hold_max hold_min
.endc
.end
