# Bias: vbn filter settling after the supply ramp

**Seen.** A filter of sixteen nfet_01v8 devices (0.42/18 um, gates on vdd, about 6 MOhm at tt) into a 3 pF MIM puts the vbn corner at 3.3 to 10.2 kHz over the corners. With no bypass, vbn is still 98 mV below its final value at tt and 193 mV at ss_0C at 35 us, the first sample of frame 1 (bias bench, schematic). A plain bypass across the two ends while rst_n is low still left 7 to 8 mV at 35 us at ss_0C.

**Cause.** The filter's time constant is about 23 us at tt and 48 us at ss, longer than the 23 us between reset release and the first sample of frame 1. With the ends shorted, the supply ramp still pumps the filter devices' channel charge (about 1 pF of gate area coupled to vdd) into the inner nodes. The middle of the chain sat 110 mV high at release and then drained into vbn through the filter.

**Fix.** The bias tree takes rst_n. While it is low, two nfet switches tie vbn and the middle node of the chain to the diode, and both open at release. The MIM is kept at 3 pF so that the 1 uA reference charges it within the 10 us ramp. The bias bench then gives vbn within 1 mV of its final value from 10.7 to 11.2 us and 0.05 to 0.09 mV away at 35 us at every corner. Every instance of bias_tree must now connect rst_n.
