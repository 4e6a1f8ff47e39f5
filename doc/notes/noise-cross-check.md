# Noise: transient check of the estimator's transfers

The noise bench (benches/noise.sp, raktia/noise.py) estimates the channel's input noise from stationary .noise runs in two states. The CDS read is (1 + g) a_b v3(t) - g out(t) - T v1(t - 8 us) in the integration state. Here T is |v(out)/v(v1)| at 10 kHz, a_b the buffer's gain in hold, and g the share of the follower's lag at the second sample edge (a_b v3 - out) that v3 keeps after the edge, which the bench takes from its own two-frame transient at +6 and -6 nA. The hold read error is out(t) - a_b v3(t - 6.5 us) in the hold state. This check drives the same circuit with seeded noise sources in a transient and compares the variance of the readings with what those transfers give for the same sources.

## 1. Seen

The check fails at both conditions. The estimator now gives more variance than the transient, by 1.26 times (vinj) and 1.33 times (itail) at tt, and by 1.46 and 2.16 times at ss, 1.62 V, 70 C. The check allows 20%.

The first version of the check ran against the estimator before it had the edge term (T v1 taken twice through 4 sin^2(pi f 8 us), no g) and on the earlier design (C2 4.39 pF, C_H 205 fF, buffer pair 44/3.8 um, OTA stage 2 before its seven units). There the transient gave 1.9 times the estimator's variance at tt and 1.5 times at ss, 1.62 V, 70 C. The excess came from the second sample. The charge that the buffer's input pair holds in proportion to the follower's lag settles onto C_H once the sample opens, so the held value moved on by about 1.5 times the lag at the edge. That finding is why the bench gained its g term. With g in place the estimator overshoots instead, for the reasons given in section 3.3.

## 2. Method

