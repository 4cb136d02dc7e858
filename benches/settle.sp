rinsetrim-dac full-scale step settling

* Full-scale steps 0 to 255 and back in the first WAKE slots, with the cells at
* their preset currents, between two slot boundaries each so the exchange of the
* cell under calibration does not move the final level. The code is registered
* on a CLK rising edge and reaches the output after the next falling edge, from
* which time is counted.

.include $ROOT/cells/rinsetrim_core.spice
.include $ROOT/build/sequence/timing.spice

* EN rises at 103 ns and clock n after it at 100 ns + n tck. Each step is registered on clock 1
* of a WAKE slot and held to the end of that slot.
.param tck=10n tslot={wake_clocks3*tck}
.param tfirst={100n + first_slot_clock*tck}
.param tup={tfirst + tslot + tck} tdown={tup + tslot} tstop={tdown + tslot - tck}
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tslot={tslot}
.csparam tstop={tstop}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u

* pins
vclk clkpin 0 pulse(0 {dvdd} 19.95n 100p 100p 4.9n 10n)
rclk clkpin clk 100
ven enpin 0 pwl(0 0 102.95n 0 103.05n {dvdd})
ren enpin en 1k
vrange rangepin 0 {dvdd}
rrange0 rangepin range0 1k
rrange1 rangepin range1 1k
* code 255 registered at tup, code 0 at tdown
vcode dcode 0 pwl(0 0 {tup-7.05n} 0 {tup-6.95n} {dvdd} {tdown-7.05n} {dvdd} {tdown-6.95n} 0)

