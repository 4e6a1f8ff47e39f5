raktia offset: input offset at 0 nA with the gain of the same run
* ------------------------------------------------------------------------------
* offset.sp    input offset under mismatch
* ------------------------------------------------------------------------------
.include cells/channel.spice

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vrefsrc vrs    0      0.6
rref    vrs    vref   10k
vpsrc   vps    0      0.85
rpre    vps    vpre   10k
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k
vclk    clks   0      pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk    clks   clk    1k
vrstn   rsts   0      pwl(0 0 2u 0 2.005u {vdd})
rrstn   rsts   rst_n  1k

* Step guide. The kit's logic cells carry no junction areas, so ngspice can
* cross a clock edge in one long step and let a flip-flop race through. This
* unconnected source puts a breakpoint every 0.25 ns in the first 5 ns after
* each clock edge, and tran holds the step to 10 ns elsewhere. A guide at 0.5 ns
* and 20 ns gave the same offset without mismatch but lost a counter bit in a
* third of the mismatch draws.
vguide  guide  0      pwl(0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1
+                         2n 0 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1
+                         4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 500n 0) r=0 td=0.5u

* Bench electrode. Frame 0 is at 0 nA and frame 1 at +6 nA.
vsol    sol    0      0.6
rsol    sol    el     100k
cdl     el     iin    0.5p
ifar    el     iin    pwl(0 0 17u 0 17.005u 6n)

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut iin vref vpre vclamp ibias clk rst_n out valid vdd 0 channel
cadc out 0 2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.options method=gear klu
.control
set num_threads=1
save v(out) v(vclamp)
tran 20n 40u 0 10n
write offset.raw v(out) v(vclamp)
.endc
.end
