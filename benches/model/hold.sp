raktia model: the hold capacitor alone, as charge over voltage
* ------------------------------------------------------------------------------
* hold.sp    hold capacitor C_H
* ------------------------------------------------------------------------------
* hold_capacitor.spice holds the sampler's MIM from v3 to vss, as the netlist
* gives it, with its nodes renamed top and 0.
.include hold_capacitor.spice

vtop top 0 pwl(0 0.8 0.1u 0.8 0.11u 0.9)

.control
set num_threads=1
tran 1n 0.5u
meas tran charge integ i(vtop) from=0.05u to=0.5u
let c_h_ff = -charge / 0.1 * 1e15
echo "c_h_ff = $&c_h_ff"
.endc
.end
