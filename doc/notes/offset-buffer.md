# Offset: the buffer's fixed part

**Seen.** At tt with no mismatch the channel bench reads -34 pA of offset (schematic, CI run of commit 81b824b). Block runs of the first channel's buffer schematic gave 2.0 mV of fixed offset at 27 C and 2.8 mV at 70 C, with a mismatch sigma of 0.72 and 0.89 mV (40 draws).

**Cause.** In the five-transistor follower the mirror diode sits at vdd - V_SG and the output at the input level, so the two halves of the pair and of the mirror see different drain voltages. The output conductances turn that difference into a current error, which the loop leaves as an input offset of about the difference divided by the loop gain (near 100). The lvt pair's own conductance dominates: at L = 3.8 um it is about 165 nS at 1.1 uA against 110 nS for the PMOS at L = 0.6 um, and it hardly falls with L at a fixed gate area, so no length makes the loop gain several times larger. The sample switch's injection is only 0.1 to 0.3 mV.

**Why the drains are not made equal.** Equal drain voltages at vclamp = 0.9 V need V_SG = 0.9 V at tt. The same mirror gives about 0.97 V at ss, 0 C, which leaves the diode at 0.65 V and puts the top of the input range near 0.95 V, far below the 1.15 V that v3 reaches at ss_0C_lowcap. A mirror of 400/2 um (diode at 0.93 V at tt) gave 0.22 mV of offset at tt but a slope of 0.22 at 1.15 V at ss_0C_lowcap (block runs of the buffer schematic). A longer L in the mirror raises V_SG in the same way.

**Fix.** The mirror is kept short and very wide (1000/0.6 um) for the input range, and the output device is 5.3% narrower than the diode (947 um). The ratio takes out the current error at 0.5 vdd at tt, so the residue is what the temperature moves: V_SG falls by about 2 mV/K while the ratio's term grows only with kT/q. The table gives the buffer bench's offset_mv figure (schematic, no mismatch) and 30 draws of `signoff sim signoff/raktia.toml buffer --corner tt --samples 30`, with `--at temp=70` for the second row.

| Condition | Fixed offset | Mean of 30 draws | Sigma | abs(mean) + 3 sigma |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | -0.40 mV | -0.34 mV | 0.58 mV | 2.09 mV (44 pA at 47 MOhm) |
| tt, 1.8 V, 70 C | +0.38 mV | +0.45 mV | 0.59 mV | 2.22 mV (47 pA) |

The ratio holds only at typical process. The fixed offset is -1.94 mV at ss_0C and ss_0C_lowcap and +1.47 mV at ff_70C, where no offset row applies.

**Since then.** The pair went to 22/3.8 um, half its gate area, for the noise of the sample edge (note "Noise: what a held sample sees"), which raises its sigma by about 1.4. The offset bench at tt with 30 draws (signoff sim, extracted core) then gave -63.9 to 45.5 pA at 27 C and -88.3 to 23.8 pA at 70 C, and the full schematic -100.8 pA at 70 C. The output device went from 947 to 937 um, which moves the buffer's fixed offset by about -0.46 mV (buffer bench at tt: -1.04 mV at 27 C, -0.30 mV at 70 C), and the sign-off run of commit 06e5034 gave -54.3 to 55.2 pA at 27 C and -77.9 to 34.4 pA at 70 C (mean - 3 sigma and mean + 3 sigma of 30 draws, extracted core), -90.9 pA at 70 C on the full schematic. The ratio only centres the offset at tt, where the row applies.
