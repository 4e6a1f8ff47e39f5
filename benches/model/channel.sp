raktia model: short transistor channel at -6, 0 and +6 nA
* ------------------------------------------------------------------------------
* channel.sp    short transistor channel for the model's comparison
* ------------------------------------------------------------------------------
.include cells/front.spice

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ibias   vdd    ibias  1u
vrefsrc vrs    0      0.64
rref    vrs    vref   10k
vpsrc   vps    0      0.85
rpre    vps    vpre   10k
vclsrc  vcs    0      {0.5*vdd}
rclamp  vcs    vclamp 10k
vclk    clks   0      pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk    clks   clk    1k
vrstn   rsts   0      pwl(0 0 2u 0 2.005u {vdd})
rrstn   rsts   rst_n  1k
vrange0 range0 0      0
vrange1 range1 0      0

* Bench electrode. Frame f's current starts in cycle 15 of frame f-1.
vsol    sol    0      0.64
rsol    sol    el     100k
cdl     el     iin    0.5p
ifar    el     iin    pwl(0 -6n 17u -6n 17.005u 0 33u 0 33.005u 6n)

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut iin vref vpre vclamp ibias rst_n rst clamp sample trip out vdd 0 front
cadc out 0 2p

* The sequencer runs as its RTL in Icarus, as in the offset bench. raktia.blocks
* copies the .vvp into the run folder, and raktia.model checks the log and the
* edges of v(sample).
aclkin  [clk rst_n range0 range1 trip] [dclk drst_n drange0 drange1 dtrip] tologic
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
aseq    [dclk drst_n drange0 drange1 dtrip] [~drst dclamp dsample dvalid dover] sequencer
.model sequencer d_cosim simulation="ivlng" delay=0.35n
+ sim_args=["$ROOT/build/logic/offset_sequencer.vvp"]
aphase  [drst dclamp dsample dvalid dover] [rst clamp sample valid over] tophase
.model tophase dac_bridge out_low=0 out_high={vdd} t_rise=0.25n t_fall=0.25n
cvalid  valid 0 5f
cover   over  0 5f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.options method=gear klu
.control
set num_threads=1
save v(out) v(vclamp) v(xdut.v1) v(sample)
tran 20n 56u 0 10n
write channel.raw v(out) v(vclamp) v(xdut.v1) v(sample)
.endc
.end
