raktia model: buffer transfer into the ADC load
* ------------------------------------------------------------------------------
* buffer.sp    buffer DC transfer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
vdd     vdd     0      {vdd}
ibias   vdd     ibias  1u
vin     in      0      {0.5*vdd}

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xbias ibias vdd vbn vdd 0 bias_tree
xbuf  in out vbn vdd 0 buffer
cload out 0 2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
let stop = v(vdd) - 0.1
dc vin 0.2 $&stop 0.002
write buffer.raw v(in) v(out)
.endc
.end
