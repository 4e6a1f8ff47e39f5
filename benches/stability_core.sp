raktia stability_core: loop gains of the drawn core with its next stage as bench loads
* ------------------------------------------------------------------------------
* stability_core.sp    drawn core loop margins, bench loads
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* vclamp comes through 100 Ohm, because an array shares it and every channel
* then sees it stiff.
vdd     vdd  0     {vdd}
ibias   vdd  vbn   1u
xdiode  vbn  vbn   0    0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrefsrc vrs  0     0.64
rref    vrs  inp   10k
vpsrc   vps  0     0.85
rpre    vps  vpre  10k
vclsrc  vcs  0     {0.5*vdd}
rclamp  vcs  vclamp 100
vsol    sol  0     0.64
rsol    sol  el    100k
cdl     el   x     0.5p
vrst    rst    0   {vdd}

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* The core is built from its two blocks here, so that the probe can sit between
* the OTA gate and the rest of inn. 1 GOhm from inn to v1 gives the integration
* state a DC operating point and is invisible above 10 Hz. vhold sets that
* point to v1 = vpre, where the series TG is weakest.
xota  y inp v1 vbn vdd 0 sx sy ota
xint  x v1 rst vpre vdd 0 integrator
vhold v1 hold 0
rdc   hold x 1g

* The sampler as bench parts: C2 from v1 to v2, the clamp TG as 5 kOhm to the
* reference in cycles 5 and 6, and the sample TG into C_H with the buffer's
* input from cycle 6 on. Both switches are open in reset.
cc2      v1   v2     4.4p
rclampsw v2   vclamp 1e12
rsamplesw v2  v3     1e12
cch      v3   0      240f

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

* reset state, rst closed, clamp and sample open
op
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
alter rclampsw = 5k
alter rsamplesw = 5k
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
alter rclampsw = 1e12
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
