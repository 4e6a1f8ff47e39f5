raktia steps: full-scale steps in both loop states and a servo step
* ------------------------------------------------------------------------------
* steps.sp    large-signal settling of the core loops
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* vref steps by 20 mV at 2 us in the first reset, which moves the trip point
* that the servo holds the rails to.
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vrefsrc vrs    0      pwl(0 0.64 2u 0.64 2.005u 0.66)
rref    vrs    inp    10k
vpsrc   vps    0      0.85
rpre    vps    vpre   10k
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k

* Phases of two frames, as the sequencer gives them: rst until 5 us, clamp
* from 5 to 7 us, sample from 6 to 15 us, and the same 16 us later.
vrsts   rsts   0      pwl(0 {vdd} 5u {vdd} 5.005u 0 16u 0 16.005u {vdd} 21u {vdd} 21.005u 0 32u 0 32.005u {vdd})
rrst    rsts   rst    1k
vclps   clps   0      pwl(0 0 5u 0 5.005u {vdd} 7u {vdd} 7.005u 0 21u 0 21.005u {vdd} 23u {vdd} 23.005u 0)
rclp    clps   clamp  1k
vsmps   smps   0      pwl(0 0 6u 0 6.005u {vdd} 15u {vdd} 15.005u 0 22u 0 22.005u {vdd} 31u {vdd} 31.005u 0)
rsmp    smps   sample 1k

* Bench electrode: +6 nA ramps v1 down in frame 0, -6 nA up in frame 1.
vsol    sol    0      0.64
rsol    sol    el     100k
cdl     el     inn    0.5p
ifar    el     inn    pwl(0 6n 15.5u 6n 15.505u -6n)

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xbias ibias vdd vbn vdd 0 bias_tree
xota  inn inp v1 vbn vdd 0 sg sg ota
xint  inn v1 rst vpre vdd 0 integrator
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 buffer
* The detector loads v1 as in the channel. Its loop reset drives a load
* alone, because its latch has no defined state in an operating point.
xover v1 vpre rst clamp sample vbn trip rst_loop vdd 0 overrange
ctrip trip 0 2f
cloop rst_loop 0 15f
cadc  out 0 2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.options method=gear klu
.control
set num_threads=1
save v(v1) v(inp) v(xota.ptop)
tran 5n 36u 0 5n
write steps.raw v(v1) v(inp) v(xota.ptop)
.endc
.end
