raktia model: C1 and the capacitance on inn, as charge over voltage
* ------------------------------------------------------------------------------
* integrator.sp    C1 and the input node's capacitance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* Integration state: rst low, so C1's plate p is joined to out. in is held at
* vref while out steps, then out is held while in steps. The electrode stays on
* in, so the second charge holds C1, the switches' junctions and Cdl.
vdd     vdd      0      {vdd}
vrst    rst      0      0
vin     in       0      pwl(0 0.64 2u 0.64 2.01u 0.65)
vout    out      0      pwl(0 0.85 0.5u 0.85 0.51u 0.95)
vpsrc   vps      0      0.85
rpre    vps      vpre   10k
vsol    sol      0      0.64
rsol    sol      el     100k
cdl     el       in     0.5p

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
xdut    in out rst vpre vdd 0 integrator

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 1n 3.5u
meas tran c1_charge integ i(vin) from=0.4u to=1.9u
meas tran in_charge integ i(vin) from=1.9u to=3.5u
let c1_ff = c1_charge / 0.1 * 1e15
let in_ff = -in_charge / 0.01 * 1e15
echo "c1_ff = $&c1_ff"
echo "in_ff = $&in_ff"
.endc
.end
