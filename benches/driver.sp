Driver bench: power_ctl, a unit_driver and an lsb_driver, an msb cell and the lsb segment

* supplies, the drivers and power_ctl behind their own current probes
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vdvddx dvddx 0 {dvdd}
vmpc dvdd dvddpc 0
vma dvdd dvdda 0
vmb dvdd dvddb 0

* reference and range 3
vrs refsup 0 {vdd}
iref refsup iref 20u
vr0 range0 0 {dvdd}
vr1 range1 0 {dvdd}

* logic outputs through the 1 kohm bridge resistance, 100 ps edges
* CLK runs 24 cycles and stops low, EN falls at 260 ns and rises at 1000 ns
* D and C change 0.5 ns after CLK rises, and sit at half supply in power-down as if floating
vclk clki 0 pulse(0 {dvdd} 10n 100p 100p 4.9n 10n 24)
rclk clki clk 1k
ven eni 0 pwl(0 {dvdd} 260n {dvdd} 260.1n 0 1000n 0 1000.1n {dvdd})
ren eni en 1k
vd di 0 pwl(0 0 20.5n 0 20.6n {dvdd} 30.5n {dvdd} 30.6n 0 70.5n 0 70.6n {dvdd} 100.5n {dvdd} 100.6n 0
+ 110.5n 0 110.6n {dvdd} 120.5n {dvdd} 120.6n 0 130.5n 0 130.6n {dvdd} 140.5n {dvdd} 140.6n 0
+ 150.5n 0 150.6n {dvdd} 160.5n {dvdd} 160.6n 0 170.5n 0 170.6n {dvdd} 180.5n {dvdd} 180.6n 0
+ 190.5n 0 190.6n {dvdd} 200.5n {dvdd} 200.6n 0 210.5n 0 210.6n {dvdd} 220.5n {dvdd} 220.6n 0
+ 258n 0 258.1n {dvdd/2} 998n {dvdd/2} 998.1n 0)
rda di da 1k
rdb di db 1k
vc ci 0 pwl(0 0 40.5n 0 40.6n {dvdd} 60.5n {dvdd} 60.6n 0 80.5n 0 80.6n {dvdd} 90.5n {dvdd} 90.6n 0
+ 200.5n 0 200.6n {dvdd} 210.5n {dvdd} 210.6n 0 258n 0 258.1n {dvdd/2} 998n {dvdd/2} 998.1n 0)
rca ci ca 1k

* logic rail, about 9 pF of cells and decap, loaded with 1 mA from 205 ns to 245 ns
xcl vddl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5
il vddl 0 pwl(0 0 205n 0 207n 1m 243n 1m 245n 0)

xpower clk en clkb pd pdb vddl resetn dvddpc 0 power_ctl
* start-up boost off, as in RUN
xbias iref pd pdb 0 range0 range1 vbn vbc vpre vswh vswl avdd dvddx 0 bias_gen

* low-swing rails to each driver through current probes
vmha vswh vswha 0
vmhb vswh vswhb 0

* unit driver a on an msb cell held at its preset trim, lsb driver b on bit 3 of the lsb segment
xa da ca clkb pd pdb vswha vswl gp gn gc dvdda 0 unit_driver
xb db clkb vswhb vswl gpl gnl dvddb 0 lsb_driver
xcell gp gn gc 0 dvddx pd vbn vbc vpre outp outn cal dvddx 0 msb_cell
* calibration bus held near the memory gate level
vcal cal 0 0.55
xlsb vswl vswl vswl gpl vswh vswh vswh gnl vbn vbc outp outn 0 lsb_segment
xload outp outn avdd 0 load

* clock inputs of the other 15 unit drivers (2.94 um of nfet and 2.52 um of hvt pfet gate each) and 3 lsb drivers (2.1 um of each)
xeqn 0 clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=60
xeqp dvdd clkb dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=52
* about 40 analog clamp gates on PD and PDB
xclpd 0 pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30
xclpdb 0 pdb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* wire
cwclk clkb 0 100f
cwpd pd 0 100f
cwpdb pdb 0 100f
cwgp gp 0 10f
cwgn gn 0 10f
cwgc gc 0 10f
cwgpl gpl 0 10f
cwgnl gnl 0 10f

.control
save clk en clkb gp gn gc gpl gnl vswh vswl vddl resetn xcell.x i(vmpc) i(vma) i(vmb) i(vmha) i(vmhb)
tran 20p 1080n 0 50p

* rails and x before the first edge
meas tran vh0 find v(vswh) at=20n
meas tran vl0 find v(vswl) at=20n
meas tran x0 find v(xcell.x) at=20n
meas tran dv find v(en) at=20n
let mid = (vh0 + vl0)/2
let clkmid = dv/2
set mid = "$&mid"
set clkmid = "$&clkmid"
print vh0 vl0 x0

