calibration loop gain of one msb cell in sample mode, Tian's double injection

* trim is the current pushed into the bus, so the memory carries its mid-trim
* current plus trim (use -1.6u and 1.6u for the ends of the range)
.param trim=0
* bus load besides this cell: wire and the CAL pins of 15 idle cells
.param cbus=130f

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 20u

vpd pd 0 0
vpdb pdb 0 {dvdd}
* RANGE 3 unless swept
.param range=3
vrange0 range0 0 {dvdd*(range - 2*floor(range/2))}
vrange1 range1 0 {dvdd*floor(range/2)}
vpre pre 0 0
vsmp smp 0 {dvdd}

* start-up boost off, as in RUN
xbias iref pd pdb 0 range0 range1 vbn vbc vpre vswh vswl avdd dvdd 0 bias_gen
xref vbn vbc pd pdb pre cal avdd 0 cal_ref
* wire
cwire cal 0 {cbus}
itrim 0 cal dc {trim}

* GP carries the return current in place of GC, because the OUTP pin is the only
* place where the loop can be opened outside the cell. The two switches are alike.
xcell vswh vswl vswl smp pre pd vbn vbc vpre outp outn cal dvdd 0 msb_cell
von outn 0 1.3

* loop break
vbreak outp cal dc 0 ac 1
ibreak 0 cal dc 0 ac 0

.control
save cal outp xcell.hold vbreak#branch
op
* sample switch resistance at zero drain-source voltage, the limit of a small dc step
let ron = 1/@m.xcell.xs.msky130_fd_pr__nfet_01v8_lvt[gds]
* hold capacitance: memory gate, mim, dummy and switch channels
let cgate = @m.xcell.xm.msky130_fd_pr__nfet_01v8_lvt[cgg] + @c.xcell.xch.c1[capacitance]
let chold = cgate + @m.xcell.xd.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xcell.xs.msky130_fd_pr__nfet_01v8_lvt[cgg]
let vhold = v(xcell.hold)
let imem = @m.xcell.xm.msky130_fd_pr__nfet_01v8_lvt[id]

ac dec 40 10k 10g
let tv = -v(outp)/v(cal)
let hold_gain = mag(v(xcell.hold)/v(cal))
meas ac fhold when hold_gain=0.7071 fall=1
alter @vbreak[acmag]=0
alter @ibreak[acmag]=1
ac dec 40 10k 10g
let ti = -i(vbreak)/(1+i(vbreak))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf when tmag=1 fall=1
meas ac phase_ugf find tph when tmag=1 fall=1
let dc_gain_db = 20*log10(tmag[0])
let phase_low_deg = tph[0]

* gain margin at the first point where the phase reaches -180 degrees, or at the last point if none does
let gain_margin_db = -20*log10(tmag[length(tmag) - 1])
let index = length(tph) - 1
while index > 0
  if tph[index] le -180
    let gain_margin_db = -20*log10(tmag[index])
  end
  let index = index - 1
end

* a reversed loop reads about 270 degrees of margin, so the sign and gain at low frequency decide first
let phase_margin_deg = 180 + phase_ugf
if abs(phase_low_deg) ge 20 or dc_gain_db le 20
  let phase_margin_deg = -1
end
let ugf_hz = ugf
let ron_ohm = op1.ron
let ron_c_ns = 1e9*op1.ron*op1.chold
let chold_ff = 1e15*op1.chold
let hold_pole_ns = 1e9/(2*pi*ac1.fhold)
let tau_ns = 1e9/(2*pi*ugf)
let vhold_v = op1.vhold
let imem_ua = 1e6*op1.imem
print phase_margin_deg phase_low_deg gain_margin_db ugf_hz ron_ohm ron_c_ns chold_ff hold_pole_ns tau_ns dc_gain_db vhold_v imem_ua
.endc
.end
