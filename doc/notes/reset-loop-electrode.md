# Reset loop: the electrode's series resistance

**Run.** The stability bench at the 16 conditions of the four corners (1.62 and 1.98 V, 0 and 70 C), once for each corner, with the electrode's series resistance swept: `signoff sim signoff/raktia.toml stability --corner CORNER --at vdd=1.62,1.98 --at temp=0,70 --at rsol=1,3k,10k,20k,30k,50k,100k,200k,300k,500k,1meg,1t`, on commit ffde311, every block from its extracted layout (capacitance only), no mismatch. 1 TOhm stands for an open electrode. Outside CI.

**Seen.** Every bench drives iin through 0.5 pF of double layer in series with 100 kOhm, and the specification gives the series resistance no value. The reset loop's margin is largest near 100 kOhm and falls on both sides. The table gives pm_reset in degrees at the conditions where it binds, and the lowest of the 16 conditions for each loop.

| rsol | 1 Ohm | 3k | 10k | 20k | 30k | 50k | 100k | 200k | 300k | 500k | 1M | open |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pm_reset, ss_0C_lowcap, 1.62 V, 70 C | 43.1 | 44.6 | 47.7 | 51.4 | 54.4 | 58.2 | 59.5 | 54.4 | 51.1 | 48.2 | 45.8 | 43.4 |
| pm_reset, ss_0C, 1.62 V, 70 C | 49.7 | 51.1 | 54.3 | 58.1 | 61.0 | 64.8 | 66.1 | 60.7 | 57.3 | 54.2 | 51.7 | 49.2 |
| pm_reset, ff_70C, 1.98 V, 0 C | 49.6 | 49.9 | 50.8 | 51.9 | 53.1 | 55.1 | 58.2 | 59.9 | 60.0 | 59.6 | 59.1 | 58.4 |
| pm_reset, lowest of 16 | 43.1 | 44.6 | 47.7 | 51.4 | 53.1 | 55.1 | 58.2 | 54.4 | 51.1 | 48.2 | 45.8 | 43.4 |
| pm_servo, lowest of 16 | 53.4 | 53.9 | 54.9 | 56.2 | 57.1 | 58.4 | 59.4 | 59.2 | 58.9 | 58.5 | 58.1 | 57.6 |
| pm_integrate, lowest of 16 | 84.2 | 84.3 | 84.6 | 85.0 | 85.4 | 86.1 | 88.0 | 91.6 | 94.9 | 99.7 | 97.5 | 76.6 |

Of the twelve values, only 50 kOhm and 100 kOhm keep the reset loop at 55 degrees or more at all 16 conditions. The servo falls below 55 degrees at 10 kOhm or less. The integration loop keeps 76 degrees or more at every value.

**Cause.** The electrode hangs on inn, on the side of the probe that drives the OTA's gate. The loop crosses at 4.9 to 6.7 MHz at ss_0C_lowcap, 1.62 V, 70 C over the sweep (5.32 MHz at 100 kOhm) and at 3.41 MHz at ff_70C, 1.98 V, 0 C with 100 kOhm. There, 0.5 pF has a reactance of about 60 and 93 kOhm, where the margin peaks at each condition (100 kOhm, and 200 to 300 kOhm). The sweep fits this reading: a series resistance near that reactance makes the electrode a lossy load, which damps the loop at its crossing; far below it the electrode is a bare 0.5 pF on inn, far above it the branch is open, and either way that damping is gone. No run separates the damping from the shift of the crossing, which moves too.

**Fix.** None in the circuit. The specification's rows are met with the bench electrode at every corner and condition. The datasheet's Section 3 names the electrode and the resistances that fail, and the README names it beside the loop margins. The stability bench keeps the resistance as the parameter rsol, 100 kOhm by default, so that the sweep above repeats.
