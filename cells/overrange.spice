* ------------------------------------------------------------------------------
* overrange.spice    auto-zeroed window comparator on v1 with a frame latch
* ------------------------------------------------------------------------------
.subckt overrange v1 vpre rst clamp sample vbn trip rst_loop vdd vss

* Junction areas follow W * 0.29 um and perimeters 2 * (W + 0.29) um.

* ------------------------------------------------------------------------------
* Input plate
* ------------------------------------------------------------------------------
* plate is C_a's bottom plate on both sides. It sits on vpre while hold is high
* and follows v1 after, so v1 carries only the v1 switch's junctions in reset.
xavn   plate  hold    vpre   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, C_a of both sides settles in a nanosecond
xavp   plate  hold_b  vpre   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xavn
xa1n   plate  hold_b  v1     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, least junction on v1
xa1p   plate  hold    v1     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xa1n, passes the top of v1's range

* ------------------------------------------------------------------------------
* Upper comparator
* ------------------------------------------------------------------------------
* x_hi balances again when v1 - vpre = (C_b / C_a) * vpre, because plate_hi
* falls from vpre to vss as plate rises from vpre to v1. The MIM ratio holds
* over the cap corners, because C_a is drawn long with the perimeter ratio
* equal to the area ratio (0.535 against a C_b of 2.51 um square).
* The drawn cell couples a fixed charge onto x when rst falls (mid, rst and
* rst_b), and its error on v1 falls as C_a grows, so C_a is twice what the
* window needs. Each C_b is then trimmed on the extraction at tt.
xcahi  x_hi   plate   sky130_fd_pr__cap_mim_m3_1 w=7.89 l=1.49                                              $ C_a 26.6 fF, about 47 fF on v1 for both sides while rst is low
xcbhi  x_hi   plate_hi sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5                                               $ C_b 14.1 fF, 10 nm under 2.51 um for the drawn coupling: -5 mV, 459 mV extracted

xbhvn  plate_hi hold  vpre   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xbhvp  plate_hi hold_b vpre  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xbhvn
xbhsn  plate_hi hold_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* Auto-zero. Two NMOS in series close the first stage on itself while rst is
* high. Once rst falls their middle node is pulled to vdd, so the device on
* x_hi sees its source below its gate and drain, and x_hi does not leak
* towards y_hi at a rail. An NMOS conducts at the auto-zero level at every
* corner, because x_hi sits a PMOS V_SG below vdd.
xzh1   x_hi   rst     mid_hi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the minimum, so the dummy can be drawn at minimum
xzh2   mid_hi rst     y_hi   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xzh1
xzhu   mid_hi rst     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds mid_hi at vdd while rst is low
xdh    x_hi   rst_b   x_hi   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half of xzh1 in width; L = 0.22 um because x_hi takes more than half of its charge

* Two equal current-limited stages. The second trips where the first sat in
* auto-zero, so its offset divides by the first stage's gain.
xg1hp  y_hi   x_hi    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58  $ L = 1 um for a stage gain near 50
xl1hn  y_hi   vbn     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 105 nA from vbn
xg2hp  z_hi   y_hi    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58  $ equal to xg1hp
xl2hn  z_hi   vbn     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equal to xl1hn

* z_hi sits at its trip point in auto-zero, so it is held low until clear ends.
xfhn   z_hi   clear   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, takes the second stage's 105 nA

* ------------------------------------------------------------------------------
* Lower comparator
* ------------------------------------------------------------------------------
* As the upper one with plate_lo rising from vss to vpre, so x_lo balances
* again at v1 - vpre = -(C_b / C_a) * vpre.
xcalo  x_lo   plate   sky130_fd_pr__cap_mim_m3_1 w=7.89 l=1.49                                              $ as xcahi
xcblo  x_lo   plate_lo sky130_fd_pr__cap_mim_m3_1 w=2.44 l=2.44                                             $ C_b 13.5 fF, 70 nm under 2.51 um for the drawn coupling: -23 mV, 460 mV extracted