* time points every 0.1 ns through both steps and a longer maximum step elsewhere, because a
* 0.1 ns maximum step over the whole run costs two and a half times as much
vgridup gridup 0 pwl(0.0n 0 0.1n 1m 0.2n 0 0.3n 1m 0.4n 0 0.5n 1m 0.6n 0 0.7n 1m
+ 0.8n 0 0.9n 1m 1.0n 0 1.1n 1m 1.2n 0 1.3n 1m 1.4n 0 1.5n 1m
+ 1.6n 0 1.7n 1m 1.8n 0 1.9n 1m 2.0n 0 2.1n 1m 2.2n 0 2.3n 1m
+ 2.4n 0 2.5n 1m 2.6n 0 2.7n 1m 2.8n 0 2.9n 1m 3.0n 0 3.1n 1m
+ 3.2n 0 3.3n 1m 3.4n 0 3.5n 1m 3.6n 0 3.7n 1m 3.8n 0 3.9n 1m
+ 4.0n 0 4.1n 1m 4.2n 0 4.3n 1m 4.4n 0 4.5n 1m 4.6n 0 4.7n 1m
+ 4.8n 0 4.9n 1m 5.0n 0 5.1n 1m 5.2n 0 5.3n 1m 5.4n 0 5.5n 1m
+ 5.6n 0 5.7n 1m 5.8n 0 5.9n 1m 6.0n 0 6.1n 1m 6.2n 0 6.3n 1m
+ 6.4n 0 6.5n 1m 6.6n 0 6.7n 1m 6.8n 0 6.9n 1m 7.0n 0 7.1n 1m
+ 7.2n 0 7.3n 1m 7.4n 0 7.5n 1m 7.6n 0 7.7n 1m 7.8n 0 7.9n 1m
+ 8.0n 0 8.1n 1m 8.2n 0 8.3n 1m 8.4n 0 8.5n 1m 8.6n 0 8.7n 1m
+ 8.8n 0 8.9n 1m 9.0n 0 9.1n 1m 9.2n 0 9.3n 1m 9.4n 0 9.5n 1m
+ 9.6n 0 9.7n 1m 9.8n 0 9.9n 1m 10.0n 0 10.1n 1m 10.2n 0 10.3n 1m
+ 10.4n 0 10.5n 1m 10.6n 0 10.7n 1m 10.8n 0 10.9n 1m 11.0n 0 11.1n 1m
+ 11.2n 0 11.3n 1m 11.4n 0 11.5n 1m 11.6n 0 11.7n 1m 11.8n 0 11.9n 1m
+ 12.0n 0 12.1n 1m 12.2n 0 12.3n 1m 12.4n 0 12.5n 1m 12.6n 0 12.7n 1m
+ 12.8n 0 12.9n 1m 13.0n 0 13.1n 1m 13.2n 0 13.3n 1m 13.4n 0 13.5n 1m
+ 13.6n 0 13.7n 1m 13.8n 0 13.9n 1m 14.0n 0 14.1n 1m 14.2n 0 14.3n 1m
+ 14.4n 0 14.5n 1m 14.6n 0 14.7n 1m 14.8n 0 14.9n 1m 15.0n 0) td={tup}
vgriddown grid gridup pwl(0.0n 0 0.1n 1m 0.2n 0 0.3n 1m 0.4n 0 0.5n 1m 0.6n 0 0.7n 1m
+ 0.8n 0 0.9n 1m 1.0n 0 1.1n 1m 1.2n 0 1.3n 1m 1.4n 0 1.5n 1m
+ 1.6n 0 1.7n 1m 1.8n 0 1.9n 1m 2.0n 0 2.1n 1m 2.2n 0 2.3n 1m
+ 2.4n 0 2.5n 1m 2.6n 0 2.7n 1m 2.8n 0 2.9n 1m 3.0n 0 3.1n 1m
+ 3.2n 0 3.3n 1m 3.4n 0 3.5n 1m 3.6n 0 3.7n 1m 3.8n 0 3.9n 1m
+ 4.0n 0 4.1n 1m 4.2n 0 4.3n 1m 4.4n 0 4.5n 1m 4.6n 0 4.7n 1m
+ 4.8n 0 4.9n 1m 5.0n 0 5.1n 1m 5.2n 0 5.3n 1m 5.4n 0 5.5n 1m
+ 5.6n 0 5.7n 1m 5.8n 0 5.9n 1m 6.0n 0 6.1n 1m 6.2n 0 6.3n 1m
+ 6.4n 0 6.5n 1m 6.6n 0 6.7n 1m 6.8n 0 6.9n 1m 7.0n 0 7.1n 1m
+ 7.2n 0 7.3n 1m 7.4n 0 7.5n 1m 7.6n 0 7.7n 1m 7.8n 0 7.9n 1m
+ 8.0n 0 8.1n 1m 8.2n 0 8.3n 1m 8.4n 0 8.5n 1m 8.6n 0 8.7n 1m
+ 8.8n 0 8.9n 1m 9.0n 0 9.1n 1m 9.2n 0 9.3n 1m 9.4n 0 9.5n 1m
+ 9.6n 0 9.7n 1m 9.8n 0 9.9n 1m 10.0n 0 10.1n 1m 10.2n 0 10.3n 1m
+ 10.4n 0 10.5n 1m 10.6n 0 10.7n 1m 10.8n 0 10.9n 1m 11.0n 0 11.1n 1m
+ 11.2n 0 11.3n 1m 11.4n 0 11.5n 1m 11.6n 0 11.7n 1m 11.8n 0 11.9n 1m
+ 12.0n 0 12.1n 1m 12.2n 0 12.3n 1m 12.4n 0 12.5n 1m 12.6n 0 12.7n 1m
+ 12.8n 0 12.9n 1m 13.0n 0 13.1n 1m 13.2n 0 13.3n 1m 13.4n 0 13.5n 1m
+ 13.6n 0 13.7n 1m 13.8n 0 13.9n 1m 14.0n 0 14.1n 1m 14.2n 0 14.3n 1m
+ 14.4n 0 14.5n 1m 14.6n 0 14.7n 1m 14.8n 0 14.9n 1m 15.0n 0) td={tdown}
rgrid grid 0 1k

