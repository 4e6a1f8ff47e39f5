# Layout: integer gate lengths in the single-finger helper

**Seen.** The first draw of the overrange detector failed DRC with metal1 and metal2 spacing errors around its L = 1 um and L = 2 um devices, and LVS found vdd shorted to vss.

**Cause.** The `single` procedure of layout/common.tcl took the contact offset as the schematic's length divided by 2. Tcl divides integers as integers, so a length written as `l=1` or `l=2` gave an offset of 0.145 um. The wiring then landed inside the device. The sampler and the integrator only have fractional lengths, so they never met it.

**Fix.** The offset is divided by 2.0, in common.tcl and in the overrange script's slot pitch. The other drawn cells are unchanged.
