# Model: the buffer's window is not where it clips

**Seen.** The first model bench stopped at ss_0C_lowcap with "the model clips inside -6 to +6 nA", while the channel bench converts there with 0.72% INL (sign-off run of commit 9388908, extracted core).

**Cause.** The model took the buffer's range from the window of the buffer bench: the slope within 0.98 of its value at vclamp. That window (0.514 to 1.156 V at ss_0C, buffer bench of the same run, schematic) is a linearity budget, not a limit of the output, and at ss_0C_lowcap v3 swings to about 1.14 V at -6 nA, at its edge.

**Fix.** The model follows both DC curves (the OTA's input error against its output, and the buffer's output against v3), so their bending shows as INL in the frames. A frame is counted as clipped only where the OTA's gain falls to 20 dB or the buffer's slope to half its value at vclamp, where the output no longer follows. The buffer window row keeps its own definition in the buffer bench.
