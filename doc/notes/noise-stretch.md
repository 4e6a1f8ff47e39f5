# Noise: the stretch row

**Seen.** The stretch row asks for 1.5 pA from the model at every corner. The model bench at tt (signoff sim of the model bench on commit ebf91c5, schematic of the sampler, buffer and bias tree, extracted core; the sign-off run of commit 06e5034 gives 2.06 pA there as well) gives 2.06 pA: the CDS read 1.91 pA, the read's error in hold 0.89 pA and the clamp's kT/C 0.10 pA, in band at the input. The model draws each term from the noise bench's own .noise runs at the corner, so its figure is an estimate of the same kind.

**What holds it.** The CDS read carries the OTA's noise through the two samples, the sample switch's kT/C on C_H and the follower's lag at the second sample edge, which v3 keeps about 1.0 times after the edge (edge_lag_gain at tt) because the buffer pair's gate charge settles onto C_H. A device split of the CDS read at tt, 1.62 V, 70 C with the full-area pair (one .noise run with per-device totals, not folded, on the working tree between commits cf0abbf and ebf91c5; an estimate) put the buffer's tail first, then the pair's input device, one OTA input finger and the sample switch. The lag term grows with the pair's gate area against C_H, and the pair's area is held by the offset row (-77.9 pA at 70 C for mean - 3 sigma with the half-area pair, sign-off run of commit 06e5034, extracted core).

**Best figure.** 2.06 pA at tt from the model. Halving the pair's gate area again, a larger C_H with C2 scaled to keep a_s (C2 is 5.48 pF already and loads the integration loop in cycles 5 and 6), or a larger share of the OTA's current in the input units are the levers left; each costs offset, area and loop time, or power. The specification's row, 3 pA from the noise bench at every condition, is met.
