raktia sampler: attenuation and switch injection of the CDS sampler
* ------------------------------------------------------------------------------
* sampler.sp    CDS sampler attenuation and switch injection
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* in stands for v1 at vref. The phases run as at the channel's two samples:
*   1 us    sample closes while clamp holds v2
*   3 us    clamp opens (first sample)
*   5 us    in steps 0.2 V in 50 ns
*   8 us    sample opens (second sample)
vdd     vdd    0      {vdd}
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 100
vin     in     0      pwl(0 0.64 5u 0.64 5.05u 0.84)
vclamp  clamp  0      pwl(0 {vdd} 3u {vdd} 3.0003u 0)
vsample sample 0      pwl(0 0 1u 0 1.0003u {vdd} 8u {vdd} 8.0003u 0)

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* cload stands for the buffer's input.
xdut  in out vclamp clamp sample vdd 0 cds_sampler
cload out 0 5f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Every level is read 0.1 us before the next edge, after it has settled.
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 10u 0 5n

meas tran clamped  find v(out) at=2.9u
meas tran held     find v(out) at=4.9u
meas tran stepped  find v(out) at=7.9u
meas tran released find v(out) at=9.9u
meas tran in_low   find v(in)  at=4.9u
meas tran in_high  find v(in)  at=7.9u

let a_s = (stepped - held) / (in_high - in_low)
let clamp_injection_mv  = (held - clamped) * 1e3
let sample_injection_mv = (released - stepped) * 1e3
echo "a_s = $&a_s"
echo "clamp_injection_mv = $&clamp_injection_mv"
echo "sample_injection_mv = $&sample_injection_mv"
.endc
.end
