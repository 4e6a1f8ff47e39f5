* ------------------------------------------------------------------------------
* integrator.spice    precharged C1 with reset, precharge and series TGs
* ------------------------------------------------------------------------------
.subckt integrator in out rst vpre vdd vss

* Junction areas follow W * 0.29 um and perimeters 2 * (W + 0.29) um.

* ------------------------------------------------------------------------------
* Integration capacitor
* ------------------------------------------------------------------------------
* The top plate (c0) is on in, away from the substrate, and the bottom plate on
* the driven plate p.
xc1   in   p    sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6                                                    $ 153 fF alone, 160 fF with the drawn coupling from in to p

* ------------------------------------------------------------------------------
* Reset switch
* ------------------------------------------------------------------------------
* At ss, 0 C only the NMOS conducts at vref, and it drives C_in + C1 inside the
* reset loop. L = 0.5 um holds the off leakage into in under 0.1 pA at 70 C.
xrn   in   rst  out  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ 7.3 kOhm at vref, 0.64 V, at ss, 0 C: pole 22 MHz with C_in 0.8 pF, 4.0 times the reset loop's crossing
xrp   in   rstb out  vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.5  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ as xrn, so the two channel charges partly cancel

* ------------------------------------------------------------------------------
* Half-size dummies on in
* ------------------------------------------------------------------------------
xdrn  in   rstb in   vss  sky130_fd_pr__nfet_01v8     w=0.75 l=0.5  ad=0.2175 as=0.2175 pd=2.08  ps=2.08   $ half of xrn
xdrp  in   rst  in   vdd  sky130_fd_pr__pfet_01v8     w=0.75 l=0.5  ad=0.2175 as=0.2175 pd=2.08  ps=2.08   $ half of xrp

* ------------------------------------------------------------------------------
* Precharge switch
* ------------------------------------------------------------------------------
xpn   p    rst  vpre vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 265 kOhm at vpre at ss, 0 C, so C1 settles in 50 ns of the 5 us reset
xpp   p    rstb vpre vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as xpn

* ------------------------------------------------------------------------------
* Series switch
* ------------------------------------------------------------------------------
* Both devices are near threshold around 0.88 V at 1.62 V, so the switch is
* sized at that peak. Its injection lands on out, which the OTA drives.
xsn   p    rstb out  vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ peak 98 kOhm at 0.89 V at ss, 0 C, half the 200 kOhm limit, for slow draws
xsp   p    rst  out  vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ as xsn, both carry half at the peak

* ------------------------------------------------------------------------------
* Local rst_b
* ------------------------------------------------------------------------------
xivn  rstb rst  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xivp  rstb rst  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 2x for equal edges
.ends integrator
