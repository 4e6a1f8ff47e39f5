* ------------------------------------------------------------------------------
* buffer.spice    unity-gain follower driving the ADC sample load
* ------------------------------------------------------------------------------
.subckt buffer in out vbn vdd vss

* Junction areas follow W * 0.29 um and perimeters 2 * (W + 0.29) um.

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The bodies sit on tail, in an isolated p-well of their own. Their gate area
* is then bootstrapped and the pair sees no body effect over the input range.
xpair_in  mirror in     tail tail sky130_fd_pr__nfet_01v8_lvt w=22   l=3.8 ad=6.38  as=6.38  pd=44.58   ps=44.58    $ W*L = 84 um2: half the gate charge that settles onto C_H after the sample edge, 0.8 mV offset sigma
xpair_fb  out    out    tail tail sky130_fd_pr__nfet_01v8_lvt w=22   l=3.8 ad=6.38  as=6.38  pd=44.58   ps=44.58    $ matches xpair_in

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------
* Very wide to hold V_SG near 0.82 V at ss, 0 C, which sets the top of the input
* range. A longer L raises V_SG and costs more range than it gains in offset.
* The output device is 8% narrower than the diode. The diode sits 0.18 V
* above out at 0.5 vdd, and the ratio sets the buffer's fixed offset so that the
* channel's offset at tt lies about as far from zero at 27 C as at 70 C.
xload_in  mirror mirror vdd  vdd  sky130_fd_pr__pfet_01v8     w=1000 l=0.6 ad=290   as=290   pd=2000.58 ps=2000.58   $ 100 fingers of 10 um
xload_out out    mirror vdd  vdd  sky130_fd_pr__pfet_01v8     w=920  l=0.6 ad=266.8  as=266.8  pd=1840.58 ps=1840.58   $ 92 fingers of 10 um, the ratio that centres the channel's offset between 27 and 70 C

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
xtail     tail   vbn    vss  vss  sky130_fd_pr__nfet_01v8     w=8    l=2   ad=2.32  as=2.32  pd=16.58   ps=16.58    $ 2 uA at 4 um per uA

.ends buffer