* logic in Icarus, behind bridges with 100 ps edges and 1 kOhm outputs
.model tologic adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model fromlogic dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)
.model rinsetrim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rinsetrim_cosim.vvp"]
ain [ dcode dcode dcode dcode dcode dcode dcode dcode range1 range0 resetn clk ]
+ [qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 qrange1 qrange0 qresetn qclk] tologic
alogic [ qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 qrange1 qrange0 qresetn qclk ]
+ [ lready lpre lboost lrsel1 lrsel0 llsb3 llsb2 llsb1 llsb0 lsmp15 lsmp14 lsmp13 lsmp12 lsmp11 lsmp10 lsmp9 lsmp8 lsmp7
+ lsmp6 lsmp5 lsmp4 lsmp3 lsmp2 lsmp1 lsmp0 lcal15 lcal14 lcal13 lcal12 lcal11 lcal10 lcal9 lcal8
+ lcal7 lcal6 lcal5 lcal4 lcal3 lcal2 lcal1 lcal0 ldat15 ldat14 ldat13 ldat12 ldat11 ldat10 ldat9
+ ldat8 ldat7 ldat6 ldat5 ldat4 ldat3 ldat2 ldat1 ldat0 ] rinsetrim
aout [ lready lpre lboost lrsel1 lrsel0 llsb3 llsb2 llsb1 llsb0 lsmp15 lsmp14 lsmp13 lsmp12 lsmp11 lsmp10 lsmp9 lsmp8
+ lsmp7 lsmp6 lsmp5 lsmp4 lsmp3 lsmp2 lsmp1 lsmp0 lcal15 lcal14 lcal13 lcal12 lcal11 lcal10 lcal9
+ lcal8 lcal7 lcal6 lcal5 lcal4 lcal3 lcal2 lcal1 lcal0 ldat15 ldat14 ldat13 ldat12 ldat11 ldat10
+ ldat9 ldat8 ldat7 ldat6 ldat5 ldat4 ldat3 ldat2 ldat1 ldat0 ]
+ [ bready bpre bboost brsel1 brsel0 blsb3 blsb2 blsb1 blsb0 bsmp15 bsmp14 bsmp13 bsmp12 bsmp11 bsmp10 bsmp9 bsmp8 bsmp7
+ bsmp6 bsmp5 bsmp4 bsmp3 bsmp2 bsmp1 bsmp0 bcal15 bcal14 bcal13 bcal12 bcal11 bcal10 bcal9 bcal8
+ bcal7 bcal6 bcal5 bcal4 bcal3 bcal2 bcal1 bcal0 bdat15 bdat14 bdat13 bdat12 bdat11 bdat10 bdat9
+ bdat8 bdat7 bdat6 bdat5 bdat4 bdat3 bdat2 bdat1 bdat0 ] fromlogic
rbready bready ready 1k
rbpre bpre pre 1k
rbboost bboost bst 1k
rbrsel1 brsel1 rsel1 1k
rbrsel0 brsel0 rsel0 1k
rblsb3 blsb3 lsb3 1k
rblsb2 blsb2 lsb2 1k
rblsb1 blsb1 lsb1 1k
rblsb0 blsb0 lsb0 1k
rbsmp15 bsmp15 smp15 1k
rbsmp14 bsmp14 smp14 1k
rbsmp13 bsmp13 smp13 1k
rbsmp12 bsmp12 smp12 1k
rbsmp11 bsmp11 smp11 1k
rbsmp10 bsmp10 smp10 1k
rbsmp9 bsmp9 smp9 1k
rbsmp8 bsmp8 smp8 1k
rbsmp7 bsmp7 smp7 1k
rbsmp6 bsmp6 smp6 1k
rbsmp5 bsmp5 smp5 1k
rbsmp4 bsmp4 smp4 1k
rbsmp3 bsmp3 smp3 1k
rbsmp2 bsmp2 smp2 1k
rbsmp1 bsmp1 smp1 1k
rbsmp0 bsmp0 smp0 1k
rbcal15 bcal15 cal15 1k
rbcal14 bcal14 cal14 1k
rbcal13 bcal13 cal13 1k
rbcal12 bcal12 cal12 1k
rbcal11 bcal11 cal11 1k
rbcal10 bcal10 cal10 1k
rbcal9 bcal9 cal9 1k
rbcal8 bcal8 cal8 1k
rbcal7 bcal7 cal7 1k
rbcal6 bcal6 cal6 1k
rbcal5 bcal5 cal5 1k
rbcal4 bcal4 cal4 1k
rbcal3 bcal3 cal3 1k
rbcal2 bcal2 cal2 1k
rbcal1 bcal1 cal1 1k
rbcal0 bcal0 cal0 1k
rbdat15 bdat15 dat15 1k
rbdat14 bdat14 dat14 1k
rbdat13 bdat13 dat13 1k
rbdat12 bdat12 dat12 1k
rbdat11 bdat11 dat11 1k
rbdat10 bdat10 dat10 1k
rbdat9 bdat9 dat9 1k
rbdat8 bdat8 dat8 1k
rbdat7 bdat7 dat7 1k
rbdat6 bdat6 dat6 1k
rbdat5 bdat5 dat5 1k
rbdat4 bdat4 dat4 1k
rbdat3 bdat3 dat3 1k
rbdat2 bdat2 dat2 1k
rbdat1 bdat1 dat1 1k
rbdat0 bdat0 dat0 1k