`make noise-check` runs the command bench noisecheck (raktia/noisecheck.py) through `signoff sim`. signoff supplies the models, the extracted layout of the core (build/layout/*.oriented.spice) and the schematics of the sampler, buffer and bias tree. No row reads the bench, so sign-off runs never start it. The crossing is run as `make noise-check CORNER=ss_0C AT="--at vdd=1.62 --at temp=70"`.

The circuit is the noise bench's (bias tree, core, CDS sampler, buffer, 2 pF ADC load, 0 nA input) with two injection points. vinj is a PWL voltage between the reference resistor and the core's inp, and itail a PWL current from the buffer's tail net to ground. ngspice cannot reach a subcircuit's inner net, so the deck uses a copy of the buffer subcircuit (buffer_tail) with tail as a sixth port, written from the netlist that signoff supplies. Devices are silent in a transient, so only the injected sources act.

The sources are sized from the bench's own operating point and raised by a common factor of 10, so that the readings stand far above the transient's own error. The following table gives the densities at tt.

| Source | Stands for | Density |
|---|---|---|
| vinj | OTA input-referred density, median of .noise over 100 kHz to 1 MHz (43.8 nV/rtHz, estimate) | 438 nV/rtHz |
| itail | sqrt(4kT gamma gm) of the tail device, gamma 2/3, gm 44.2 uS (0.699 pA/rtHz) | 6.99 pA/rtHz |

Each source is a linear PWL through Gaussian points 5 ns apart (numpy default_rng, fixed seeds), so its one-sided density is 2 sigma^2 T sinc^4(f T) with T = 5 ns. The transient (benches/noisecheck/frames.sp) uses `.options method=gear klu` and a 5 ns step limit. Each source runs as 8 transients of 17 frames with their own seeds, four at once, and the first frame of each run is dropped, which leaves 128 frames. A noiseless run with the same PWL breakpoints is subtracted frame by frame. A frame's reading is out in the middle of cycle 5 of the next frame.

The estimator side (benches/noisecheck/transfer.sp) runs without KLU. Its AC analyses give each source's transfer to v1, v3 and out in the integration state, and to out - a_b v3 delayed 6.5 us by the noise bench's matched line in the hold state. T, a_b and g are taken as the noise bench takes them. g comes from the bench's two frames and measures, copied into the deck, and matches the noise bench's own edge_lag_gain (1.100 at tt, 1.8 V, 27 C from `signoff sim signoff/raktia.toml noise --corner tt --at vdd=1.8 --at temp=27`). For each source the per-sample variance, unfolded, is the integral from 1 Hz to 1 GHz of |H|^2 times the source density, where H is (1 + g) a_b H_v3 - g H_out - T H_v1 e^(-j 2 pi f 8 us) in the integration state, plus the same integral of H_out - a_b H_v3 e^(-j 2 pi f 6.5 us) in the hold state. The ratio of the readings' variance to this figure decides the check. With 127 degrees of freedom a variance scatters by about 12.5% rms. Both conditions use the same seeds, so their readings are correlated, and a difference between their ratios comes mostly from the estimator side.

## 3. Result

### 3.1 Ratios

Both conditions ran with `make noise-check` at commit 1837e39. The table gives the rms of the readings at out, at the 10x sources.

| Condition | Source | Transient | Estimator | Variance ratio | Frames | g |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | vinj | 4064 uV | 4555 uV | 0.796 | 128 | 1.100 |
| tt, 1.8 V, 27 C | itail | 977 uV | 1128 uV | 0.750 | 128 | 1.100 |
| ss, 1.62 V, 70 C | vinj | 4113 uV | 4963 uV | 0.687 | 128 | 0.952 |
| ss, 1.62 V, 70 C | itail | 830 uV | 1220 uV | 0.463 | 128 | 0.952 |

The estimator's parts are given below. The hold read error of vinj is small, as expected, because v3 is isolated from v1 in hold.

| Condition | Source | CDS read | Hold read error |
|---|---|---|---|
| tt | vinj | 4555 uV | 11.9 uV |
| tt | itail | 761 uV | 832 uV |
| ss, 1.62 V, 70 C | vinj | 4963 uV | 10.4 uV |
| ss, 1.62 V, 70 C | itail | 909 uV | 814 uV |

The transient's own error is small against the readings, as the next table shows.

| Condition | Noiseless readings, frame to frame | Run without breakpoints against the noiseless run |
|---|---|---|
| tt | 3.2 uV rms | 20.8 uV rms |
| ss, 1.62 V, 70 C | 1.3 uV rms | 5.5 uV rms |

### 3.2 Diagnostics

The diagnostics split each reading into a_b v3 10 ns before the second sample edge and the change after it, and fit that change to the follower's lag at the edge. They also take the first sample from an AC of the clamp state (clamp and sample closed), as T H_v1 - a_b H_v3 there, in place of T H_v1. These figures come from commit bcf6a24, which added the clamp-state AC. `python3 -m raktia.noisecheck transfer FOLDER` ran the transfer deck again on copies of the two run folders and read the reports again. It reproduced every ratio of section 3.1 within 0.5%.

The following table holds the vinj figures.

| Figure | tt | ss, 1.62 V, 70 C |
|---|---|---|
| a_b v3 before the edge, transient | 2825 uV | 2856 uV |
| the same from the bench's first sample T v1 | 3366 uV | 3713 uV |
| the same from the clamp-state first sample | 2945 uV | 2996 uV |
| change after the edge, transient | 1907 uV | 1875 uV |
| factor on the lag fitted to that change (R^2) | 0.893 (0.63) | 0.749 (0.60) |
| variance ratio with the fitted factor for g | 0.897 | 0.779 |
| variance ratio with the clamp-state first sample | 0.913 | 0.859 |

The following table holds the itail figures.

| Figure | tt | ss, 1.62 V, 70 C |
|---|---|---|
| a_b v3 before the edge, transient | 350 uV | 474 uV |
| the same from the bench's first sample T v1 | 395 uV | 496 uV |
| change after the edge, transient | 1141 uV | 1047 uV |
| correlation of the change with a_b v3 before the edge | -0.59 | -0.64 |
| factor on the lag fitted to that change (R^2) | -0.465 (0.03) | -0.482 (0.06) |
| R^2 of a fit to v3 and out at the edge together | 0.70 | 0.81 |
| variance ratio with the fitted factor for g | 1.22 | 0.89 |
| variance ratio with the clamp-state first sample | 0.739 | 0.424 |

On the noise bench's own frequency grid (dec 40, 1991 points to 20 MHz) the estimator moves by less than 1.5%, so the grid is not the cause.

### 3.3 Causes

For vinj the larger part of the excess is the first sample. The bench subtracts T v1 at the clamp edge, but the first sample is the charge on C2 when the clamp opens, and that charge follows v1 through the clamp's resistance (the switch and the 10 kOhm source of vclamp that the benches share) into about 5.7 pF. v1's noise above a few MHz therefore reaches the first sample only in part. With the first sample from the clamp-state AC, the part before the edge comes within 10% of the transient's variance at both conditions, where T v1 gives 1.42 times it at tt and 1.69 times at ss, 1.62 V, 70 C. The rest is g. The bench's g comes from a ramp, while the change after the edge fits a smaller multiple of the noise's lag (0.89 at tt and 0.75 at ss against 1.10 and 0.95, with R^2 near 0.6). With the clamp-state first sample alone the vinj ratio is 0.91 at tt and 0.86 at ss, inside the 20%.

For itail the edge term has the wrong form. The change after the edge runs against the value at the edge (correlation -0.6), does not follow the follower's lag (R^2 below 0.1), and is fitted by v3 and out at the edge with weights that are not those of a_b v3 - out. The estimator instead adds g times the lag with the ramp's g, and adds the hold read error as if it were independent of the state at the edge, although the tail's noise just before the edge sets both. A fitted factor alone does not close it (1.22 at tt, 0.89 at ss), nor does the clamp-state first sample. A transfer of the read that starts from the buffer's state at the edge would be needed.

Every deviation is on the side of the estimator giving more noise than the circuit. For its CDS read term the noise bench therefore overstates the OTA's contribution by about 1.26 times in variance at tt and 1.46 times at ss, 1.62 V, 70 C, and the buffer tail's by up to 2.2 times. The noise bench is unchanged by this check. All noise densities above come from .noise and are estimates.

### 3.4 Run times

The following run times were seen with other simulations sharing the 8 cores (load average up to 12).

| Condition | Transfer run | Transient runs, each | CPU | Wall time |
|---|---|---|---|---|
| tt | 34 s | 68 to 319 s | 86 min | 25.6 min |
| ss, 1.62 V, 70 C | 28 s | 71 to 324 s | 89 min | 26.2 min |
