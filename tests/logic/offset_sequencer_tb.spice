* offset bench's sequencer, the RTL in Icarus through d_cosim
* ------------------------------------------------------------------------------
* offset_sequencer_tb.spice    phase edges and levels of the offset bench's
*                              sequencer, with the bridges of benches/offset.sp
* ------------------------------------------------------------------------------
.param vdd=1.8

* Clock and reset, as in the offset bench
vclk     clk_src   0   pulse(0 1.8 0.5u 5n 5n 495n 1u)
vrst     rstn_src  0   pwl(0 0 2u 0 2.005u 1.8)
rclk     clk_src   clk     1k
rrst     rstn_src  rst_n   1k

* Range and detector latch, as in tests/logic/phase_sequencer_tb.spice
vrange0  range0    0   pwl(0 0 10.75u 0 10.755u 1.8 30.75u 1.8 30.755u 0
+                          60.75u 0 60.755u 1.8)
vrange1  range1    0   pwl(0 1.8 10.75u 1.8 10.755u 0 60.75u 0 60.755u 1.8)
vtrip    trip      0   pwl(0 0 12.75u 0 12.755u 1.8 18.75u 1.8 18.755u 0
+                          55.75u 0 55.755u 1.8 59.75u 1.8 59.755u 0
+                          63.75u 0 63.755u 1.8 67.75u 1.8 67.755u 0)

* Device under test, with the bridges of the offset bench
aclkin  [clk rst_n range0 range1 trip] [dclk drst_n drange0 drange1 dtrip] tologic
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
aseq    [dclk drst_n drange0 drange1 dtrip] [~drst dclamp dsample dvalid dover] sequencer
.model sequencer d_cosim simulation="ivlng" delay=0.35n sim_args=["@VVP@"]
aphase  [drst dclamp dsample dvalid dover] [rst clamp sample valid over] tophase
.model tophase dac_bridge out_low=0 out_high={vdd} t_rise=0.25n t_fall=0.25n

* Output loads
crst     rst       0   5f
cclamp   clamp     0   5f
csample  sample    0   5f
cvalid   valid     0   5f
cover    over      0   5f

.save v(rst) v(clamp) v(sample) v(valid) v(over)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 74u
wrdata @DATA@ v(rst) v(clamp) v(sample) v(valid) v(over)
quit
.endc

.end
