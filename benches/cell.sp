one msb cell: preset, calibrate against cal_ref, then hold 4 us on OUTP

* trim is pushed into the bus beside the reference and read by the probe with it,
* so the memory carries its mid-trim current plus trim
.param trim=0
* bus load besides the two cells: wire and the CAL pins of 14 idle cells
.param cbus=126f
.param tr=100p

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 20u

* logic and power_ctl outputs, 1 kohm source resistance
* PD stays low, so the run starts from the powered-up operating point. The drivers
* get their own short power-down pulse to clear their registers, and the long
* preset lets VBN recover from both cells turning on.
vpd pd 0 0
vpdb pdb 0 {dvdd}
vpddrv pddrvi 0 pwl(0 {dvdd} 10n {dvdd} {10n+tr} 0)
rpddrv pddrvi pddrv 1k
vpdbdrv pdbdrvi 0 pwl(0 0 10n 0 {10n+tr} {dvdd})
rpdbdrv pdbdrvi pdbdrv 1k
vrange0 range0 0 {dvdd}
vrange1 range1 0 {dvdd}
vpre prei 0 pwl(0 {dvdd} 1015n {dvdd} {1015n+tr} 0)
rpre prei pre 1k
vsmp smpi 0 pwl(0 0 1025n 0 {1025n+tr} {dvdd} 1115n {dvdd} {1115n+tr} 0)
rsmp smpi smp 1k
vsmpnext smpnexti 0 pwl(0 0 1145n 0 {1145n+tr} {dvdd})
rsmpnext smpnexti smpnext 1k

* drivers, retimed on CLKB rising
* cell: GN from 20 ns, GC from 1015 ns, GP from 1135 ns
* next cell takes the bus at 1135 ns, so the bus is never left open, as in a slot change
vclkb clkbi 0 pwl(0 0 20n 0 {20n+tr} {dvdd} 25n {dvdd} {25n+tr} 0
+ 1015n 0 {1015n+tr} {dvdd} 1020n {dvdd} {1020n+tr} 0
+ 1135n 0 {1135n+tr} {dvdd} 1140n {dvdd} {1140n+tr} 0)
rclkb clkbi clkb 1k
vd di 0 pwl(0 0 1120n 0 {1120n+tr} {dvdd})
rd di d 1k
vc ci 0 pwl(0 0 1000n 0 {1000n+tr} {dvdd} 1120n {dvdd} {1120n+tr} 0)
rc ci c 1k
vdnext dnext 0 0
vcnext cnexti 0 pwl(0 0 1120n 0 {1120n+tr} {dvdd})
rcnext cnexti cnext 1k

* start-up boost off, as in RUN
xbias iref pd pdb 0 range0 range1 vbn vbc vpre vswh vswl avdd dvdd 0 bias_gen
xref vbn vbc pd pdb pre calref avdd 0 cal_ref
vprobe calref cal 0
* wire
cwire cal 0 {cbus}
itrim 0 calref dc {trim}

xdrv d c clkb pddrv pdbdrv vswh vswl gp gn gc dvdd 0 unit_driver
xcell gp gn gc smp pre pd vbn vbc vpre outp outn cal dvdd 0 msb_cell
xdrvnext dnext cnext clkb pddrv pdbdrv vswh vswl gpnext gnnext gcnext dvdd 0 unit_driver
xnext gpnext gnnext gcnext smpnext pre pd vbn vbc vpre outp outn cal dvdd 0 msb_cell
vop outp 0 1.3
von outn 0 1.3

.control
save cal vop#branch vprobe#branch xcell.x xcell.hold
tran 0.2n 5.15u 0 2n
meas tran iref_cal avg i(vprobe) from=1105n to=1115n
meas tran icell_start avg i(vop) from=1150n to=1160n
meas tran icell_end avg i(vop) from=5140n to=5150n
meas tran iref_end avg i(vprobe) from=5140n to=5150n
meas tran vx_cal avg v(xcell.x) from=1105n to=1115n
meas tran vx_run avg v(xcell.x) from=1150n to=1160n
meas tran vcal find v(cal) at=1115n
meas tran vhold find v(xcell.hold) at=1115n
let err_lsb = (-icell_start - iref_cal)/2u
let droop_lsb = abs(icell_end - icell_start)/2u
* cell against the reference once both have settled, the next cell holding the bus
let err_end_lsb = (-icell_end - iref_end)/2u
let iref_ua = 1e6*iref_cal
let icell_ua = -1e6*icell_start
print err_lsb droop_lsb err_end_lsb vx_cal vx_run vcal vhold iref_ua icell_ua
.endc
.end
