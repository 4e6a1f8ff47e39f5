# Layout: switching nets on x in the overrange detector

**Seen.** The first extraction of the drawn detector (layout/overrange.tcl) tripped at 453.2 mV and 496.1 mV at tt, against 462.2 mV and 460.5 mV for the schematic. The lower level was outside the 440 to 476 mV window.

**Cause.** Deleting one extracted coupling at a time from the netlist split the move into three parts.

1. mid to x (280 aF) gave -19 mV on the upper level and +19 mV on the lower. mid rises by about 0.8 V to vdd just after rst opens the auto-zero switch, and pushes x up in both comparators, which lowers the upper level and raises the lower one. Magic gives 141 aF between the two metal1 contact columns of a bare W = 0.84 um kit device. The via strips above the contacts added the rest.
2. rst_b to x (100 aF) outweighs rst to x (43 aF), which gave -7 and +7 mV in the same way. The dummy's gate strap runs under an x contact, and the switch's gate strap runs under its mid contact.
3. Plate to x beyond the MIMs raised both levels by about 5 mV. Magic adds 0.63 fF across C_a and 0.40 fF across C_b even for a MIM drawn alone, which raises C_b/C_a by about 0.8%. In the first draw plate_hi also took the bus track under x_hi, which added 85 aF to the upper side alone.

**Fix.** The switch's mid contact is drawn without its metal1 column (the generator's viasrc 0) and is reached through one mcon under its via. Every terminal beside a rising x terminal takes its via on its own contact. Together these bring mid to x down to 188 aF. The track next to the row carries only v1, and vss and vdd take the next two, so only static buses pass under the x devices and both halves carry the same coupling. The extraction then trips at 454.8 mV and 490.4 mV at tt.

The rest is set by the kit device and the auto-zero scheme, not by the wiring: mid's swing onto the switch's own x contact, and the dummy's balance against rst. The lower level stays above the window at every corner until the circuit accounts for these couplings.
