raktia model: the core's step from vref to vpre after reset, at 0 nA
* ------------------------------------------------------------------------------
* core.sp    integration loop settling after rst falls
* ------------------------------------------------------------------------------
.include cells/core.spice

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* The phases follow a frame from 0 nA: rst falls and clamp closes at 5 us,
* sample closes at 6 us and clamp opens at 7 us (the first sample), so v3
* follows what CDS keeps of the step until the second sample at 15 us.
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vrefsrc vrs    0      0.64
rref    vrs    vref   10k
vpsrc   vps    0      0.85
rpre    vps    vpre   10k
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k
vrst    rst    0      pwl(0 {vdd} 5u {vdd} 5.0003u 0)
vclamp  clamp  0      pwl(0 0 5u 0 5.0003u {vdd} 7u {vdd} 7.0003u 0)
vsample sample 0      pwl(0 0 6u 0 6.0003u {vdd})
vsol    sol    0      0.64
rsol    sol    el     100k
cdl     el     inn    0.5p

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xbias ibias vdd vbn vdd 0 bias_tree
xcore inn vref v1 rst vpre vbn vdd 0 core
xcds  v1 v3 vclamp clamp sample vdd 0 cds_sampler

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.options method=gear klu
.control
set num_threads=1
tran 5n 15u 0 10n
write core.raw v(v1) v(v3) v(vcs)
.endc
.end
