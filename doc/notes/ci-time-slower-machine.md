# CI time: the drawn detector on a slower machine

**Seen.** .ci/run on a clean clone of commit 2a7cdad took 86 min 22 s of wall time. The sign-off run of signoff/raktia.toml alone took 4662 s and 538.4 CPU minutes. Architecture Section 9.7 allows 30 minutes. The .ci/run of commit db0fb51, the last one with the detector's schematic in the channel, took 27 min 2 s and 176.4 CPU minutes.

**Cause.** Two things changed at once: the machine, and the detector's extraction in every bench. The two were separated by running the ranges deck for 150 us at tt, one ngspice run each, on the machine of the slow run, with two variants.

| Variant | Time |
|---|---|
| db0fb51's configuration: five blocks extracted, the detector from its schematic | 133 s |
| every block extracted | 149 s |

At db0fb51's own rate in its .ci/run (25.9 CPU minutes for four corners of 1095.5 us), 150 us takes about 53 s. The machine therefore accounts for a factor of about 2.5, and the detector's extraction for about 12%. A nominal run of the offset bench took about 50 s on this machine. In db0fb51's .ci/run the bench took 23.8 CPU minutes over 62 runs, about 23 s a run.

The .ci/run of commit 5cf0bbb, on the same machine with no other runs beside it, took 61 min 56 s, and its sign-off of signoff/raktia.toml took 3287 s and 373.7 CPU minutes. During part of the 2a7cdad run, diagnostic simulations had run beside it.

**Fix.** None yet. On this machine the 30-minute budget cannot be held without cutting the benches' work by more than half. The figure stands in signoff/pending. Remeasuring on a machine of db0fb51's speed, or shortening the longest single runs (the channel bench with the sequencer at transistor level and the ranges transient), are the ways open.
