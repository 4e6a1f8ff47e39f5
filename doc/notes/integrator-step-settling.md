# Integrator: the step to vpre at the first sample

**Seen.** A transient of the OTA schematic with the precharged integrator, the bench electrode, vref and vpre through 10 kOhm, 2.2 pF on v1 and no input current (exploratory deck, rst falling at 5 us) leaves 1.65 mV of the step to vpre at the first sample (7 us) at tt, 1.7 mV at ss_0C and 2.0 mV at ff_70C. The offset budget allows 0.8 mV.

**Cause.** The residue decays as one exponential with a time constant of 0.40 us at tt (19.8, 5.7, 1.65, 0.47 and 0.14 mV at 6, 6.5, 7, 7.5 and 8 us). That is the integration loop's own settling, slower than the 0.35 us that the budget assumes. The series TG adds about 12 ns at its peak and the integrator leaks fA, so neither takes part.

**Since then.** rst falls at the start of cycle 5 as planned, and the Miller capacitor grew from 34 to 37 um for the reset loop's margin on the extracted core, which slows the integration loop to a crossing near 0.45 MHz. The channel bench of the sign-off run of commit 25861e5 reads v1 2.4 to 2.7 mV off its settled ramp at the first sample in the worst frame at the four corners (extracted core), and the steps bench gives the same picture. The offset runs of that commit gave a mean of -18 pA at 27 C and -46 pA at 70 C over the draws whose sequencer ran.

**Fix (open).** The residue is a fixed part of the offset, about 33 pA at tt at the channel's gain, and it belongs to the integration loop's crossing. The offset bench at 27 and 70 C shows whether the row still holds with it.