* clock edge at the CLK pin to the switch gates crossing mid-swing, and the level where they cross
meas tran tc0 when v(clk)=$clkmid fall=1 from=24n to=29n
meas tran tu0 when v(gp)=$mid rise=1 from=24n to=29n
meas tran td0 when v(gn)=$mid fall=1 from=24n to=29n
meas tran vx0 find v(gp) when v(gp)=v(gn) cross=1 from=24n to=29n
meas tran tc1 when v(clk)=$clkmid fall=1 from=34n to=39n
meas tran tu1 when v(gn)=$mid rise=1 from=34n to=39n
meas tran td1 when v(gp)=$mid fall=1 from=34n to=39n
meas tran vx1 find v(gn) when v(gn)=v(gp) cross=1 from=34n to=39n
meas tran tc2 when v(clk)=$clkmid fall=1 from=44n to=49n
meas tran tu2 when v(gc)=$mid rise=1 from=44n to=49n
meas tran td2 when v(gn)=$mid fall=1 from=44n to=49n
meas tran vx2 find v(gc) when v(gc)=v(gn) cross=1 from=44n to=49n
meas tran tc3 when v(clk)=$clkmid fall=1 from=64n to=69n
meas tran tu3 when v(gn)=$mid rise=1 from=64n to=69n
meas tran td3 when v(gc)=$mid fall=1 from=64n to=69n
meas tran vx3 find v(gn) when v(gn)=v(gc) cross=1 from=64n to=69n
meas tran tc4 when v(clk)=$clkmid fall=1 from=84n to=89n
meas tran tu4 when v(gc)=$mid rise=1 from=84n to=89n
meas tran td4 when v(gp)=$mid fall=1 from=84n to=89n
meas tran vx4 find v(gc) when v(gc)=v(gp) cross=1 from=84n to=89n
meas tran tc5 when v(clk)=$clkmid fall=1 from=94n to=99n
meas tran tu5 when v(gp)=$mid rise=1 from=94n to=99n
meas tran td5 when v(gc)=$mid fall=1 from=94n to=99n
meas tran vx5 find v(gp) when v(gp)=v(gc) cross=1 from=94n to=99n
meas tran tc6 when v(clk)=$clkmid fall=1 from=24n to=29n
meas tran tu6 when v(gpl)=$mid rise=1 from=24n to=29n
meas tran td6 when v(gnl)=$mid fall=1 from=24n to=29n
meas tran vx6 find v(gpl) when v(gpl)=v(gnl) cross=1 from=24n to=29n
meas tran tc7 when v(clk)=$clkmid fall=1 from=34n to=39n
meas tran tu7 when v(gnl)=$mid rise=1 from=34n to=39n
meas tran td7 when v(gpl)=$mid fall=1 from=34n to=39n
meas tran vx7 find v(gnl) when v(gnl)=v(gpl) cross=1 from=34n to=39n
let tclk_sw_ns = 0
let cross_v = 10
let t = 1e9*(tu0 - tc0)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td0 - tc0)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx0 < cross_v
  let cross_v = vx0
end
let t = 1e9*(tu1 - tc1)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td1 - tc1)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx1 < cross_v
  let cross_v = vx1
end
let t = 1e9*(tu2 - tc2)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td2 - tc2)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx2 < cross_v
  let cross_v = vx2
end
let t = 1e9*(tu3 - tc3)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td3 - tc3)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx3 < cross_v
  let cross_v = vx3
end
let t = 1e9*(tu4 - tc4)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td4 - tc4)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx4 < cross_v
  let cross_v = vx4
end
let t = 1e9*(tu5 - tc5)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td5 - tc5)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx5 < cross_v
  let cross_v = vx5
end
let t = 1e9*(tu6 - tc6)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td6 - tc6)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx6 < cross_v
  let cross_v = vx6
end
let t = 1e9*(tu7 - tc7)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
let t = 1e9*(td7 - tc7)
if t > tclk_sw_ns
  let tclk_sw_ns = t
end
if vx7 < cross_v
  let cross_v = vx7
end
let cross_frac = (cross_v - vl0)/(vh0 - vl0)

* dip of x of the msb cell while the data toggles, and the largest glitch of an idle output when C and D
* change together
meas tran xmin min v(xcell.x) from=100n to=200n
let x_dip_mv = 1000*(x0 - xmin)
meas tran gn205 max v(gn) from=205n to=209n
meas tran gn215 max v(gn) from=215n to=219n
let glitch_mv = 1000*(gn205 - vl0)
if gn215 - vl0 > glitch_mv/1000
  let glitch_mv = 1000*(gn215 - vl0)
end

* supply current with data toggling every cycle, scaled from two drivers to 20
meas tran ipc avg i(vmpc) from=100n to=200n
meas tran ia avg i(vma) from=100n to=200n
meas tran ib avg i(vmb) from=100n to=200n
meas tran iha avg i(vmha) from=100n to=200n
meas tran ihb avg i(vmhb) from=100n to=200n
let idd_ua = 1e6*(ipc + 10*(ia + ib + iha + ihb))

* header drop at 1 mA
meas tran vddl1m find v(vddl) at=240n
let vddl_drop_mv = 1000*(dv - vddl1m)

* power-down current from DVDD, EN low and CLK stopped
* the rails are clamped by bias_gen, so the charge left on the switch gates drains to VSS and is not counted
meas tran ppc avg i(vmpc) from=900n to=990n
meas tran pa avg i(vma) from=900n to=990n
meas tran pb avg i(vmb) from=900n to=990n
let ipd_ua = 1e6*(ppc + 10*(pa + pb))

* reset release after EN rises
meas tran ten when v(en)=$clkmid rise=1 from=990n to=1080n
meas tran trn when v(resetn)=$clkmid rise=1 from=990n to=1080n
meas tran vddl_at_reset find v(vddl) when v(resetn)=$clkmid rise=1 from=990n to=1080n
let treset_ns = 1e9*(trn - ten)

print tclk_sw_ns cross_v cross_frac x_dip_mv glitch_mv idd_ua ipd_ua vddl_drop_mv treset_ns vddl_at_reset
.endc
.end
