raktia overrange: trip levels, supply, clearing and kickback of the overrange detector
* ------------------------------------------------------------------------------
* overrange.sp    overrange detector trip levels, supply and kickback
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* The bias current comes from ground, so that i(vdd) is the detector's alone.
vdd     vdd    0      {vdd}
ibias   0      vbn    1u
xdiode  vbn    vbn    0      0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpresrc vpre   0      0.85

* Range 0 frames of 16 us: rst in cycles 0 to 4, clamp 5 to 6, sample 6 to 14
vrst    rst    0      pulse(0 {vdd} 0   1n 1n 4.999u 16u)
vclamp  clamp  0      pulse(0 {vdd} 5u  1n 1n 1.999u 16u)
vsample sample 0      pulse(0 {vdd} 6u  1n 1n 8.999u 16u)

* v1 by frame, each change after the fall of rst (frame start + 5 us):
*   0, 1   held at vpre; frame 1 gives the supply current
*   2      up to vpre + 0.38 V, then slowly to vpre + 0.56 V
*   3      as 2, below vpre
*   4, 5   to vpre + 0.432 V and vpre - 0.432 V, held
*   6, 7   held at vpre until sample falls, then to vpre + 0.6 V and - 0.6 V
* cv1 stands for what v1 carries while sample is high (C2 in series with C_H,
* and C1 through inn), and rv1 for the OTA's output.
vv1     v1src  0      pwl(0 0.85
+                         37.5u  0.85  38u    1.23  46.5u  1.41  48u    1.41  48.5u  0.85
+                         53.5u  0.85  54u    0.47  62.5u  0.29  64u    0.29  64.5u  0.85
+                         69.5u  0.85  71.5u  1.282 80u    1.282 80.5u  0.85
+                         85.5u  0.85  87.5u  0.418 96u    0.418 96.5u  0.85
+                         111.05u 0.85 111.5u 1.45  112u   1.45  112.5u 0.85
+                         127.05u 0.85 127.5u 0.25  128u   0.25  128.5u 0.85)
rv1     v1src  v1     10k
cv1     v1     0      300f

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* ctrip stands for one flip-flop's D input, and crst for the core's reset
* switches with their wiring.
xdut    v1 vpre rst clamp sample vbn trip rst_loop vdd 0 overrange
ctrip   trip   0      2f
crst    rst_loop 0    15f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The default gmin across each junction would leak about 1 pA out of x_hi and
* x_lo, a drift of about 1 mV at x in 10 us that the kit's devices do not have.
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(v1) v(v1src) v(trip) v(vdd) i(vdd)
tran 1n 134u 0 10n

let level = v(trip) / v(vdd)
let kick = abs(v(v1) - v(v1src))

* trip levels, as the excursion at the rise of trip
let high_mv = 1000
let low_mv = 1000
meas tran peak_high max level from=37u to=48u
if peak_high > 0.5
  meas tran time_high when level=0.5 rise=1 from=37u
  meas tran v1_high find v(v1src) at=time_high
  let high_mv = 1e3 * (v1_high - 0.85)
  let kick_end = time_high + 0.5u
  meas tran kick_high max kick from=$&time_high to=$&kick_end
end
meas tran peak_low max level from=53u to=64u
if peak_low > 0.5
  meas tran time_low when level=0.5 rise=1 from=53u
  meas tran v1_low find v(v1src) at=time_low
  let low_mv = 1e3 * (0.85 - v1_low)
  let kick_end = time_low + 0.5u
  meas tran kick_low max kick from=$&time_low to=$&kick_end
end
echo "trip_high_mv = $&high_mv"
echo "trip_low_mv = $&low_mv"

* supply over frame 1, v1 at vpre
meas tran supply avg i(vdd) from=16u to=32u
let supply_ua = -1e6 * supply
echo "supply_ua = $&supply_ua"

* no trip in range, cleared by the next reset, none after sample
meas tran peak_in_high max level from=69u to=80u
meas tran peak_in_low  max level from=85u to=96u
let in_range_trip = (peak_in_high gt 0.5) or (peak_in_low gt 0.5)
echo "in_range_trip = $&in_range_trip"

meas tran after_high find level at=52.9u
meas tran after_low  find level at=68.9u
let cleared = (after_high lt 0.5) and (after_low lt 0.5)
echo "cleared = $&cleared"

meas tran peak_late_high max level from=111u to=111.99u
meas tran peak_late_low  max level from=127u to=127.99u
let late_trip = (peak_late_high gt 0.5) or (peak_late_low gt 0.5)
echo "late_trip = $&late_trip"

* kickback at each fall of rst and at each trip
meas tran kick_fall1 max kick from=21u to=21.5u
meas tran kick_fall2 max kick from=37u to=37.5u
meas tran kick_fall3 max kick from=53u to=53.5u
let v1_kick = kick_fall1
if kick_fall2 > v1_kick
  let v1_kick = kick_fall2
end
if kick_fall3 > v1_kick
  let v1_kick = kick_fall3
end
if peak_high > 0.5
  if kick_high > v1_kick
    let v1_kick = kick_high
  end
end
if peak_low > 0.5
  if kick_low > v1_kick
    let v1_kick = kick_low
  end
end
let v1_kick_mv = 1e3 * v1_kick
echo "v1_kick_mv = $&v1_kick_mv"
.endc
.end
