# Noise: the edge term with the drawn sampler

**Seen.** The first sign-off run with all five blocks extracted (commit d6ec72a) read the noise row 13% lower than before: 2.20 pA at ss, 1.62 V, 70 C against 2.52 pA. The noise bench there gave an edge lag gain g of 0.632, against 0.943 on the schematic and 0.934 with only the sampler left as a schematic, so the drop came with the drawn sampler.

**Cause.** The bench took g as v3's move from the second sample edge to the read in cycle 5 of the next frame, against the follower's lag at the edge, between a +6 nA and a -6 nA frame. The drawn sampler couples v2 to out by 0.57 fF (note "Layout: v2 to out coupling in the sampler"), and v2 follows v1 through C2 while the sample is open. The step of v1 when rst rises at the end of cycle 15, and the clamp closing at the start of cycle 5, move v3 by a signal-dependent amount. In the noise bench's transient at ss, 1.62 V, 70 C the difference between the two frames' v3 moves was 7.31 mV at the end of cycle 15 and 5.07 mV at the read. The lag itself had settled 0.6 us after the edge. That step belongs to the gain, which the channel bench measures, and not to how the noise at the edge reaches the read, so it made g, and with it the CDS read term, too small.

**Fix.** g is now taken from v3 at the end of the second sample's cycle, 0.95 us after the edge and before rst rises, in benches/noise.sp and in the noise check's transfer deck. On the schematic this moves g from 0.943 to 0.952. With every block extracted the bench gives g = 0.911 and 2.39 pA at ss, 1.62 V, 70 C, against 2.49 pA on the schematic (`signoff sim signoff/raktia.toml noise --corner ss_0C --at vdd=1.62 --at temp=70`, with and without --schematic, commit a66f4d0). All figures are estimates from .noise.
