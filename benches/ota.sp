raktia ota: DC gain, output window and bias points through a closed DC loop
* ------------------------------------------------------------------------------
* ota.sp    OTA DC gain, window and operating points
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
vrefsrc vrs   0     0.6
rref    vrs   inp   10k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
* The load in the channel is capacitive, so none is hung on out for the DC
* runs. The integrator stays out as well: its series TG carries no current in
* DC, and at zero V_DS near threshold (ss, 0 C) ngspice needs gmin stepping at
* every point. vcin sits between the OTA's gate and the rest of inn, so its
* current is the OTA's own input current.
xota  gate inp out vbn vdd 0 ota
vcin  gate inn dc 0 ac 0
cout  out 0 1f

* DC loop. vshift sets the level that out settles to (vref + shift), and the
* 1 GOhm and 1 F hold inn for any analysis but DC.
vshift  out  fb   0.25
rloop   fb   inn  1g
cloop   inn  0    1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The gain is a difference of microvolts at inn, so the solver tolerances are
* set far below it.
.options reltol=1e-6 vntol=1e-10 abstol=1e-14
.control
set num_threads=1
set wr_singlescale

* three output levels, vpre - 0.43, vpre and vpre + 0.43 V
set names = ( lo mid hi )
let index = 0
foreach shift -0.18 0.25 0.68
  let index = index + 1
  set point = $names[$&index]
  let sweep_start = $shift - 0.002
  let sweep_stop  = $shift + 0.002
  dc vshift $&sweep_start $&sweep_stop 0.001
  write ota_{$point}.raw v(out) v(inn) v(inp)

  alter vshift dc = $shift
  op
  let tail_n_vds  = v(xota.nbot)
  let tail_p_vds  = v(vdd) - v(xota.ptop)
  let servo_low   = v(xota.sg) - v(xota.nbot)
  let servo_high  = v(xota.ptop) - v(xota.sg)
  let common_mv   = 1e3 * ((v(xota.oa) + v(xota.ob)) / 2 - v(inp))
  let diff_mv     = 1e3 * (v(xota.oa) - v(xota.ob))
  echo "tail_n_vds_{$point} = $&tail_n_vds"
  echo "tail_p_vds_{$point} = $&tail_p_vds"
  echo "servo_low_{$point} = $&servo_low"
  echo "servo_high_{$point} = $&servo_high"
  echo "common_{$point}_mv = $&common_mv"
  echo "diff_{$point}_mv = $&diff_mv"
end

* input capacitance at vpre, with the output held
alter vshift dc = 0.25
alter cout = 1
alter vcin ac = 1
ac lin 1 1meg 1meg
let c_in = -imag(i(vcin)) / (2 * 3.141592653589793 * 1e6)
let c_in_ff = 1e15 * c_in
echo "c_in_ff = $&c_in_ff"
alter vcin ac = 0
alter cout = 1f

* slow sweeps up and down over v1's range, 0.35 to 1.35 V, for the window and
* hysteresis
dc vshift -0.25 0.75 0.02
write ota_up.raw v(out) v(inn)
dc vshift 0.75 -0.25 -0.02
write ota_down.raw v(out) v(inn)
.endc
.end
