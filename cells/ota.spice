* ------------------------------------------------------------------------------
* ota.spice    two-stage unit-inverter OTA on floating rails
* ------------------------------------------------------------------------------
.subckt ota inn inp out vbn vdd vss sg sgt

* Every inverter is a copy of one unit, nfet_01v8_lvt 8/0.5 over pfet_01v8
* 48/0.5, between the shared rails ptop and nbot. Junction areas follow
* W * 0.29 um and perimeters 2 * (W + 0.29) um.

* ------------------------------------------------------------------------------
* Tails and common-mode servo
* ------------------------------------------------------------------------------
* The NMOS tail sets the current of every inverter. The sense inverter has its
* gate on inp (vref) and drives the PMOS tail, so the rails settle where a unit
* trips at vref and each inverter carries its share by width at every corner.
* xcsg runs from sg to nbot, which moves with ptop, so it acts as a Miller
* capacitor around the PMOS tail and splits the servo loop's two poles. sg and
* the PMOS tail's gate sgt are separate ports, which the core joins, so that
* the stability bench can probe the servo loop between them.
* vref at 0.64 V shares the headroom between the tails: at ss, 1.62 V, 0 C the
* PMOS tail keeps 75 mV and the NMOS tail 130 mV in every draw.
xtn    nbot  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=40    l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 10 uA, 4 um/uA at the tree's L
xtp    ptop  sgt   vdd   vdd  sky130_fd_pr__pfet_01v8      w=200   l=1    ad=58     as=58     pd=400.6  ps=400.6  $ wide, so sg sits well inside the rails
xns    sg    inp   nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit, sense
xps    sg    inp   ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit, sense
xcsg   sg    nbot  sky130_fd_pr__cap_mim_m3_1 w=55 l=20                                             $ about 2.2 pF across the PMOS tail loop: at least 60 deg at stiff vclamp

* ------------------------------------------------------------------------------
* Stage 1 input inverters, three units a side
* ------------------------------------------------------------------------------
* Three units keep the gate load on inn near 0.3 pF, so beta stays near 0.16
* and the integration loop crosses near 0.45 MHz.
xna1   oa    inn   nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpa1   oa    inn   ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xna2   oa    inn   nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpa2   oa    inn   ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xna3   oa    inn   nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpa3   oa    inn   ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xnb1   ob    inp   nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpb1   ob    inp   ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xnb2   ob    inp   nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpb2   ob    inp   ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xnb3   ob    inp   nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpb3   ob    inp   ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit

* ------------------------------------------------------------------------------
* Stage 1 loads, two units a side
* ------------------------------------------------------------------------------
* Diode loads set the common mode. Cross-coupled loads at 0.9 of them cancel
* most of gm2, so the gain is gm1/(gm2 - gm3 + gds). Two units keep every load
* device at 7 um^2 or more, so a 3 sigma draw at 0 C does not latch.
xnda1  oa    oa    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpda1  oa    oa    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xnda2  oa    oa    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpda2  oa    oa    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xndb1  ob    ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpdb1  ob    ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xndb2  ob    ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xpdb2  ob    ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xnxa1  oa    ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.2   l=0.5  ad=2.088  as=2.088  pd=14.98  ps=14.98  $ 0.9 unit
xpxa1  oa    ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=43.2  l=0.5  ad=12.53  as=12.53  pd=86.98  ps=86.98  $ 0.9 unit
xnxa2  oa    ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.2   l=0.5  ad=2.088  as=2.088  pd=14.98  ps=14.98  $ 0.9 unit
xpxa2  oa    ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=43.2  l=0.5  ad=12.53  as=12.53  pd=86.98  ps=86.98  $ 0.9 unit
xnxb1  ob    oa    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.2   l=0.5  ad=2.088  as=2.088  pd=14.98  ps=14.98  $ 0.9 unit
xpxb1  ob    oa    ptop  vdd  sky130_fd_pr__pfet_01v8      w=43.2  l=0.5  ad=12.53  as=12.53  pd=86.98  ps=86.98  $ 0.9 unit
xnxb2  ob    oa    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=7.2   l=0.5  ad=2.088  as=2.088  pd=14.98  ps=14.98  $ 0.9 unit
xpxb2  ob    oa    ptop  vdd  sky130_fd_pr__pfet_01v8      w=43.2  l=0.5  ad=12.53  as=12.53  pd=86.98  ps=86.98  $ 0.9 unit

* ------------------------------------------------------------------------------
* Stage 2, seven units on ob
* ------------------------------------------------------------------------------
* It shares stage 1's rails, so it trips at vref with the rest. Its signal
* current moves the rails as common mode, which the diode loads reject well
* above the servo's bandwidth. Seven units keep the output pole above the
* integration loop's crossing with C2 on v1 in cycles 5 and 6, which sets how
* fast the step to vpre settles before the first sample.
xn21   out   ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xp21   out   ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xn22   out   ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xp22   out   ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xn23   out   ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xp23   out   ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xn24   out   ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xp24   out   ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xn25   out   ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xp25   out   ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xn26   out   ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xp26   out   ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit
xn27   out   ob    nbot  vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ unit
xp27   out   ob    ptop  vdd  sky130_fd_pr__pfet_01v8      w=48    l=0.5  ad=13.92  as=13.92  pd=96.58  ps=96.58  $ unit

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* The nulling MOS sits on the ob side, where the DC level stays at vref, so
* its resistance holds over the output range. On the out side it would open
* near 1 V at ss, 0 C.
xrz    ob    vdd   mz    vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=2.8  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ about 13 kOhm at tt: a zero that leads the unloaded reset loop at 1.62 V and stays in the left half plane at 1.98 V
xcc    mz    out   sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5                                         $ about 2.4 pF, bottom plate on the driven out: integration loop tau under 0.39 us at tt
.ends ota
