raktia noise check: frames with seeded sources at inp and the buffer tail
.include cells/core.spice
.include buffer_tail.spice
.include sources.spice
* ------------------------------------------------------------------------------
* frames.sp    transient side of the transient noise check
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* Frames repeat every 16 us: rst in cycles 0 to 4, clamp in cycles 5 and 6,
* sample in cycles 6 to 14. sources.spice holds vinj (inr to inp) and itail
* (tail to ground) as seeded PWL, written for each run.
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vrefsrc vrs    0      0.64
rref    vrs    inr    10k
vpsrc   vps    0      0.85
rpre    vps    vpre   10k
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k
vsol    sol    0      0.64
rsol    sol    el     100k
cdl     el     inn    0.5p
ifar    el     inn    0
vrsts   rsts   0      pulse({vdd} 0 5u 5n 5n 10.995u 16u)
rrst    rsts   rst    1k
vclamps clamps 0      pulse(0 {vdd} 5u 5n 5n 1.995u 16u)
rclp    clamps clamp  1k
vsamps  samps  0      pulse(0 {vdd} 6u 5n 5n 8.995u 16u)
rsmp    samps  sample 1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xbias ibias vdd vbn vdd 0 bias_tree
xcore inn inp v1 rst vpre vbn vdd 0 core
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 tail buffer_tail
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
save v(out) v(vclamp) v(v3)
tran $STEP $STOP 0 $STEP
write frames.raw v(out) v(vclamp) v(v3)
.endc
.end
