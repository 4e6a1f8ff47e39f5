# Offset: switching buses beside vbn in the drawn detector

**Seen.** With the drawn detector in the channel (.ci/run on a clean clone of commit 77b9f1f), the offset row read -120.9 pA at tt and 70 C (mean - 3 sigma of 30 draws) against -100 pA. The same row read -86.0 pA with no detector and -85.2 pA with the detector's schematic. Nominal runs of the offset bench at tt and 70 C (`signoff sim signoff/raktia.toml offset --corner tt --at temp=70 --samples 0` on the tree of commit c979ba0, every other block extracted) read -31.9 pA with the drawn detector and -8.85 pA with its schematic.

**Cause.** Both nominal runs were repeated with v1, inn, v3 and out saved. v1 and inn moved alike in the two runs: v1 changed by 0.21 mV more between the two samples with the drawn detector. The held node v3 and out, however, stepped by up to 9 mV at each edge of rst, and out read 1.19 mV higher at frame 1's read. The extraction coupled vbn to rst by 7.4 fF and to hold by 7.6 fF, because the channel's packing had put vbn's metal3 bus between the rst and hold buses. The two signals rise and fall together, so each edge put about 27 fC onto vbn. vbn is the high-impedance bias of the whole channel, and the buffer, whose input is the held node, and the OTA both follow it.

**Fix.** In layout/overrange.tcl, vbn and vpre take the tracks after v1, vss and vdd, each to the right edge of the cell, and a vss shield takes the next track. As a result, no switching bus runs beside either. The vss and vdd buses also run to the right edge, and the loop reset gate's supply lanes drop straight onto them. The extracted coupling from vbn to rst falls to 0.33 fF and from vbn to hold to below 0.3 fF, and the coupling from vpre to hold falls from 8.1 to 1.65 fF. The cell grows from 4098 um2 to 4382 um2.

The offset bench then read -6.12 pA nominal at tt and 70 C, and -82.2 pA (mean - 3 sigma of 30 draws, sigma 23.7 pA) against -100 pA (`signoff sim signoff/raktia.toml offset --corner tt --at temp=70 --samples 30` on the same tree with this layout).

The detector's own figures are given below. Each cell holds the nominal value and then the range over 20 draws, from `signoff sim signoff/core.toml overrange --samples 20` at tt, ss_0C and ff_70C, and from the raktia.toml configuration at ss_0C_lowcap.

| Corner | trip_high_mv | trip_low_mv | v1_kick_mv | supply_ua |
|---|---|---|---|---|
| tt | 460.3; 454.4 to 464.7 | 458.6; 451.6 to 463.4 | 1.01; 0.96 to 2.27 | 0.407; 0.35 to 0.45 |
| ss_0C | 464.0; 457.8 to 469.2 | 457.5; 450.3 to 462.6 | 1.01; 0.93 to 1.08 | 0.334; 0.29 to 0.37 |
| ss_0C_lowcap | 460.9; 452.8 to 466.2 | 457.5; 448.2 to 463.3 | 1.01; 0.94 to 1.08 | 0.334; 0.29 to 0.37 |
| ff_70C | 456.4; 451.4 to 460.2 | 462.1; 455.5 to 465.5 | 1.84; 1.10 to 3.08 | 0.627; 0.56 to 0.68 |

No draw trips in range or late, and every draw is cleared by the next reset. The nominal kick on v1 at the fall of rst fell from 2.53 to 1.01 mV at tt and from 2.64 to 1.84 mV at ff_70C. The former couplings onto vbn were not the cause of this fall: with 7.43 fF from rst and 7.57 fF from hold added back to the new extraction, the nominal kick at tt read 1.02 mV. Adding up the charges points instead to the plate couplings. At the fall of rst, plate_lo rises by 0.85 V onto plate through 2.66 fF, and hold falls and hold_b rises through 1.77 and 0.83 fF, against 0.99 and 0.50 fF before. The net charge is therefore about +0.6 fC against +1.3 fC before. The project's kick row is judged at the nominal point. Draws at tt and ff_70C still exceed 2 mV, and this step falls before the first sample, which CDS removes.
