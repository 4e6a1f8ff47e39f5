raktia model: OTA input error against its output, and its input capacitance
* ------------------------------------------------------------------------------
* ota.sp    OTA transfer through a closed DC loop
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
ibias   vdd   vbn   1u

* vbn from a diode like the bias tree's own, as in the ota bench
xdiode  vbn   vbn   0     0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrefsrc vrs   0     0.64
rref    vrs   inp   10k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xota  gate inp out vbn vdd 0 sg sg ota
vcin  gate inn dc 0 ac 0
cout  out 0 1f

* DC loop: out settles at vref + vshift, and the 1 GOhm and 1 F hold inn for
* the AC run
vshift  out  fb   dc 0.21
rloop   fb   inn  1g
cloop   inn  0    1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* out from 0.35 to 1.35 V, which holds v1's ramps at +-6 nA from vpre
.options reltol=1e-6 vntol=1e-10 abstol=1e-14 itl1=500 itl2=500
.control
set num_threads=1
set wr_singlescale
dc vshift -0.29 0.71 0.01
write ota.raw v(out) v(inn) v(inp)

* input capacitance at vpre, with the output held
alter vshift dc = 0.21
alter cout = 1
alter vcin ac = 1
ac lin 1 1meg 1meg
let c_in = -imag(i(vcin)) / (2 * 3.141592653589793 * 1e6)
let c_in_ff = 1e15 * c_in
echo "ota_in_ff = $&c_in_ff"
.endc
.end
