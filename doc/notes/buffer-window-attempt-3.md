# Buffer window, attempt 3: a quarter of the buffer current

## 1. Change

On top of the 334.4/0.5 um pair of attempt 1, the tail went from 8/2 um to 5/8 um, which cuts the buffer current from 2.24 to 0.53 uA at tt (0.55 uA at ss_0C). The pair then runs at a quarter of its current density, and its V_GS falls with it. The mirror's output device went from 947 to 845 um against the 1000 um diode, so that the fixed offset at tt sits between -1.0 mV at 27 C and +0.8 mV at 70 C. Power falls by about 3 uW at tt. The runs used commit 4bc01e8 with these changes in cells/buffer.spice, and every figure below comes from the schematic.

## 2. Figures

The table gives the buffer bench without mismatch (`signoff sim signoff/raktia.toml buffer --corner CORNER`, with `--at temp=70` for the 70 C row) and 30 draws of `signoff sim signoff/raktia.toml buffer --corner tt --samples 30`.

| Figure | Unchanged cell | Attempt 3 |
|---|---|---|
| low_v at ss_0C | 0.514 V | 0.392 V |
| high_v at ss_0C | 1.156 V | 1.086 V |
| gain at ss_0C | 0.9900 | 0.9810 |
| offset_mv at tt | -0.40 mV | -1.04 mV |
| offset_mv at tt, 70 C | +0.38 mV | +0.80 mV |
| offset_mv over 30 draws at tt, mean | -0.34 mV | -0.98 mV |
| offset_mv over 30 draws at tt, sigma | 0.58 mV | 0.58 mV |
| low_v and high_v at tt | 0.484 and 1.366 V | 0.332 and 1.272 V |
| low_v and high_v at ff_70C | 0.444 and 1.592 V | 0.250 and 1.462 V |
| offset_mv at ss_0C and ff_70C | -1.94 and +1.47 mV | -4.02 and +3.20 mV |

The gate area stays at 167.2 um2 per device (1.42 pF at 8.5 fF/um2). The gate-to-tail capacitance reads 0.53 pF at ss_0C and 0.52 pF at tt, against 0.76 and 0.75 pF for the unchanged cell (one pair device at its centre bias, 1 V at 100 kHz on source and body, block run of the schematic). The buffer's input capacitance at ss_0C is 106 fF at 0.47 V, 104 fF at 0.81 V and 222 fF at 1.15 V (input admittance at 100 kHz, block runs of the buffer schematic).

The row figures therefore meet buffer_low and buffer_high, with the offset sigma and gate area of the unchanged cell. The channel does not follow. The channel bench (`signoff sim signoff/raktia.toml channel --corner CORNER`, extracted core, buffer from its schematic) gave the figures below.

| Corner | Unchanged cell | Attempt 3 |
|---|---|---|
| ff_70C, inl_pct | 0.114% | 3.66% |
| ff_70C, gain_mohm | 55.06 MOhm | 52.44 MOhm |
| ss_0C_lowcap, inl_pct | 0.716% | 3.26% |
| ss_0C_lowcap, gain_mohm | 54.06 MOhm | 51.54 MOhm |
| ss_0C_lowcap, offset_pa | 10.9 pA | 126.6 pA |

## 3. Cause

When the clamp returns v3 to vclamp ahead of the next frame's samples, v3 steps by up to 0.33 V at full scale, and the buffer must carry that step onto the 2 pF load. A 0.33 V step down at the input settles to 1 mV in 0.54 us for the unchanged cell and in 2.36 us at 0.53 uA, where the output slews at 0.14 V/us against 0.59 V/us (transient block runs of the buffer schematic at tt). The next ramp starts before the follower has caught up, so every frame carries an error that grows with the step from the previous frame. At ff_70C the output in frame 2 was still 0.24 V above vclamp 0.5 us after the clamp step (0.02 V for the unchanged cell), and that frame read 1.1727 V against 1.2132 V.

The table below gives the same pair with other tail widths at L = 8 um, each with its mirror ratio trimmed at tt. It places the current that the channel needs. The currents are operating points of the buffer schematic at tt, and the other figures come from the buffer and channel benches named above.

| Tail | Output device | Current at tt | low_v at ss_0C | high_v at ss_0C | inl_pct at ff_70C |
|---|---|---|---|---|---|
| 5/8 um | 845 um | 0.53 uA | 0.392 V | 1.086 V | 3.66% |
| 6/8 um | 845 um | 0.65 uA | 0.400 V | 1.086 V | 3.10% |
| 9.3/8 um | 870 um | 1.04 uA | 0.416 V | 1.084 V | 1.26% |
| 14/8 um | 900 um | 1.57 uA | 0.428 V | 1.080 V | 0.22% |
| 8/2 um (attempt 1) | 947 um | 2.27 uA | 0.446 V | 1.076 V | 0.14% |

At ff_70C inl reaches 1% near 1.2 uA, and the low edge meets 0.40 V only at 0.65 uA or less. ss_0C_lowcap starts from 0.72% and was not swept, so it needs at least as much current.

## 4. Headroom at ss, 1.62 V, 0 C

The low edge is the pair's V_GS plus the V_DS at which the tail keeps 0.9 of its current. The tail needs 86 to 94 mV for every geometry tried, because vbn fixes its inversion level (attempt 2). A low edge of 0.40 V then asks V_GS of at most 0.314 V at the edge. The lvt pair at 0.5 um has a threshold of 0.561 V, and in 167 um2 it gets there only at about 0.65 uA in the tail (0.306 V at 0.53 uA).

The window's width hardly depends on the pair. It is vdd less the mirror's V_SG, the input device's least V_DS (about 0.1 V) and the tail's 86 mV, and the two rows ask 0.66 V of it. With the 1000 um mirror, V_SG is 0.80 V at 2.25 uA and 0.74 V at 0.55 uA, so the width is 0.63 to 0.64 V at the present 2.25 uA, 0.65 V at 1.57 uA, 0.67 V at 1.04 uA and 0.69 V at 0.53 uA. Near 1.2 uA, the least current that keeps inl within 1% at ff_70C, the window is about 0.66 V wide by interpolation, no wider than the span between the two rows, and its low edge sits near 0.42 V with a 167 um2 pair. Moving it down by 20 mV needs about twice the pair's current density, which means twice the gate area at that current. A pair of twice the area (668.8/0.5 um) at 1.57 uA gave 0.406 and 1.058 V, missing both rows, with 1.09 pF of gate-to-tail capacitance against 0.76 pF for the unchanged cell (buffer bench at ss_0C and AC block run, schematic). That capacitance would also raise the held node's noise and the hold lag.

## 5. Verdict

The cell meets buffer_low and buffer_high at ss_0C with a 0.58 mV offset sigma and an unchanged gate area, but the channel's inl, a row of the specification, fails at ff_70C and ss_0C_lowcap. The cell was not kept. With five transistors at 1.62 V and 0 C, 0.40 V is out of reach at a current that the channel can use.
