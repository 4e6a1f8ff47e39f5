raktia ota: DC gain, output window and bias points through a closed DC loop
* ------------------------------------------------------------------------------
* ota.sp    OTA DC gain, window, fold onset and operating points
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd   0     {vdd}
ibias   vdd   vbn   1u

* vbn comes from a diode like the bias tree's own, without its filter. The
* filter's triode devices carry no current, and at zero V_DS ngspice needs gmin
* stepping at every point of a DC sweep; in DC the filter passes the diode's
* voltage unchanged.
xdiode  vbn   vbn   0     0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrefsrc vrs   0     0.64
rref    vrs   inp   10k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* The load in the channel is capacitive, so none is hung on out for the DC
* runs. The integrator stays out as well: its series TG carries no current in
* DC, and at zero V_DS near threshold (ss, 0 C) ngspice needs gmin stepping at
* every point. vcin sits between the OTA's gate and the rest of inn, so its
* current is the OTA's own input current.
xota  gate inp out vbn vdd 0 sg sg ota
vcin  gate inn dc 0 ac 0
cout  out 0 1f

* DC loop. vshift sets the level that out settles to (vref + shift), and the
* 1 GOhm and 1 F hold inn for any analysis but DC. In the slow transient sweep
* vshift ramps up and down through v1's range, 0.35 to 1.35 V, 50 ms each way,
* and cloop is 1 pF: the loop's time constant of 1 ms over the OTA's gain puts
* its crossing near 100 kHz. The loop lags the ramp, but each point lies on the
* OTA's DC curve, and raktia/ota.py reads both branches at equal out - inn.
vshift  out  fb   dc 0.21 pwl(0 -0.29 0.1m -0.29 50.1m 0.71 50.2m 0.71 100.2m -0.29)
rloop   fb   inn  1g
cloop   inn  0    1

* C1 alone, for the fold onset. It stands last in the deck so that the OTA's
* mismatch draws come out as before.
vmim    mim  0    dc 0 ac 0
xmim    mim  0    sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The gain is a difference of microvolts at inn, so the solver tolerances are
* set far below it. Under the kit's HSPICE compatibility mode a DC point of
* this loop takes hundreds of Newton iterations, so the iteration limits are
* raised above the default that sends each point to gmin stepping.
.options reltol=1e-6 vntol=1e-10 abstol=1e-14 itl1=500 itl2=500
.control
set num_threads=1
set wr_singlescale

* three output levels, vpre - 0.43, vpre and vpre + 0.43 V; each sweep steps
* out by 1 mV either side, and the middle point gives the bias figures
set names = ( lo mid hi )
let index = 0
let reversed = 0
foreach shift -0.22 0.21 0.64
  let index = index + 1
  set point = $names[$&index]
  let sweep_start = $shift - 0.001
  let sweep_stop  = $shift + 0.001
  dc vshift $&sweep_start $&sweep_stop 0.001
  write ota_{$point}.raw v(out) v(inn) v(inp)
  let gain = -(v(out)[2] - v(out)[0]) / (v(inn)[2] - v(inp)[2] - v(inn)[0] + v(inp)[0])
  if gain <= 0
    let reversed = 1
  end

  let tail_n_vds  = v(xota.nbot)[1]
  let tail_p_vds  = v(vdd)[1] - v(xota.ptop)[1]
  let servo_low   = v(sg)[1] - v(xota.nbot)[1]
  let servo_high  = v(xota.ptop)[1] - v(sg)[1]
  let common_mv   = 1e3 * ((v(xota.oa)[1] + v(xota.ob)[1]) / 2 - v(inp)[1])
  let diff_mv     = 1e3 * (v(xota.oa)[1] - v(xota.ob)[1])
  echo "tail_n_vds_{$point} = $&tail_n_vds"
  echo "tail_p_vds_{$point} = $&tail_p_vds"
  echo "servo_low_{$point} = $&servo_low"
  echo "servo_high_{$point} = $&servo_high"
  echo "common_{$point}_mv = $&common_mv"
  echo "diff_{$point}_mv = $&diff_mv"
end

* input capacitance at vpre, with the output held
alter vshift dc = 0.21
alter cout = 1
alter vcin ac = 1
alter vmim ac = 1
ac lin 1 1meg 1meg
let c_in = -imag(i(vcin)) / (2 * 3.141592653589793 * 1e6)
let c_in_ff = 1e15 * c_in
let c_mim = -imag(i(vmim)) / (2 * 3.141592653589793 * 1e6)
echo "c_in_ff = $&c_in_ff"
write ota_cin.raw c_in c_mim
alter vcin ac = 0
alter vmim ac = 0
alter cout = 1f

* slow sweep up and down over v1's range, for the window and hysteresis; a
* transient follows each branch from the last point as a DC sweep would, and
* needs no gmin stepping on the way. A healthy OTA takes about 1000 points. A
* stage 1 that reverses the gain's sign has latched and reads 0 dB whatever
* the sweep shows, and in this loop it would oscillate through the sweep, so
* the sweep is left out then; the count limit stops any other runaway, and
* raktia/ota.py fails a sweep that ends short.
if reversed = 0
  alter cloop = 1p
  stop after 20000
  tran 10u 100.2m 0 100u
  write ota_sweep.raw v(out) v(inn)
else
  echo "ota: the gain's sign is reversed at a level, so the slow sweep is left out"
end
.endc
.end
