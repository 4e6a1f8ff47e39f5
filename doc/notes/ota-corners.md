# OTA: stage 1 leaves balance at the extreme corners

**Seen.** At tt the OTA gives about 69 dB in an open-loop AC run of the schematic, and the stability bench gives 95.8 and 116.4 degrees (CI run of commit 81b824b). The same netlist at ss_0C (1.62 V) and ff_70C (1.98 V) gives a reset-loop gain below 1 at 10 Hz in the stability bench. The open-loop operating point of the schematic at ff_70C puts nbot at 0.66 V, above vref, so the lvt inputs are off. At ss_0C it puts oa and ob 190 mV apart, with 8 mV across the stage 2 tail.

**Cause.** The inputs are held at vref = 0.65 V at every corner, while the PMOS tail sits at the edge of triode, so ptop follows vdd. The drive of the input PMOS halves therefore follows vdd, and at 1.98 V and 70 C they take more than their side's share of the 4 uA. The loads then have to absorb the difference, which moves the balance level of oa and ob by hundreds of mV and away from the stage 2 trip point.

**Fix.** The OTA was rebuilt from one unit inverter (nfet_01v8_lvt 8/0.5 over pfet_01v8 48/0.5) on two shared floating rails. One NMOS tail sets the current of every inverter, and a sense inverter with its gate on vref drives the PMOS tail, so the rails settle where a unit trips at vref at every corner (architecture Section 2.1). In the ota bench on the extracted core (signoff sim at each corner, no mismatch) the tails keep 0.15 V (NMOS) and 0.32 V (PMOS) at tt, the servo gate stays more than 0.45 V from either rail at every corner, and oa and ob sit within 11 mV of vref. The gain at v1 = vpre is 51 to 53 dB at all four corners.
