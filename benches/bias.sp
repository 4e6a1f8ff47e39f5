raktia bias: vbn filter corner and settling after a supply ramp
* ------------------------------------------------------------------------------
* bias.sp    vbn filter corner and start-up settling
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Steady copy
* ------------------------------------------------------------------------------
* The steady copy gives the final vbn and the filter corner. Its rst_n is high,
* so the bypass is open as in normal operation.
vdd_dc    vdd_dc  0        {vdd}
ibias_dc  vdd_dc  ibias_dc dc 1u ac 1
xbias_dc  ibias_dc vdd_dc vbn_dc vdd_dc 0 bias_tree
xota_dc   vdd_dc  vbn_dc   0 0 sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7  as=8.7  pd=60.58 ps=60.58
xbuf_dc   vdd_dc  vbn_dc   0 0 sky130_fd_pr__nfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Ramp copy
* ------------------------------------------------------------------------------
vdd       vdd     0        pwl(0 0 10u {vdd})
ibias     vdd     ibias    pwl(0 0 10u 1u)
vrstn     rsts    0        pwl(0 0 12u 0 12.005u {vdd})
rrstn     rsts    rst_n    1k
xbias     ibias   rst_n    vbn vdd 0 bias_tree
xota      vdd     vbn      0 0 sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7  as=8.7  pd=60.58 ps=60.58
xbuf      vdd     vbn      0 0 sky130_fd_pr__nfet_01v8 w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* fc_khz is the -3 dB corner of vbn over the diode voltage. settle_us is the
* time from the start of the supply ramp after which vbn stays within 1 mV of
* its final value, about 2% of a tail current. error_mv is the distance left at
* 35 us, the first sample of frame 1 with rst_n released at 12 us.
.control
set num_threads=1

op
let vbn_final = v(vbn_dc)

ac dec 20 10 10meg
let ratio_db = db(v(vbn_dc) / v(ibias_dc))
let corner_db = ratio_db[0] - 3
meas ac corner_hz when ratio_db=corner_db

tran 50n 60u
let error = abs(v(vbn) - op1.vbn_final)
meas tran settle_s when error=1e-3 cross=last
meas tran error_v find error at=35u

let fc_khz   = ac1.corner_hz / 1e3
let settle_us = settle_s * 1e6
let error_mv = error_v * 1e3
let vbn_v    = op1.vbn_final
echo "fc_khz = $&fc_khz"
echo "settle_us = $&settle_us"
echo "error_mv = $&error_mv"
echo "vbn_v = $&vbn_v"
.endc
.end
