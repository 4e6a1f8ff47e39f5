raktia integrator: switch resistances, leakage into in and C1
* ------------------------------------------------------------------------------
* integrator.sp    integrator switches, leakage and C1
* ------------------------------------------------------------------------------

* The default gmin of 1 pS across every junction puts about 2 pA of false
* current on in, as large as the leakage read here, so it is lowered.
.options gmin=1e-15

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd      0      {vdd}
vrst    rst      0      0
vin     in       0      0.64
vout    out      0      dc 0.85 ac 1 pulse(0.80 0.90 100n 100n 100n 10u 20u)
vpre    vpre_src 0      dc 0.85 ac 0
rpre    vpre_src vpre   10k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut    in out rst vpre vdd 0 integrator

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* in is held at vref throughout, so i(vin) is the current into the OTA's input.
* The series TG is read from the real part of out's impedance into in at 1 MHz,
* which is R_on scaled up by the small capacitance on p. The poles take C_in as
* 0.8 pF, the OTA's gate plus the electrode.
.control
set num_threads=1

* C1 as charge over a 0.1 V step of out
tran 1n 1.5u
meas tran charge integ i(vin) from=50n to=1.5u
let c1 = charge / 0.1
let c1_ff = c1 * 1e15
let supply = v(vdd)[0]
set c1 = "$&c1"
set supply = "$&supply"
echo "c1_ff = $&c1_ff"

* Series TG, peak over 0.82 to 0.92 V
set peak = 0
set peak_level = 0
foreach level 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92
  alter vout dc = $level
  ac lin 1 1meg 1meg
  let resistance = real(1 / i(vin))
  if resistance > $peak
    set peak = "$&resistance"
    set peak_level = $level
  end
end
let series_ron_peak_kohm = $peak / 1e3
let series_pole_mhz = 1 / (2 * pi * $peak * $c1 * 0.8e-12 / ($c1 + 0.8e-12)) / 1e6
echo "series_ron_peak_kohm = $&series_ron_peak_kohm"
echo "series_peak_v = $peak_level"
echo "series_pole_mhz = $&series_pole_mhz"

* Off leakage into in over the ramp of out
set leak = 0
foreach level 0.42 0.85 1.28
  alter vout dc = $level
  op
  let current = abs(i(vin))
  if current > $leak
    set leak = "$&current"
  end
end
let leak_pa = $leak * 1e12
echo "leak_pa = $&leak_pa"

* rst TG at vref, 0.64 V, 10 mV across it
alter vrst dc = $supply
alter vin dc = 0.635
alter vout dc = 0.645
op
let rst_ron = 0.01 / i(vin)
let rst_ron_kohm = rst_ron / 1e3
let rst_pole_mhz = 1 / (2 * pi * rst_ron * ($c1 + 0.8e-12)) / 1e6
echo "rst_ron_kohm = $&rst_ron_kohm"
echo "rst_pole_mhz = $&rst_pole_mhz"

* Precharge TG at vpre, from vpre's impedance into in less the 10 kOhm
alter vin dc = 0.64
alter vout dc = 0.64
alter @vout[acmag] = 0
alter @vpre[acmag] = 1
ac lin 1 1meg 1meg
let pre_ron_kohm = (real(1 / i(vin)) - 10e3) / 1e3
echo "pre_ron_kohm = $&pre_ron_kohm"
.endc
.end
