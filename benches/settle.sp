rinsetrim-dac full-scale step settling

* Full-scale steps 0 to 255 and back in the first WAKE slots, with the cells at
* their preset currents, between two slot boundaries each so the exchange of the
* cell under calibration does not move the final level. The code is registered
* on a CLK rising edge and reaches the output after the next falling edge, from
* which time is counted.

.include $ROOT/cells/rinsetrim_core.spice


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
* code 255 registered at 860 ns, code 0 at 980 ns
vcode dcode 0 pwl(0 0 852.95n 0 853.05n {dvdd} 972.95n {dvdd} 973.05n 0)

* time points every 0.1 ns through both steps and a longer maximum step elsewhere, because a
* 0.1 ns maximum step over the whole run costs two and a half times as much
vgrid grid 0 pwl(0 0
+ 860.0n 0 860.1n 1m 860.2n 0 860.3n 1m 860.4n 0 860.5n 1m 860.6n 0 860.7n 1m
+ 860.8n 0 860.9n 1m 861.0n 0 861.1n 1m 861.2n 0 861.3n 1m 861.4n 0 861.5n 1m
+ 861.6n 0 861.7n 1m 861.8n 0 861.9n 1m 862.0n 0 862.1n 1m 862.2n 0 862.3n 1m
+ 862.4n 0 862.5n 1m 862.6n 0 862.7n 1m 862.8n 0 862.9n 1m 863.0n 0 863.1n 1m
+ 863.2n 0 863.3n 1m 863.4n 0 863.5n 1m 863.6n 0 863.7n 1m 863.8n 0 863.9n 1m
+ 864.0n 0 864.1n 1m 864.2n 0 864.3n 1m 864.4n 0 864.5n 1m 864.6n 0 864.7n 1m
+ 864.8n 0 864.9n 1m 865.0n 0 865.1n 1m 865.2n 0 865.3n 1m 865.4n 0 865.5n 1m
+ 865.6n 0 865.7n 1m 865.8n 0 865.9n 1m 866.0n 0 866.1n 1m 866.2n 0 866.3n 1m
+ 866.4n 0 866.5n 1m 866.6n 0 866.7n 1m 866.8n 0 866.9n 1m 867.0n 0 867.1n 1m
+ 867.2n 0 867.3n 1m 867.4n 0 867.5n 1m 867.6n 0 867.7n 1m 867.8n 0 867.9n 1m
+ 868.0n 0 868.1n 1m 868.2n 0 868.3n 1m 868.4n 0 868.5n 1m 868.6n 0 868.7n 1m
+ 868.8n 0 868.9n 1m 869.0n 0 869.1n 1m 869.2n 0 869.3n 1m 869.4n 0 869.5n 1m
+ 869.6n 0 869.7n 1m 869.8n 0 869.9n 1m 870.0n 0 870.1n 1m 870.2n 0 870.3n 1m
+ 870.4n 0 870.5n 1m 870.6n 0 870.7n 1m 870.8n 0 870.9n 1m 871.0n 0 871.1n 1m
+ 871.2n 0 871.3n 1m 871.4n 0 871.5n 1m 871.6n 0 871.7n 1m 871.8n 0 871.9n 1m
+ 872.0n 0 872.1n 1m 872.2n 0 872.3n 1m 872.4n 0 872.5n 1m 872.6n 0 872.7n 1m
+ 872.8n 0 872.9n 1m 873.0n 0 873.1n 1m 873.2n 0 873.3n 1m 873.4n 0 873.5n 1m
+ 873.6n 0 873.7n 1m 873.8n 0 873.9n 1m 874.0n 0 874.1n 1m 874.2n 0 874.3n 1m
+ 874.4n 0 874.5n 1m 874.6n 0 874.7n 1m 874.8n 0 874.9n 1m 875.0n 0 980.0n 0
+ 980.1n 1m 980.2n 0 980.3n 1m 980.4n 0 980.5n 1m 980.6n 0 980.7n 1m 980.8n 0
+ 980.9n 1m 981.0n 0 981.1n 1m 981.2n 0 981.3n 1m 981.4n 0 981.5n 1m 981.6n 0
+ 981.7n 1m 981.8n 0 981.9n 1m 982.0n 0 982.1n 1m 982.2n 0 982.3n 1m 982.4n 0
+ 982.5n 1m 982.6n 0 982.7n 1m 982.8n 0 982.9n 1m 983.0n 0 983.1n 1m 983.2n 0
+ 983.3n 1m 983.4n 0 983.5n 1m 983.6n 0 983.7n 1m 983.8n 0 983.9n 1m 984.0n 0
+ 984.1n 1m 984.2n 0 984.3n 1m 984.4n 0 984.5n 1m 984.6n 0 984.7n 1m 984.8n 0
+ 984.9n 1m 985.0n 0 985.1n 1m 985.2n 0 985.3n 1m 985.4n 0 985.5n 1m 985.6n 0
+ 985.7n 1m 985.8n 0 985.9n 1m 986.0n 0 986.1n 1m 986.2n 0 986.3n 1m 986.4n 0
+ 986.5n 1m 986.6n 0 986.7n 1m 986.8n 0 986.9n 1m 987.0n 0 987.1n 1m 987.2n 0
+ 987.3n 1m 987.4n 0 987.5n 1m 987.6n 0 987.7n 1m 987.8n 0 987.9n 1m 988.0n 0
+ 988.1n 1m 988.2n 0 988.3n 1m 988.4n 0 988.5n 1m 988.6n 0 988.7n 1m 988.8n 0
+ 988.9n 1m 989.0n 0 989.1n 1m 989.2n 0 989.3n 1m 989.4n 0 989.5n 1m 989.6n 0
+ 989.7n 1m 989.8n 0 989.9n 1m 990.0n 0 990.1n 1m 990.2n 0 990.3n 1m 990.4n 0
+ 990.5n 1m 990.6n 0 990.7n 1m 990.8n 0 990.9n 1m 991.0n 0 991.1n 1m 991.2n 0
+ 991.3n 1m 991.4n 0 991.5n 1m 991.6n 0 991.7n 1m 991.8n 0 991.9n 1m 992.0n 0
+ 992.1n 1m 992.2n 0 992.3n 1m 992.4n 0 992.5n 1m 992.6n 0 992.7n 1m 992.8n 0
+ 992.9n 1m 993.0n 0 993.1n 1m 993.2n 0 993.3n 1m 993.4n 0 993.5n 1m 993.6n 0
+ 993.7n 1m 993.8n 0 993.9n 1m 994.0n 0 994.1n 1m 994.2n 0 994.3n 1m 994.4n 0
+ 994.5n 1m 994.6n 0 994.7n 1m 994.8n 0 994.9n 1m 995.0n 0)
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
tran 0.1n 1090n 0 2.5n
set wr_singlescale=false
wrdata settle.wrdata v(ioutp) v(ioutn)

