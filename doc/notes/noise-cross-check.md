# Noise: transient check of the estimator's transfers

**Seen.** The noise bench's estimate rests on stationary transfers: the OTA's noise at v1 in the integration state, weighted by the CDS difference 4 sin^2(pi f 8 us) and by |v(out)/v(v1)| at 10 kHz, and the read error out(t) - a_b v3(t - 6.5 us) in the hold state. A transient of 128 frames with seeded sources at the two places where these transfers matter reads 1.9 times the variance that the same transfers give for the same sources at tt, and 1.5 times at ss, 1.62 V, 70 C, for the source at inp and for the source at the buffer's tail alike. The estimator is therefore short of the circuit by more than the 20% that the check allows, and the check fails (make noise-check exits non-zero).

**Method.** `make noise-check` runs the command bench noisecheck (raktia/noisecheck.py) through `signoff sim`, which supplies the models, the extracted core (build/layout/*.oriented.spice) and the schematics of the sampler, buffer and bias tree. No row reads the bench, so sign-off runs never start it. The crossing ss, 1.62 V, 70 C is run as `make noise-check CORNER=ss_0C AT="--at vdd=1.62 --at temp=70"`.

The bench is the noise bench's circuit (bias tree, core, CDS sampler, buffer, 2 pF ADC load, 0 nA input) with two injection points: vinj, a PWL voltage between the reference resistor and the core's inp, and itail, a PWL current from the buffer's tail net to ground. ngspice cannot reach a subcircuit's inner net, so the deck uses a bench copy of the buffer subcircuit (buffer_tail) with tail as a sixth port, written from the netlist that signoff supplies. The cell files are unchanged. Devices are silent in a transient, so only the injected sources act.

The sources are sized from the bench's own operating point, and both are raised by a common factor of 10 so that the readings stand far above the transient's own error (the floor row below):

| Source | Stands for | Density at tt |
|---|---|---|
| vinj | OTA input-referred density, median of .noise over 100 kHz to 1 MHz (42.1 nV/rtHz, estimate) | 421 nV/rtHz |
| itail | sqrt(4kT gamma gm) of the tail device, gamma 2/3, gm 44.3 uS (0.700 pA/rtHz) | 7.00 pA/rtHz |

Each source is a linear PWL through Gaussian points 5 ns apart (numpy default_rng, fixed seeds), so its one-sided density is 2 sigma^2 T sinc^4(f T) with T = 5 ns. A linear PWL has the triangle's transform squared, sinc^4, where a staircase would have sinc^2. The density at 20 MHz, the top of the hold error's power, is 0.94 of its low-frequency value. The transient uses `.options method=gear klu` and a 5 ns step limit. Each case runs as 8 transients of 17 frames with their own seeds, four at once, and the first frame of each run is dropped, which leaves 128 frames. A noiseless run with the same PWL breakpoints is subtracted frame by frame, and a run without breakpoints shows the floor of the transient. A frame's reading is out in the middle of cycle 5 of the next frame.

The estimator side runs AC analyses of the same bench without KLU: vinj to v1 in the integration state (1 GOhm from inn to v1 for the operating point), times 4 sin^2(pi f 8 us) and |v(out)/v(v1)|^2 at 10 kHz, and itail to out(t) - a_b v3(t - 6.5 us) in the hold state through the noise bench's delay line. The per-sample variance is the integral of |H|^2 times the source density from 1 Hz to 1 GHz, unfolded, and is compared with the variance of the 128 readings (127 degrees of freedom, about 12.5% rms of scatter on a variance and 6% on an rms).

**Result.** The check ran at commit f89ea00. At tt the simulations ran on the working tree that became that commit, with the same decks and sources. Both reports were read again at commit d5cdf1d with `python3 -m raktia.noisecheck report FOLDER`, which adds the fit of the change after the sample edge. The table gives the rms of the readings at out, at the 10x sources.

| Corner | Case | Transient | Estimator | Variance ratio | Frames |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | vinj | 4253 uV | 3066 uV | 1.92 | 128 |
| tt, 1.8 V, 27 C | itail | 1240 uV | 907 uV | 1.87 | 128 |
| ss, 1.62 V, 70 C | vinj | 4253 uV | 3505 uV | 1.47 | 128 |
| ss, 1.62 V, 70 C | itail | 1082 uV | 891 uV | 1.48 | 128 |

Both corners use the same seeds, so their readings correlate (0.99 for vinj, 0.94 for itail), and the difference between the corners' ratios comes mostly from the estimator side. The transient's own error is small against these readings, as the following rows show.

| Corner | Noiseless readings, frame to frame | Run without breakpoints against the noiseless run |
|---|---|---|
| tt | 6.4 uV rms | 25.5 uV rms |
| ss, 1.62 V, 70 C | 2.2 uV rms | 6.4 uV rms |

The cause of the vinj excess lies at the second sample. The reading splits into a_b v3 10 ns before the sample edge and what the hold adds after it. Before the edge the readings hold 2546 uV rms at tt, close to the estimator's 3066 uV. After it the hold adds 2378 uV rms, correlated +0.49 with the part before, and 1.48 times the follower's lag at the edge (a_b v3 - out) fits that change with R^2 0.79. This is the mechanism of the note "Model: the second sample lands late on C_H": the buffer's input pair holds about 1 pF from gate to tail, its charge follows the lag of out behind v3, and once the sample opens that charge settles onto C_H. For noise above the follower's bandwidth the lag at the edge is large, so the held value moves on by about 1.5 times it. Taking the held value as a_b v3 + 1.48 (a_b v3 - out) from the tracking AC, with the factor fitted to the same readings, with a_b v3 at the first sample, gives 4161 uV rms and a variance ratio of 1.04 at tt. At ss, 1.62 V, 70 C the factor is 1.29 (R^2 0.79) and the ratio 0.96. The estimator's other simplifications change less: at tt the integral on the noise bench's dec 40 grid gives 2966 uV and v3/v1 at each frequency in place of |v(out)/v(v1)| at 10 kHz gives 2968 uV, and at ss, 1.62 V, 70 C they give 3432 and 3132 uV against 3505 uV.

The itail excess also lies at the sample edge, but it is not closed. At tt a_b v3 carries 352 uV rms at the edge, which the hold-state calculation has no place for, because the sampler holds v3 to the island (C2 + C_H + C_p) until the edge while the tail moves it through the pair's capacitance. The change after the edge is 1386 uV rms against the stationary 907 uV, correlated -0.52 with the part before. The follower's lag alone does not fit it (R^2 0.00), but v3 and out at the edge together do: -1.34 v3 - 4.01 out explains 76% of it and leaves 680 uV rms (at ss, 1.62 V, 70 C, 451 uV at the edge, 1263 uV after it, and -0.85 v3 - 3.20 out explains 80% and leaves 561 uV). The buffer's state at the edge comes from the tracking state, and its charge settles onto C_H after the edge, which the hold-state delay line cannot see on the sample's side of the read. A transfer of the read that starts from the tracking state at the edge is needed to close it.

The OTA term of the noise bench is therefore likely understated by up to this factor for its part above the follower's bandwidth, and the hold term by a similar amount. The noise bench is unchanged by this check.

The fold into the band is tested separately (tests/test_model.py): a continuous process with a white part to 500 kHz, a part from 93.75 to 156.25 kHz and a part from 10 to 400 Hz, sampled once a frame over 8192 frames, gives the model's band rms within 15% of noise.folded of the same spectrum, and a factor of 2 on the fold fails.

The following run times were seen with other simulations sharing the 8 cores.

| Corner | Transfer run | Transient runs, each | CPU | Wall time |
|---|---|---|---|---|
| tt | 16 s | 82 to 402 s | 98 min | 28.5 min |
| ss, 1.62 V, 70 C | 9.5 s | 57 to 341 s | 93 min | 26.9 min |
