raktia stability: loop gain of the reset and integration loops by double injection
* ------------------------------------------------------------------------------
* stability.sp    reset and integration loop phase margins
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* vclamp comes through 100 Ohm, because an array shares it and every channel
* then sees it stiff.
vdd     vdd  0     {vdd}
ibias   vdd  ibias 1u
vrefsrc vrs  0     0.64
rref    vrs  inp   10k
vpsrc   vps  0     0.85
rpre    vps  vpre  10k
vclsrc  vcs  0     {0.5*vdd}
rclamp  vcs  vclamp 100
* The electrode is 0.5 pF of double layer in series with the solution's
* resistance. The reset loop's margin depends on that resistance, so it is
* a parameter: 100 kOhm as in every bench, swept with --at rsol=...
.param rsol=100k
vsol    sol  0     0.64
rsol    sol  el    {rsol}
cdl     el   x     0.5p
vrst    rst    0   {vdd}
vclamp  clamp  0   0
vsample sample 0   0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* The core is built from its two blocks here, so that the probe can sit between
* the OTA gate and the rest of inn. 1 GOhm from inn to v1 gives the integration
* state a DC operating point and is invisible above 10 Hz. vhold sets that
* point to v1 = vpre, where the series TG is weakest.
xbias ibias vdd vbn vdd 0 bias_tree
xota  y inp v1 vbn vdd 0 sx sy ota
xint  x v1 rst vpre vdd 0 integrator
vhold v1 hold 0
rdc   hold x 1g
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 buffer
* The detector loads v1 as in the channel. Its loop reset drives a load
* alone, because its latch has no defined state in an operating point.
xover v1 vpre rst clamp sample vbn trip rst_loop vdd 0 overrange
ctrip trip 0 2f
cloop rst_loop 0 15f
cadc  out 0 2p

* Tian probe: vtian carries the voltage injection, itian the current injection
vtian x y dc 0 ac 0
itian 0 x dc 0 ac 0

* Tian probe of the servo loop, between the sense inverter's output sx and the
* PMOS tail's gate sy, which the core joins
vtians sx sy dc 0 ac 0
itians 0  sx dc 0 ac 0

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1

* reset state, rst closed and clamp open
op
let supply = v(vdd)
set supply_level = $&supply
alter vtian ac = 1
alter itian ac = 0
ac dec 20 10 1g
write stability_reset_v.raw v(x) i(vtian)
alter vtian ac = 0
alter itian ac = 1
ac dec 20 10 1g
write stability_reset_i.raw v(x) i(vtian)
alter itian ac = 0

* servo loop in the reset state
alter vtians ac = 1
ac dec 20 10 1g
write stability_servo_v.raw v(sx) i(vtians)
alter vtians ac = 0
alter itians ac = 1
ac dec 20 10 1g
write stability_servo_i.raw v(sx) i(vtians)
alter itians ac = 0

* integration in cycle 6, rst open, clamp and sample closed: C2 on vclamp
alter vrst dc = 0
alter vclamp dc = $supply_level
alter vsample dc = $supply_level
alter vhold dc = 0.21
op
alter vtian ac = 1
alter itian ac = 0
ac dec 20 10 1g
write stability_settle_v.raw v(x) i(vtian)
alter vtian ac = 0
alter itian ac = 1
ac dec 20 10 1g
write stability_settle_i.raw v(x) i(vtian)
alter itian ac = 0

* integration state, rst and clamp open, sample closed
alter vclamp dc = 0
op
alter vtian ac = 1
alter itian ac = 0
ac dec 20 10 1g
write stability_integrate_v.raw v(x) i(vtian)
alter vtian ac = 0
alter itian ac = 1
ac dec 20 10 1g
write stability_integrate_i.raw v(x) i(vtian)
.endc
.end
