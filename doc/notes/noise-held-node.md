# Noise: what a held sample sees

**Seen.** With the folded estimate, the noise bench (tt, extracted core, commit adda21f and the changes after it) gave 4.63 pA, led by 191 uV rms in band from the hold-state spectrum at out. That spectrum read 13.5 uV/rtHz at 10 Hz. A .noise run of the hold state split by device put 10.9 uV/rtHz of it on the bias tree's reference diode, 7.7 uV/rtHz on the buffer's tail and 1.7 uV/rtHz on the buffer's input device. The same buffer with its input driven by a source gave 0.42 uV/rtHz at 10 Hz (block run of the buffer and bias tree schematics).

**Cause.** In the hold state v3 floats on C_H. The flicker noise of the tail current moves the pair's common source, and the bootstrapped gate capacitance of the input device carries that onto v3, which the output follows. A held sample, though, stores its charge at the sample edge, so a read differs from its sample only by what v3 moves between the two, 6.5 us later.

**Fix.** The bench runs two .noise analyses in the hold state: the buffer's own error v(out, v3), which every read carries and which is folded at the frame rate, and v(v3), which is weighted by 4 sin^2(pi f 6.5 us) for the change from sample to read and counted as a fresh variance every frame. The estimate at tt fell to 2.95 pA. The device split writes thousands of vectors, which spicelib cannot read in the post step, so it was a one-off run and is not in the bench.

**Then.** The sign-off run of commit 25861e5 gave 2.53 to 3.01 pA over the four corners, with ff_70C 0.3% over the row. The held node's term and the sampled kT/C of C_H lead there, so C_H went from 50 to 60 fF, which costs about 0.5% of gain. The noise bench then gave 2.84 pA at tt, 2.84 pA at ss_0C and 2.90 pA at ff_70C (signoff sim, extracted core, estimates).

**Counted twice.** The held node's drift and the buffer's own error were two .noise runs added in power, though both come mostly from the same devices: the pair's gate-to-tail capacitance of near 1 pF carries the tail's noise onto the floating v3, and the follower carries it to out. Sources that move v3 and out together were counted at both nodes. The bench now takes the read's error, out at the read against v3 at the sample edge 6.5 us before, as one process, e(t) = out(t) - a_b v3(t - 6.5 us), from one .noise run in the hold state. A noiseless controlled source with gain 2 a_b drives a matched lossless line of 6.5 us delay from v3, so that every source reaches the output v(out) - v(line end) once, with its own phase at both nodes, and e(t) is folded at the frame rate like the other spectra. The delay ripples the spectrum with a period of 154 kHz, so the run takes 10 kHz steps from 100 kHz to 20 MHz, where most of its power lies, and 40 points a decade elsewhere. At tt, 1.62 V, 70 C with C_H at 205 fF the read error gave 49.0 uV rms in band at out (noise bench on commit c3f181e, extracted core, schematic sampler and buffer; an estimate), where the two terms that it replaces would have added the held node's and the buffer's terms in power.

**Gain.** The bench refers the output to the gain of a transient of its own (frames at +6 and -6 nA with the sequencer's phases as sources, read in cycle 5 of the frames after them), because the AC gain at 10 kHz reads 3 to 5% lower: the second sample lands late on C_H, which the AC run does not see. Both are printed.

**The edge.** The transient check (note "Noise: transient check of the estimator's transfers") then read 1.5 to 1.9 times the estimator's variance, and the excess followed the follower's lag at the second sample edge (a_b v3 - out): once the sample switch opens, the pair's gate charge settles onto C_H and v3 moves by g times that lag. The bench measures g from its two-frame transient (edge_lag_gain: v3's move from the edge to the read against the lag at the edge, between the +6 and -6 nA frames) and takes the CDS read as (1 + g) a_b v3 - g out at the edge against v1 8 us before through the sampler and buffer, from one .noise run in the integration state through a second delay line. The sample switch's own noise on v3 is part of that run, so it stands for the sampled kT/C on C_H, which is no longer added apart. With the full-area pair g was 1.7 to 2.0 at tt and the estimate at ss, 1.62 V, 70 C rose from 2.13 to 2.87 pA. Halving the pair's gate area (22/3.8 um) brought g to about 1.0 and the estimate there to 2.52 pA, at 0.8 mV of offset sigma in the buffer (offset bench at tt, 30 draws: 88.3 pA at 70 C against 100). All figures are estimates of the noise bench on the working tree between commits cf0abbf and ebf91c5 (full-area pair) and on commit ebf91c5 (half-area pair), extracted core, schematic sampler and buffer, with the offset bench on ebf91c5.
