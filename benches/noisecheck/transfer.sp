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
* hold the integration state as their DC values and the noise bench's two
* frames for g, with +6 nA in frame 0 and -6 nA in frame 1.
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
ifar    el     inn    dc 0 ac 0 pwl(0 6n 15.5u 6n 15.505u -6n)
iprobe  0      v3     dc 0 ac 0
vrsts   rsts   0      dc 0      pwl(0 {vdd} 5u {vdd} 5.005u 0 16u 0 16.005u {vdd} 21u {vdd} 21.005u 0 32u 0 32.005u {vdd})
rrst    rsts   rst    1k noisy=0
vclamps clamps 0      dc 0      pwl(0 0 5u 0 5.005u {vdd} 7u {vdd} 7.005u 0 21u 0 21.005u {vdd} 23u {vdd} 23.005u 0)
rclp    clamps clamp  1k noisy=0
vsamps  samps  0      dc {vdd}  pwl(0 0 6u 0 6.005u {vdd} 15u {vdd} 15.005u 0 22u 0 22.005u {vdd} 31u {vdd} 31.005u 0)
rsmp    samps  sample 1k noisy=0

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* 1 GOhm from inn to v1 (noiseless) sets v1 at vpre in the integration state,
* as in the noise bench, and is lifted for the transient.
xbias ibias vdd vbn vdd 0 bias_tree
xcore inn inp v1 rst vpre vbn vdd 0 core
vhold v1 hold 0.21
rdc   hold inn 1g noisy=0
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 tail buffer_tail
* The detector loads v1 as in the channel. Its loop reset drives a load
* alone, because its latch has no defined state in an operating point.
xover v1 vpre rst clamp sample vbn trip rst_loop vdd 0 overrange
ctrip trip 0 2f
cloop rst_loop 0 15f
cadc  out 0 2p
itail tail 0 dc 0 ac 0

* ------------------------------------------------------------------------------
* Tail gm
* ------------------------------------------------------------------------------
* A second buffer with its tail pinned at the first one's level reads the tail
* device's gm as the current through vpin per volt on its gate. Device probes
* do not reach an extracted cell.
vgm   vbn_gm vbn   dc 0
vin_gm in_gm 0     dc 0.9
xgm   in_gm out_gm vbn_gm vdd 0 tail_gm buffer_tail
vpin  tail_gm 0    dc 0.3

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
let supply = v(vdd)
set supply_level = $&supply
let tail_level = v(tail)
let input_level = v(v3)
alter vpin dc = $&tail_level
alter vin_gm dc = $&input_level
dc vgm -1m 1m 1m
let tail_gm = (i(vpin)[0] - i(vpin)[2]) / 2m
print tail_gm

* integration: the OTA's noise referred to vinj
noise v(v1) vinj dec 100 1 1g
setplot previous
write check_inp_noise.raw inoise_spectrum onoise_spectrum

* integration: each source to v1, v3 and out
alter vinj ac = 1
ac dec 100 1 1g
write check_inp_ac.raw v(v1) v(v3) v(out)
alter vinj ac = 0
alter itail ac = 1
ac dec 100 1 1g
write check_tail_ac.raw v(v1) v(v3) v(out)
alter itail ac = 0

* integration: the noise bench's v1 to out at 10 kHz
alter ifar ac = 1
ac lin 1 10k 10k
write check_gain_ac.raw v(out) v(v1)
alter ifar ac = 0

* clamp: each source to v1 and v3 with clamp and sample closed, where the
* first sample takes the charge on C2
alter vclamps dc = $supply_level
op
alter vinj ac = 1
ac dec 100 1 1g
write check_clamp_inp_ac.raw v(v1) v(v3)
alter vinj ac = 0
alter itail ac = 1
ac dec 100 1 1g
write check_clamp_tail_ac.raw v(v1) v(v3)
alter itail ac = 0
alter vclamps dc = 0

* hold: a_b from the buffer at 100 kHz
alter vsamps dc = 0
op
alter iprobe ac = 1
ac lin 1 100k 100k
write check_hold_c.raw v(v3) v(out)
let follow = mag(v(out) / v(v3))
set follow_gain = $&follow
alter iprobe ac = 0
let line_gain = 2 * $follow_gain
alter ehold gain = $&line_gain

* hold: each source to the read error, on the noise bench's fine middle grid
op
alter itail ac = 1
ac dec 100 1 100k
write check_hold_tail_low.raw v(out) v(dl_b)
ac lin 20000 100k 100meg
write check_hold_tail_mid.raw v(out) v(dl_b)
ac dec 100 100meg 1g
write check_hold_tail_high.raw v(out) v(dl_b)
alter itail ac = 0
alter vinj ac = 1
ac dec 100 1 100k
write check_hold_inp_low.raw v(out) v(dl_b)
ac lin 20000 100k 100meg
write check_hold_inp_mid.raw v(out) v(dl_b)
ac dec 100 100meg 1g
write check_hold_inp_high.raw v(out) v(dl_b)
alter vinj ac = 0

* gain: the noise bench's two frames and its g, from what v3 moves after each
* second sample edge against the follower's lag there, up to the end of that
* cycle, as in the noise bench
alter ehold gain = 0
alter rdc = 1e15
alter vrsts dc = $supply_level
alter vsamps dc = 0
option method=gear
tran 5n 38u 0 5n
meas tran edge_v3_0 find v(v3) at=14.99u
meas tran edge_out_0 find v(out) at=14.99u
meas tran read_v3_0 find v(v3) at=15.95u
meas tran edge_v3_1 find v(v3) at=30.99u
meas tran edge_out_1 find v(out) at=30.99u
meas tran read_v3_1 find v(v3) at=31.95u
let moved = (read_v3_1 - edge_v3_1) - (read_v3_0 - edge_v3_0)
let lagged = ($follow_gain * edge_v3_1 - edge_out_1) - ($follow_gain * edge_v3_0 - edge_out_0)
let lag_gain = moved / lagged
echo "edge_lag_gain = $&lag_gain"
.endc
.end