xblsn  plate_lo hold  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xblvn  plate_lo hold_b vpre  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xblvp  plate_lo hold  vpre   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xblvn

xzl1   x_lo   rst     mid_lo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xzh1
xzl2   mid_lo rst     y_lo   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xzh2
xzlu   mid_lo rst     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xzhu
xdl    x_lo   rst_b   x_lo   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xdh

xg1lp  y_lo   x_lo    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58  $ as xg1hp
xl1ln  y_lo   vbn     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 105 nA from vbn
xg2lp  z_lo   y_lo    vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58  $ equal to xg1lp
xl2ln  z_lo   vbn     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ equal to xl1ln

* z_lo falls when tripped, so it is held high until clear ends.
xflp   z_lo   clear_b vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, carries the load's 105 nA

* ------------------------------------------------------------------------------
* Local phases
* ------------------------------------------------------------------------------
* hold rises with rst and falls about a nanosecond after it, so the plates
* move only once the auto-zero switches are open.
xirn   rst_b  rst     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xirp   rst_b  rst     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for equal edges
xidn   rst_late rst_b vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, for the plates' delay
xidp   rst_late rst_b vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, for the plates' delay
xhn1   hold_b rst     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR of rst and rst_late, minimum
xhn2   hold_b rst_late vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xhp1   hold_n rst     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xhp2   hold_b rst_late hold_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xhp1
xihn   hold   hold_b  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xihp   hold   hold_b  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for equal edges

* clear lasts about 0.15 us past the fall of rst: slow is pulled down by 105 nA
* from vbn, so the comparators have left their trip points before the latch
* can be set.
xspp   slow   rst_b   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, recharges slow within a nanosecond of rst
xspn   slow   rst_b   tail   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xstn   tail   vbn     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 105 nA sets the delay
xcs    slow   vss     sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1                                                $ 10 fF, about 0.15 us to the next inverter's threshold
xicn   clear_b slow   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, to limit the crowbar current on the slow edge
xicp   clear_b slow   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, as xicn
xiln   clear  clear_b vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xilp   clear  clear_b vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for equal edges

* ------------------------------------------------------------------------------
* Set gate
* ------------------------------------------------------------------------------
* set = (z_hi or not z_lo) and (clamp or sample)
xitn   low_trip z_lo  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xitp   low_trip z_lo  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for equal edges

xnn1   calm   z_hi    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR of both trips, minimum
xnn2   calm   low_trip vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xnp1   calm_n z_hi    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xnp2   calm   low_trip calm_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnp1

xon1   shut   clamp   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR of clamp and sample, minimum
xon2   shut   sample  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xop1   shut_n clamp   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xop2   shut   sample  shut_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xop1

xsn1   set    calm    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR of calm and shut, minimum
xsn2   set    shut    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xsp1   set_n  calm    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xsp2   set    shut    set_n  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xsp1

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* NOR pair: trip = NOR(clear, trip_b), trip_b = NOR(set, trip).
xqn1   trip   clear   vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xqn2   trip   trip_b  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xqp1   trip_n clear   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair, drives the flip-flop's 2 fF
xqp2   trip   trip_b  trip_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xqp1
xbn1   trip_b set     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xbn2   trip_b trip    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xbp1   trip_m set     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for the series pair
xbp2   trip_b trip    trip_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xbp1

* ------------------------------------------------------------------------------
* Loop reset
* ------------------------------------------------------------------------------
* rst_loop = rst or trip drives the core's reset, so that a frame marked over
* ends in the reset state. The loop then stays closed through the overload and
* holds inn at vref, where an open loop would rail v1 and drive inn into the
* junctions, from which the next 5 us reset cannot recover at ss.
xrln1  rst_loop rst_b  rl_n   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ NAND of rst_b and trip_b, 2x minimum for the series pair
xrln2  rl_n   trip_b  vss    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ as xrln1
xrlp1  rst_loop rst_b  vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives the core's reset switches, about 15 fF, in a nanosecond
xrlp2  rst_loop trip_b vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ as xrlp1
.ends overrange
