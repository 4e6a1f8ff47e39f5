raktia test: ideal channel record at 47 MOhm
* ------------------------------------------------------------------------------
* channel_staircase.cir    ideal channel record at 47 MOhm
* ------------------------------------------------------------------------------

* Held output, one step per frame at the end of cycle 14
vout    out     0  pwl(0 0.9
+                      32.5u 0.9    32.51u 1.182
+                      48.5u 1.182  48.51u 1.088
+                      64.5u 1.088  64.51u 0.994
+                      80.5u 0.994  80.51u 0.9
+                      96.5u 0.9    96.51u 0.806
+                      112.5u 0.806 112.51u 0.712
+                      128.5u 0.712 128.51u 0.618)

* Clamp 0.47 mV above mid-scale, 10 pA of offset at 47 MOhm
vclamp  vclamp  0  dc 0.90047

* Integrator output, a straight ramp from vpre at cycle 5 of every frame
vramp   xdut.xfront.v1 0  pulse(0.85 0.41 6.5u 11u 5n 0 16u)

* Supply with 10 uA of static load and 20 uA in cycles 2 to 5 of every frame
vdd     vdd     0  dc 1.8
rload   vdd     0  180k
iload   vdd     0  pulse(0 20u 3.5u 10n 10n 3.99u 16u)

.control
set num_threads=1
tran 0.2u 140u
write channel.raw v(out) v(vclamp) v(vdd) i(vdd) v(xdut.xfront.v1)
.endc
.end
