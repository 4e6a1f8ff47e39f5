# Buffer: input window at ss_0C_lowcap

**Seen.** With vclamp at 0.5 vdd, v3 swings 0.47 to 1.15 V at ss_0C_lowcap. The buffer bench gives the window and centre gain in the table below (schematic, buffer 44/3.8 um lvt pair, 1000/0.6 um mirror). The DC slope stays near 0.99 well past both edges, but the input capacitance does not. At ss_0C_lowcap it is 23 fF at 0.81 V, 211 fF at 0.47 V and 131 fF at 1.15 V (small-signal input admittance at 100 kHz, block runs of the buffer schematic). The first channel's buffer (40/4.2 and 300/0.6 um) gave 238 and 369 fF there.

| Corner | low_v | high_v | gain |
|---|---|---|---|
| tt | 0.484 V | 1.366 V | 0.9902 |
| ss_0C | 0.514 V | 1.156 V | 0.9900 |
| ss_0C_lowcap | 0.514 V | 1.156 V | 0.9900 |
| ff_70C | 0.444 V | 1.592 V | 0.9903 |

**Cause.** Below the low edge the tail leaves saturation, the tail node stops following the input, and the pair's bootstrapped gate capacitance (about 0.73 pF at 167 um2) reappears on v3. Above the high edge the input device enters triode and its gate-to-drain capacitance onto the fixed mirror node grows. The window is about vdd - V_SG(PMOS) - 0.24 V wide, and V_SG is still 0.80 V at ss, 0 C with a 1000/0.6 um mirror, so a 0.68 V wide flat window is out of reach with five transistors at 1.62 V. The charge sharing of C2 with C_H, C_p and this nonlinear capacitance during the ramp is what the channel's INL sees, more than the DC slope.

**Fix.** The mirror is made wide enough to lift the high edge to 1.156 V, and the pair's W/L is chosen so that both ends of the swing lose about the same capacitance. A numerical estimate of the v1 to output transfer at ss_0C_lowcap (C2 = 1.78 pF, C_H + C_p = 85 fF, the buffer's DC transfer and input capacitance from block runs) gives 0.33% of endpoint nonlinearity, against 1.04% for the first channel's buffer. The rows buffer_low and buffer_high at ss_0C stay as the project's own. The channel's INL row at ss_0C_lowcap decides.
