# Overrange: the auto-zero switch leaked from a railed output

**Seen.** The first overrange bench run at tt had each comparator's auto-zero switch as a transmission gate between x and the first stage's output y. After the fall of rst, x_hi rose by 13 mV in 10 us, which moves the upper trip level by about 30 mV of v1 over a range-0 window and by more over range 1's 18 us. With that cured, x_lo still fell by 1.3 mV in 10 us.

**Cause.** In the upper comparator y_hi sits at vdd for the whole frame, so the gate's PMOS had its source and gate both at vdd and leaked in subthreshold into x_hi. In the lower comparator y_lo sits at vss and the NMOS does the same. The remaining 1.3 mV was ngspice's gmin of 1 pS across each of the three junctions on x (about 1 pA at 1.09 V), the false leakage of note "Leakage into inn: the false current of gmin".

**Fix.** Each switch is two NMOS in series, and a PMOS pulls their middle node to vdd while rst is low. The device on x then has its source on x and its gate at vss, at least 0.6 V below its source, in both comparators. An NMOS alone still conducts in auto-zero at every corner, because x sits a PMOS V_SG below vdd. benches/overrange.sp sets gmin to 1e-15 S. x then moves by less than 0.1 mV in 10 us at tt and ff_70C.
