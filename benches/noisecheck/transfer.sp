raktia noise check: transfers of the injected sources, AC and .noise
.include cells/core.spice
.include buffer_tail.spice
* ------------------------------------------------------------------------------
* transfer.sp    estimator side of the transient noise check
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* The bench of benches/noise.sp with two injection points: vinj in series with
* the OTA's inp, and itail across the buffer's tail device. The phase sources
* hold the integration state as their DC values.
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vrefsrc vrs    0      0.64
rref    vrs    inr    10k noisy=0
vinj    inr    inp    dc 0 ac 0
vpsrc   vps    0      0.85
rpre    vps    vpre   10k noisy=0
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k noisy=0
vsol    sol    0      0.64
rsol    sol    el     100k noisy=0
cdl     el     inn    0.5p
ifar    el     inn    dc 0 ac 0
iprobe  0      v3     dc 0 ac 0
vrsts   rsts   0      dc 0
rrst    rsts   rst    1k noisy=0
vclamps clamps 0      dc 0
rclp    clamps clamp  1k noisy=0
vsamps  samps  0      dc {vdd}
rsmp    samps  sample 1k noisy=0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* 1 GOhm from inn to v1 (noiseless) sets v1 at vpre in the integration state,
* as in the noise bench.
xbias ibias vdd vbn vdd 0 bias_tree
xcore inn inp v1 rst vpre vbn vdd 0 core
vhold v1 hold 0.21
rdc   hold inn 1g noisy=0
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 tail buffer_tail
cadc  out 0 2p
itail tail 0 dc 0 ac 0

* ------------------------------------------------------------------------------
* Read error in hold
* ------------------------------------------------------------------------------
* out(t) - a_b v3(t - 6.5 us) through the noise bench's matched line, whose
* source gain is set to 2 a_b in hold.
ehold    dl_in  0 v3   0 0
rline_in dl_in  dl_a   1k noisy=0
tline    dl_a   0 dl_b 0 z0=1k td=6.5u
rline    dl_b   0      1k noisy=0

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let tail_gm = @m.xbuf.xtail.msky130_fd_pr__nfet_01v8[gm]
print tail_gm

* integration: the OTA's noise referred to vinj, and vinj's transfer to v1
noise v(v1) vinj dec 100 1 1g
setplot previous
write check_inp_noise.raw inoise_spectrum onoise_spectrum
alter vinj ac = 1
ac dec 100 1 1g
write check_inp_ac.raw v(v1) v(v3) v(out)
alter vinj ac = 0

* integration: the estimator's v1 to out at 10 kHz
alter ifar ac = 1
ac lin 1 10k 10k
write check_gain_ac.raw v(out) v(v1)
alter ifar ac = 0

* hold: a_b from the buffer at 100 kHz, then the read error per ampere of itail
alter vsamps dc = 0
op
alter iprobe ac = 1
ac lin 1 100k 100k
write check_hold_c.raw v(v3) v(out)
let follow = 2 * mag(v(out) / v(v3))
alter iprobe ac = 0
alter ehold gain = $&follow
op
alter itail ac = 1
ac dec 100 1 100k
write check_tail_low.raw v(out) v(dl_b) v(v3)
ac lin 20000 100k 100meg
write check_tail_mid.raw v(out) v(dl_b) v(v3)
ac dec 100 100meg 1g
write check_tail_high.raw v(out) v(dl_b) v(v3)
.endc
.end
