raktia noise: phase-by-phase .noise with the sampled kT/C terms, an estimate
.include cells/core.spice
* ------------------------------------------------------------------------------
* noise.sp    input noise estimate, 1 Hz to 1 kHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* Bench resistors are noiseless, so the figure is the channel's own. Each phase
* source holds its .noise state as its DC value and two frames of the sequence
* for the gain transient, with +6 nA in frame 0 and -6 nA in frame 1.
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
* Blocks as in the channel, with v3 at the top so that its capacitance can be
* probed. 1 GOhm from inn to v1 (noiseless) gives the integration state a DC
* operating point with v1 at vpre, and is lifted for the transient.
xbias ibias vdd vbn vdd 0 bias_tree
xcore inn inp v1 rst vpre vbn vdd 0 core
vhold v1 hold 0.21
rdc   hold inn 1g noisy=0
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler
xbuf  v3 out vbn vdd 0 buffer
* The detector loads v1 as in the channel. Its loop reset drives a load
* alone, because its latch has no defined state in an operating point.
xover v1 vpre rst clamp sample vbn trip rst_loop vdd 0 overrange
ctrip trip 0 2f
cloop rst_loop 0 15f
cadc  out 0 2p

* ------------------------------------------------------------------------------
* Read of a sample
* ------------------------------------------------------------------------------
* The held value is a_b v3 at the second sample edge plus g times the
* follower's lag there (a_b v3 - out), because the buffer pair's charge settles
* onto C_H after the edge, less what the first sample kept of v1 8 us before
* (v1 through the sampler and the buffer). The sample switch's own noise on v3
* is in the first part, so it stands for the sampled kT/C on C_H. The
* controlled sources form (1 + g) a_b v3 - g out and a copy of v1 for a second
* line; their gains are set below, once a_b, g and the transfer are measured.
* No source loads the circuit.
esum     sum_a  0     v3    0 0
esumlag  sum    sum_a out   0 0
eint     di_in  0     v1    0 0
rint_in  di_in  di_a  1k noisy=0
tint     di_a   0     di_b  0 z0=1k td=8u
rint     di_b   0     1k noisy=0

* ------------------------------------------------------------------------------
* Read error in hold
* ------------------------------------------------------------------------------
* A read is out in cycle 5 of the next frame, 6.5 us after the sample edge, so
* its error is out(t) - a_b v3(t - 6.5 us). The lossless line delays a copy of
* v3 by that much for .noise. Its source's gain is set to 2 a_b below, because
* the matched line halves what it carries.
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

* integration: the AC gain at 10 kHz for comparison, and v1 to out
alter ifar ac = 1
ac lin 1 10k 10k
write noise_gain_ac.raw v(out) v(v1)
let through = 2 * mag(v(out) / v(v1))
set through_gain = $&through
alter ifar ac = 0

* just after the first sample: clamp open, sample closed, probe C2 + C_H + C_p
alter iprobe ac = 1
ac lin 1 100k 100k
write noise_clamp_c.raw v(v3)

* hold: sample open, probe C_H + C_p and the buffer's gain a_b
alter iprobe ac = 0
alter vsamps dc = 0
op
alter iprobe ac = 1
ac lin 1 100k 100k
write noise_hold_c.raw v(v3) v(out)
let follow = mag(v(out) / v(v3))
set follow_gain = $&follow
alter iprobe ac = 0
let line_gain = 2 * $follow_gain
alter ehold gain = $&line_gain

* hold: the read error, on a grid fine enough for the delay's ripple where
* the spectrum holds most of its power
op
noise v(out, dl_b) ifar dec 40 1 100k
setplot previous
write noise_hold_low.raw onoise_spectrum
noise v(out, dl_b) ifar lin 1991 100k 20meg
setplot previous
write noise_hold_mid.raw onoise_spectrum
noise v(out, dl_b) ifar dec 40 20meg 1g
setplot previous
write noise_hold_high.raw onoise_spectrum

* gain: two frames at +6 and -6 nA, read in cycle 5 of the frames after them;
* g from what v3 moves after each second sample edge against the lag there.
* v3 is taken at the end of that cycle, once the lag has settled and before rst
* steps v1, because the sampler's v2-to-out coupling carries that step onto v3
* as a signal term of the gain, not of the lag.
alter ehold gain = 0
alter rdc = 1e15
alter vrsts dc = $supply_level
alter vsamps dc = 0
option method=gear
tran 5n 38u 0 5n
write noise_gain.raw v(out) v(v3)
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
set lag_level = $&lag_gain

* integration: the read of a sample, (1 + g) a_b v3 - g out against v1 8 us
* before through the sampler and buffer, for every source of the integration
* state at once
alter rdc = 1g
alter vrsts dc = 0
alter vsamps dc = $supply_level
let sum_gain = (1 + $lag_level) * $follow_gain
let lag_term = -$lag_level
alter esum gain = $&sum_gain
alter esumlag gain = $&lag_term
alter eint gain = $through_gain
op
noise v(sum, di_b) ifar dec 40 1 100k
setplot previous
write noise_integrate_low.raw onoise_spectrum
noise v(sum, di_b) ifar lin 1991 100k 20meg
setplot previous
write noise_integrate_mid.raw onoise_spectrum
noise v(sum, di_b) ifar dec 40 20meg 1g
setplot previous
write noise_integrate_high.raw onoise_spectrum
.endc
.end