* levels at the end of each hold, just ahead of the falling edge
meas tran vp_high find v(ioutp) at=964.5n
meas tran vn_high find v(ioutn) at=964.5n
meas tran vp_low find v(ioutp) at=1084.5n
meas tran vn_low find v(ioutn) at=1084.5n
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
* last time point outside the band within each window, zero if none; a measure of the last crossing
* fails when a side never enters the band
let out_p_up = (err_p_up gt band_p) * (time ge 865n) * (time le 874.5n)
let out_n_up = (err_n_up gt band_n) * (time ge 865n) * (time le 874.5n)
let out_p_down = (err_p_down gt band_p) * (time ge 985n) * (time le 994.5n)
let out_n_down = (err_n_down gt band_n) * (time ge 985n) * (time le 994.5n)
let tp_up = vecmax(out_p_up * time)
let tn_up = vecmax(out_n_up * time)
let tp_down = vecmax(out_p_down * time)
let tn_down = vecmax(out_n_down * time)

* a side still outside the band at the end of the period has not settled in it,
* whatever its last crossing, so it counts the whole period
meas tran ep_up find err_p_up at=874.5n
meas tran en_up find err_n_up at=874.5n
meas tran ep_down find err_p_down at=994.5n
meas tran en_down find err_n_down at=994.5n
let open_p_up = ep_up gt band_p
let open_n_up = en_up gt band_n
let open_p_down = ep_down gt band_p
let open_n_down = en_down gt band_n

* falling edges after the registering edges at 860 ns and 980 ns
let settle_p_up = open_p_up * 9.5 + (1 - open_p_up) * (tp_up gt 865n) * (tp_up - 865n) * 1e9
let settle_n_up = open_n_up * 9.5 + (1 - open_n_up) * (tn_up gt 865n) * (tn_up - 865n) * 1e9
let settle_p_down = open_p_down * 9.5 + (1 - open_p_down) * (tp_down gt 985n) * (tp_down - 985n) * 1e9
let settle_n_down = open_n_down * 9.5 + (1 - open_n_down) * (tn_down gt 985n) * (tn_down - 985n) * 1e9
let time_ns = max(max(settle_p_up, settle_n_up), max(settle_p_down, settle_n_down))
let lsb_mv = (lsb_p + lsb_n) * 500
print settle_p_up settle_n_up settle_p_down settle_n_down lsb_mv time_ns
.endc

.end
