raktia startup: supply ramp, reset release and the first good frame
* ------------------------------------------------------------------------------
* startup.sp    ready time after a supply ramp
* ------------------------------------------------------------------------------
.include cells/channel.spice

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd    0      pwl(0 0 10u {vdd})
ibias   vdd    ibias  pwl(0 0 10u 1u)
vrefsrc vrs    0      pwl(0 0 10u 0.64)
rref    vrs    vref   10k
vpsrc   vps    0      pwl(0 0 10u 0.85)
rpre    vps    vpre   10k
vclsrc  vcs    0      pwl(0 0 10u {0.5*vdd})
rclamp  vcs    vclamp 10k
vclk    clks   0      pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk    clks   clk    1k
vrstn   rsts   0      pwl(0 0 12u 0 12.005u {vdd})
rrstn   rsts   rst_n  1k
vrange0 range0 0      0
vrange1 range1 0      0

* Step guide. The kit's logic cells carry no junction areas, so ngspice can
* cross a clock edge in one long step and let a flip-flop race through. This
* unconnected source puts a breakpoint every 0.25 ns in the first 5 ns after
* each clock edge, and tran holds the step to 10 ns elsewhere.
vguide  guide  0      pwl(0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1
+                         2n 0 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1
+                         4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 500n 0) r=0 td=0.5u

* Bench electrode. Frames 0 to 2 and 4 at +3 nA, frame 3 at -3 nA to show a response.
vsol    sol    0      pwl(0 0 10u 0.64)
rsol    sol    el     100k
cdl     el     iin    0.5p
ifar    el     iin    pwl(0 3n 59u 3n 59.005u -3n 75u -3n 75.005u 3n)

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut iin vref vpre vclamp ibias clk rst_n range0 range1 out valid over vdd 0 channel
cadc out 0 2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.options method=gear klu
.control
set num_threads=1
save v(out) v(vclamp)
tran 20n 98u 0 10n
write startup.raw v(out) v(vclamp)
.endc
.end
