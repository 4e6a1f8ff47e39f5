raktia noise: phase-by-phase .noise with the sampled kT/C terms, an estimate
.include cells/core.spice
* ------------------------------------------------------------------------------
* noise.sp    input noise estimate, 1 Hz to 1 kHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* Bench resistors are noiseless, so the figure is the channel's own.
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vrefsrc vrs    0      0.64
rref    vrs    inp    10k noisy=0
vpsrc   vps    0      0.85
rpre    vps    vpre   10k noisy=0
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k noisy=0
vsol    sol    0      0.64
rsol    sol    el     100k noisy=0
cdl     el     inn    0.5p
ifar    el     inn    dc 0 ac 0
iprobe  0      v3     dc 0 ac 0
vrst    rst    0      0
vclamp  clamp  0      0
vsample sample 0      {vdd}

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* Blocks as in the channel, with v3 at the top so that its capacitance can be
* probed. 1 GOhm from inn to v1 (noiseless) gives the integration state a DC
* operating point with v1 at vpre.
xbias ibias vdd vbn vdd 0 bias_tree
xcore inn inp v1 rst vpre vbn vdd 0 core
vhold v1 hold 0.21
rdc   hold inn 1g noisy=0
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 buffer
cadc  out 0 2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
op

* integration: OTA noise at v1, and the conversion gain at 10 kHz
noise v(v1) ifar dec 40 1 1g
setplot previous
write noise_integrate.raw onoise_spectrum
alter ifar ac = 1
ac lin 1 10k 10k
write noise_gain.raw v(out) v(v1)
alter ifar ac = 0

* just after the first sample: clamp open, sample closed, probe C2 + C_H + C_p
alter iprobe ac = 1
ac lin 1 100k 100k
write noise_clamp_c.raw v(v3)

* hold: sample open, probe C_H + C_p; then the buffer's own error (out - v3)
* on 2 pF, and the held node itself
alter iprobe ac = 0
alter vsample dc = 0
op
alter iprobe ac = 1
ac lin 1 100k 100k
write noise_hold_c.raw v(v3) v(out)
alter iprobe ac = 0
noise v(out,v3) ifar dec 40 1 1g
setplot previous
write noise_buffer.raw onoise_spectrum
noise v(v3) ifar dec 40 1 1g
setplot previous
write noise_held.raw onoise_spectrum
.endc
.end
