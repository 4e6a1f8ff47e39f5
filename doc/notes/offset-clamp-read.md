# Measurement: the clamp level read during the step to vpre

**Seen.** The channel bench on the extracted core gave 67 pA of offset at tt and 119 pA at ss_0C with no mismatch (signoff sim, C1 at 8.8 um). A probe run of the same deck at 0 nA showed the held output 0.4 mV below vclamp, which is about -9 pA, while v(vclamp) at the read in cycle 5 stood 3.8 mV above its level at the end of cycle 6.

**Cause.** rst now falls at the start of cycle 5, so at the read the step of v1 to vpre is still settling. C2 carries that step onto v2 and the clamp TG passes its current into the 10 kOhm reference, which lifts v(vclamp) by mV exactly when the bench samples it. v2 is released at the end of cycle 6, and that is the level the held output is referred to.

**Fix.** raktia/channel.py and raktia/offset.py take the clamp level just before clamp opens (cycle 6.95 of the same frame) and the output at the read as before. A test gives the reference node a 3 mV bump in cycles 2 to 5 and expects the offset of the steady level.
