* phase_sequencer transistor-level check at tt
* ------------------------------------------------------------------------------
* phase_sequencer_tb.spice    phase edges of the synthesised sequencer
* ------------------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@
.temp 27
.options method=gear

* Supplies
vdd      vdd       0   1.8
vss      vss       0   0

* Clock and reset
vclk     clk_src   0   pulse(0 1.8 0.5u 5n 5n 495n 1u)
vrst     rstn_src  0   pwl(0 0 2u 0 2.005u 1.8)
rclk     clk_src   clk     1k
rrst     rstn_src  rst_n   1k

* Range and detector latch
* Codes 2, 1, 0 and 3 from the release, each change 0.25 us before an edge.
* trip spans the starts of frames 1 and 3 and lies inside frame 2.
vrange0  range0    0   pwl(0 0 10.75u 0 10.755u 1.8 30.75u 1.8 30.755u 0
+                          60.75u 0 60.755u 1.8)
vrange1  range1    0   pwl(0 1.8 10.75u 1.8 10.755u 0 60.75u 0 60.755u 1.8)
vtrip    trip      0   pwl(0 0 12.75u 0 12.755u 1.8 18.75u 1.8 18.755u 0
+                          55.75u 0 55.755u 1.8 59.75u 1.8 59.755u 0
+                          63.75u 0 63.755u 1.8 67.75u 1.8 67.755u 0)

* Device under test
xdut     clk rst_n range0 range1 trip rst clamp sample valid over vdd vss
+        phase_sequencer

* Output loads
crst     rst       0   5f
cclamp   clamp     0   5f
csample  sample    0   5f
cvalid   valid     0   5f
cover    over      0   5f

* Step guide
* The kit cells carry no junction areas, so latch nodes hold about 1 fF and
* ngspice's own step control lets the flops race or flip when a clock edge is
* crossed in steps near 1 ns. This unconnected source puts a breakpoint every
* 0.25 ns in the first 5 ns of each clock edge to keep steps short there.
* Steps elsewhere are held to 10 ns because 50 ns steps upset the latches at
* the following edge.
vguide   guide     0   pwl(0 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1
+                          2n 0 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1
+                          4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 500n 0)
+                          r=0 td=0.5u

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
