# OTA: the nulling MOS opens near 1 V at ss, 0 C

**Seen.** With the Miller capacitor from ob to a node mz and an nfet_01v8 nulling device from mz to out (gate on vdd), the stability bench (schematic, v1 held at vpre) gave 39.7 degrees for the reset loop at tt, and at ss_0C the integration loop's gain stayed flat near 0 dB from 300 kHz to 5 MHz. A sweep of the nulling device alone gave 41 kOhm at 0.85 V and 590 kOhm at 1.0 V at ss_0C, against 13 kOhm at tt.

**Cause.** out moves over the whole v1 range, 0.42 to 1.28 V, and the source of the nulling device moves with it. Near 1 V at 1.62 V and 0 C neither an nfet with its gate on vdd nor a pfet with its gate on vss conducts, so the zero moves down to a few hundred kHz and the Miller capacitor is cut off from the output above it.

**Fix.** The nulling device (nfet_01v8_lvt 1/4) moved to the ob side of the capacitor, where the DC level stays at vref in every state. The capacitor's bottom plate now sits on out. The reset loop then reads 65 to 71 degrees and the integration loop 95 to 102 degrees at the four corners on the extracted core, with the Miller capacitor at 37 um (stability bench, signoff sim, no mismatch).
