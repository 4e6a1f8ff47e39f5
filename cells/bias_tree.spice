* ------------------------------------------------------------------------------
* bias_tree.spice    filtered vbn from the 1 uA reference
* ------------------------------------------------------------------------------
.subckt bias_tree ibias rst_n vbn vdd vss

* Junction areas follow W * 0.29 um and perimeters 2 * (W + 0.29) um.

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
xdiode   ibias   ibias vss   vss sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 1 uA at 4 um per uA, the shared vbn convention

* ------------------------------------------------------------------------------
* Low-pass filter
* ------------------------------------------------------------------------------
* Sixteen long devices in triode, gates on vdd, give about 6 MOhm at tt. With
* the MIM on vbn the corner is 7 kHz at tt and 3 to 10 kHz over the corners.
* L = 18 um is kept because the kit's models fail to converge at ss with 20 um.
xfilter1  ibias   vdd   f1    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter2  f1      vdd   f2    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter3  f2      vdd   f3    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter4  f3      vdd   f4    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter5  f4      vdd   f5    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter6  f5      vdd   f6    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter7  f6      vdd   f7    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter8  f7      vdd   f8    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter9  f8      vdd   f9    vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter10 f9      vdd   f10   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter11 f10     vdd   f11   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter12 f11     vdd   f12   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter13 f12     vdd   f13   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter14 f13     vdd   f14   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter15 f14     vdd   f15   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42
xfilter16 f15     vdd   vbn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=18   ad=0.122 as=0.122 pd=1.42 ps=1.42

xcap     vbn     vss   sky130_fd_pr__cap_mim_m3_1 w=39 l=39  $ about 3 pF, bottom plate on vss

* ------------------------------------------------------------------------------
* Start-up bypass
* ------------------------------------------------------------------------------
* The filter's time constant is 23 us at tt and 48 us at ss, longer than the
* 23 us from reset release to the first sample of frame 1. The bypass shorts
* it while rst_n is low, so that vbn starts from the diode voltage at release.
* The supply ramp pumps the filter's own channel charge into its inner nodes,
* so the middle node is shorted too and drains in the 2 us before release.
xinv_p   rst     rst_n vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_n   rst     rst_n vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbypass1 ibias   rst   vbn   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbypass2 ibias   rst   f8    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends bias_tree
