# Buffer window, attempt 1: a short, wide input pair

## 1. Change

The input pair went from 44/3.8 um to 334.4/0.5 um, with junctions scaled by the cell's rule (W * 0.29 um). The gate area stays at 167.2 um2 per device, so the mismatch budget holds, while W/L rises 76 times to push the pair deeper into weak inversion at the same 1.1 uA per side. The mirror (1000 and 947/0.6 um) and the tail (8/2 um, 2.25 uA) are unchanged. The runs used commit 4bc01e8 with only this change in cells/buffer.spice, and every figure below comes from the schematic.

## 2. Figures

The table gives the buffer bench without mismatch (`signoff sim signoff/raktia.toml buffer --corner CORNER`, with `--at temp=70` for the 70 C row) and 30 draws of `signoff sim signoff/raktia.toml buffer --corner tt --samples 30`, beside the same runs of the unchanged cell.

| Figure | Unchanged cell | Attempt 1 |
|---|---|---|
| low_v at ss_0C | 0.514 V | 0.446 V |
| high_v at ss_0C | 1.156 V | 1.076 V |
| gain at ss_0C | 0.9900 | 0.9806 |
| offset_mv at tt | -0.40 mV | +1.66 mV |
| offset_mv at tt, 70 C | +0.38 mV | +3.69 mV |
| offset_mv over 30 draws at tt, mean | -0.34 mV | +1.73 mV |
| offset_mv over 30 draws at tt, sigma | 0.58 mV | 0.56 mV |
| low_v and high_v at tt | 0.484 and 1.366 V | 0.400 and 1.262 V |
| low_v and high_v at ff_70C | 0.444 and 1.592 V | 0.336 and 1.462 V |

The pair's gate-to-tail capacitance was taken from one pair device at its centre bias, with 1 V at 100 kHz on source and body together and gate and drain held. The input capacitance is the buffer's small-signal input admittance at 100 kHz. Both are block runs of the schematic at ss_0C, given in the table below.

| Figure | Unchanged cell | Attempt 1 |
|---|---|---|
| W * L per device | 167.2 um2 | 167.2 um2 |
| W * L * Cox at 8.5 fF/um2 | 1.42 pF | 1.42 pF |
| Gate to tail, AC | 0.76 pF | 0.58 pF |
| Input capacitance at 0.47 V | 213 fF | 111 fF |
| Input capacitance at 0.81 V | 23 fF | 98 fF |
| Input capacitance at 1.15 V | 131 fF | 309 fF |

The channel bench (`signoff sim signoff/raktia.toml channel --corner CORNER`, extracted core, buffer from its schematic) gave the figures below.

| Corner | Unchanged cell | Attempt 1 |
|---|---|---|
| ff_70C, gain_mohm and inl_pct | 55.06 MOhm, 0.114% | 50.70 MOhm, 0.140% |
| ss_0C_lowcap, gain_mohm and inl_pct | 54.06 MOhm, 0.716% | 50.73 MOhm, 0.626% |
| ff_70C, offset_pa | -40.3 pA | -135.4 pA |

## 3. Cause

At the low edge the pair's V_GS is 0.352 V and the tail's V_DS 0.094 V (operating point of the buffer schematic at ss_0C with 0.446 V in). A 76 times larger W/L would take about 150 mV off V_GS in weak inversion at 0 C, but only 72 mV came off, because the lvt threshold rises at short length from 0.476 V at 3.8 um to 0.561 V at 0.5 um. The high edge falls with V_GS by about the same amount, so the window slides down without growing.

The wide device also raises the input capacitance inside the window from 23 to 98 fF, mostly gate-to-drain overlap onto the mirror node, which the loop does not bootstrap. The channel's gain falls by 6 to 8% with it. The pair's output conductance at 0.5 um halves the loop gain (gain 0.981), so the fixed offset and its drift with temperature grow and the mirror ratio would need trimming again.

## 4. Verdict

buffer_low is missed by 46 mV at ss_0C, and buffer_high is met. The cell was not kept.
