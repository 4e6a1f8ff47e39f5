# Buffer window, attempt 2: a long tail under the short pair

## 1. Change

On top of the 334.4/0.5 um pair of attempt 1, the tail went from 8/2 um to 20/8 um. At tt it carries the same current as before (2.26 against 2.24 uA), and at ss_0C 2.41 against 2.25 uA, because the longer device has a lower threshold than the 2 um reference diode. The aim was a tail that holds 90% of its current down to a smaller V_DS, since the bench's low edge is where the buffer current falls below 0.9 of its centre value. The mirror is unchanged. The runs used commit 4bc01e8 with these changes in cells/buffer.spice, and every figure below comes from the schematic.

## 2. Figures

The table gives the buffer bench without mismatch (`signoff sim signoff/raktia.toml buffer --corner CORNER`, with `--at temp=70` for the 70 C row) and 30 draws of `signoff sim signoff/raktia.toml buffer --corner tt --samples 30`.

| Figure | Unchanged cell | Attempt 1 | Attempt 2 |
|---|---|---|---|
| low_v at ss_0C | 0.514 V | 0.446 V | 0.440 V |
| high_v at ss_0C | 1.156 V | 1.076 V | 1.076 V |
| gain at ss_0C | 0.9900 | 0.9806 | 0.9806 |
| offset_mv at tt | -0.40 mV | +1.66 mV | +1.67 mV |
| offset_mv at tt, 70 C | +0.38 mV | +3.69 mV | +3.76 mV |
| offset_mv over 30 draws at tt, mean | -0.34 mV | +1.73 mV | +1.73 mV |
| offset_mv over 30 draws at tt, sigma | 0.58 mV | 0.56 mV | 0.57 mV |
| low_v and high_v at tt | 0.484 and 1.366 V | 0.400 and 1.262 V | 0.382 and 1.264 V |
| low_v and high_v at ff_70C | 0.444 and 1.592 V | 0.336 and 1.462 V | 0.306 and 1.452 V |

The pair is that of attempt 1, so its gate area stays at 167.2 um2 (1.42 pF at 8.5 fF/um2). Its gate-to-tail capacitance reads 0.59 pF at ss_0C and 0.58 pF at tt against 0.76 and 0.75 pF for the unchanged cell (one pair device at its centre bias, 1 V at 100 kHz on source and body, block run of the schematic). The buffer's input capacitance at ss_0C is 131 fF at 0.47 V, 97 fF at 0.81 V and 312 fF at 1.15 V (input admittance at 100 kHz, block runs of the buffer schematic).

## 3. Cause

At the low edge the tail's V_DS is 86 mV against 94 mV in attempt 1 (operating points of the buffer schematic at ss_0C). Its length only flattens the slow fall of current from channel-length modulation. Where the tail leaves saturation is set by its inversion level, and vbn fixes that level for every tail geometry. At ss, 0 C vbn is 0.634 V against a tail threshold of 0.57 to 0.59 V, so the device sits in moderate inversion and loses 10% of its current near 85 mV whatever its W/L. vbn belongs to the shared bias tree (1 uA in a 4/2 um diode), and the buffer cannot move it.

## 4. Verdict

buffer_low is missed by 40 mV at ss_0C, and buffer_high is met. The 6 mV gained does not justify the larger tail. The cell was not kept.
