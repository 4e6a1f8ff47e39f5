* ------------------------------------------------------------------------------
* cds_sampler.spice    correlated double sampler onto the hold capacitor
* ------------------------------------------------------------------------------
.subckt cds_sampler in out vclamp clamp sample vdd vss

* Junction areas follow W * 0.29 um and perimeters 2 * (W + 0.29) um.

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* The bottom plate (c1, met3) of C2 is on in, where the OTA output absorbs its
* substrate capacitance. C_H has its bottom plate on vss.
xc2 v2  in  sky130_fd_pr__cap_mim_m3_1 w=52.2  l=52.2   $ 5.48 pF, 27 times C_H + C_p, so a_s stays near 0.963
xch out vss sky130_fd_pr__cap_mim_m3_1 w=9.25  l=9.25   $ 176 fF, large against the buffer pair's gate-to-tail coupling

* ------------------------------------------------------------------------------
* Clamp switch
* ------------------------------------------------------------------------------
* At 1.62 V only the NMOS conducts at vclamp, so it carries the width. The switch
* is 4.5 kOhm at vclamp and 65 kOhm at worst (0.88 V) at ss, 0 C.
xcn      v2       clamp    vclamp vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ twice the width for twice C2, same settling
xcp      v2       clamp_b  vclamp vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ conducts above 1 V at ss

* ------------------------------------------------------------------------------
* Sample switch
* ------------------------------------------------------------------------------
* Twice the minimum width, so the half-size dummies can be drawn at minimum.
xsn      v2       sample   out    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest with a minimum-width dummy
xsp      v2       sample_b out    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xsn

* ------------------------------------------------------------------------------
* Half-size dummies
* ------------------------------------------------------------------------------
xdcn_c   vclamp   clamp_b  vclamp vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ half of xcn
xdcp_c   vclamp   clamp    vclamp vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ half of xcp
xdcn_v2  v2       clamp_b  v2     vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ half of xcn
xdcp_v2  v2       clamp    v2     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ half of xcp
xdsn_v2  v2       sample_b v2     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of xsn
xdsp_v2  v2       sample   v2     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of xsp
xdsn_out out      sample_b out    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of xsn
xdsp_out out      sample   out    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of xsp

* ------------------------------------------------------------------------------
* Local complements
* ------------------------------------------------------------------------------
xicn     clamp_b  clamp    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xicp     clamp_b  clamp    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x for equal edges
xisn     sample_b sample   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
xisp     sample_b sample   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x for equal edges
.ends cds_sampler
