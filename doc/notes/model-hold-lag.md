# Model: the second sample lands late on C_H

**Seen.** The first cut of the model (`python3 -m raktia.model bench` at tt, on the working tree after commit 6486ca3) gave 46.00 MOhm against 48.06 MOhm for the short transistor channel (extracted core), 4.3% low against the 3% of model_gain. The integrator side agreed: v1 moved 48.59 mV/nA between the samples on transistors and 48.67 mV/nA in the model. The loss was between v1 and out, where the transistors kept 0.989 of v1's swing and the model 0.946 (a_s 0.951, a_b 0.990, clamp lag 29 ns).

**Cause.** A channel run with v2 and v3 saved showed v3 still rising for about 0.9 us after the sample TG opened at the end of cycle 14, by 10 mV at -6 nA, while a step of v3 settles in about 0.2 us. The buffer's input pair is 44/3.8 um with its body on the tail, so its gate-to-tail capacitance is near 1 pF. The follower lags v3 on the ramp by its time constant, and the pair's capacitance holds a charge in proportion to that lag. While the sample is closed the charge sits on the 2.1 pF island, where it costs little. Once the sample opens the tail catches up and the charge settles onto C_H and its 33 fF of parasitics alone, so v3 moves on in the ramp's direction as if the second sample had been taken about 0.4 us late. The sampler's step response (a_s) cannot show this, because a settled step leaves no lag.

**Fix.** benches/model/sampler.sp runs four frames on ramps of v1 (as at -6, +6, -3 and +3 nA, 8 us windows, the clamp closing again at the end) and keeps what the held level holds beyond the clamp lag, the injections and a_s times the ramp, as a hold lag against the level of v3. The model takes the second sample hold_lag late. At tt the lag is 394 ns at -0.3 V of v3 and 350 ns at +0.3 V. With it the model reads 48.13 MOhm at tt, 0.15% from the transistors (model bench in the clean-clone sign-off run of commit 9388908, extracted core).

A first fix with one lag, taken on a 2 us ramp near vclamp, left 2.87% at ss_0C_lowcap (working tree, extracted core), where the +-6 nA swing of v3 reaches both bends of the buffer's transfer and the lag falls to about 300 ns. Keeping the lag against the level brought that corner to 1.39% (run of 9388908, extracted core).

The lag is a property of the circuit, not of the model. It raises the conversion gain by about 5% at every corner (0.4 us over the 8 us window), and it is part of every gain figure of the channel bench. It also means that out does not settle until about 1 us after the second sample, well before the read in cycle 5 of the next frame.