xcore avdd dvdd 0 iref clk en rsel0 rsel1 bst ioutp ioutn dat0 dat1 dat2 dat3 dat4 dat5 dat6 dat7
+ dat8 dat9 dat10 dat11 dat12 dat13 dat14 dat15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10
+ cal11 cal12 cal13 cal14 cal15 smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12
+ smp13 smp14 smp15 lsb0 lsb1 lsb2 lsb3 pre vddl resetn rinsetrim_core
* the logic's rail load and the tile inputs
cvddl vddl 0 2p
ctilep ioutp 0 0.5p
ctilen ioutn 0 0.5p

* ngspice cuts trtol to 1 for the XSPICE devices; xtrtol keeps the default of 7
.options klu xtrtol=7
.control
save v(ioutp) v(ioutn)
tran 0.1n $&tstop 0 2.5n
set wr_singlescale=false
wrdata settle.wrdata v(ioutp) v(ioutn)

* levels at the end of each hold, just ahead of the falling edge
let high_at = tup + tslot - 15.5n
let low_at = tdown + tslot - 15.5n
meas tran vp_high find v(ioutp) at=$&high_at
meas tran vn_high find v(ioutn) at=$&high_at
meas tran vp_low find v(ioutp) at=$&low_at
meas tran vn_low find v(ioutn) at=$&low_at
let lsb_p = abs(vp_low - vp_high) / 255
let lsb_n = abs(vn_high - vn_low) / 255

* last time each side lies more than half an LSB from its final level within the
* period of the step, so the clock feedthrough of later edges is not counted
let err_p_up = abs(v(ioutp) - vp_high)
let err_n_up = abs(v(ioutn) - vn_high)
let err_p_down = abs(v(ioutp) - vp_low)
let err_n_down = abs(v(ioutn) - vn_low)
let band_p = lsb_p / 2
let band_n = lsb_n / 2
let up_start = tup + 5n
let up_end = tup + 14.5n
let down_start = tdown + 5n
let down_end = tdown + 14.5n
* last time point outside the band within each window, zero if none; a measure of the last crossing
* fails when a side never enters the band
let out_p_up = (err_p_up gt band_p) * (time ge up_start) * (time le up_end)
let out_n_up = (err_n_up gt band_n) * (time ge up_start) * (time le up_end)
let out_p_down = (err_p_down gt band_p) * (time ge down_start) * (time le down_end)
let out_n_down = (err_n_down gt band_n) * (time ge down_start) * (time le down_end)
let tp_up = vecmax(out_p_up * time)
let tn_up = vecmax(out_n_up * time)
let tp_down = vecmax(out_p_down * time)
let tn_down = vecmax(out_n_down * time)

* a side still outside the band at the end of the period has not settled in it,
* whatever its last crossing, so it counts the whole period
meas tran ep_up find err_p_up at=$&up_end
meas tran en_up find err_n_up at=$&up_end
meas tran ep_down find err_p_down at=$&down_end
meas tran en_down find err_n_down at=$&down_end
let open_p_up = ep_up gt band_p
let open_n_up = en_up gt band_n
let open_p_down = ep_down gt band_p
let open_n_down = en_down gt band_n

* from the falling edges after the registering edges
let settle_p_up = open_p_up * 9.5 + (1 - open_p_up) * (tp_up gt up_start) * (tp_up - up_start) * 1e9
let settle_n_up = open_n_up * 9.5 + (1 - open_n_up) * (tn_up gt up_start) * (tn_up - up_start) * 1e9
let settle_p_down = open_p_down * 9.5 + (1 - open_p_down) * (tp_down gt down_start) * (tp_down - down_start) * 1e9
let settle_n_down = open_n_down * 9.5 + (1 - open_n_down) * (tn_down gt down_start) * (tn_down - down_start) * 1e9
let time_ns = max(max(settle_p_up, settle_n_up), max(settle_p_down, settle_n_down))
let lsb_mv = (lsb_p + lsb_n) * 500
print settle_p_up settle_n_up settle_p_down settle_n_down lsb_mv time_ns
.endc

.end
