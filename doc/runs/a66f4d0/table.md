| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read error of the worst frame at the nominal 50 MOhm, of 6 nA, typical corner | at most 23 | 6.8605 | % | tt | 6.8605 | 6.8605 | met on the schematic |
| Read error of the worst frame at the nominal 50 MOhm, of 6 nA | at most 23 | 16.652 | % | ss_0C | 6.5445 | 16.652 | met on the schematic |
| Conversion gain, core extracted once drawn | at least 40, at most 60 | 42.212 | MOhm | ss_0C | 42.212 | 53.779 | met on the schematic |
| INL over -6 to +6 nA, of full scale | at most 1 | 0.20144 | % | ss_0C_lowcap | 0.022955 | 0.20144 | met on the schematic |
| Input noise 1 Hz to 1 kHz, rms, estimate from .noise and sampled kT/C | at most 3 | 2.3869 | pA | ss_0C temp=70 vdd=1.62 | 1.6651 | 2.3869 | met |
| Input offset, mean and 3 sigma under mismatch, no trim | at least -100, at most 100 | -86.025 | pA | tt temp=70, 3sigma of 30 samples | -86.025 | 78.36 | met |
| Supply power with bias reference and sequencer | at most 27 | 24.97 | uW | tt | 24.97 | 24.97 | met on the schematic |
| OTA DC gain under mismatch, every sample | at least 40 | 45.96 | dB | ff_70C sample 10 | 45.96 | 58.052 | met |
| Phase margin, reset loop | at least 55 | 58.294 | deg | ff_70C temp=0 vdd=1.98 | 58.294 | 75.189 | met |
| Phase margin, integration loop | at least 55 | 88.06 | deg | ff_70C temp=0 vdd=1.98 | 88.06 | 94.602 | met |
| From reset release after a supply ramp to the first frame within 1% of full scale | at most 40 | 21 | us | tt | 21 | 21 | met on the schematic |
| Model conversion gain against the transistor channel, same corner | at most 3 | 0.50619 | % | ss_0C | 0.10258 | 0.50619 | met |
| Input noise 1 Hz to 1 kHz, rms, from the model | at most 1.5 | 1.9587 | pA | ff_70C | 1.6333 | 1.9587 | missed (stretch) |
| Self-checking sequencer bench against its model, mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 47.429 | ns | tt | 47.429 | 47.429 | met |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1845 | ns | tt | 0.1845 | 0.1845 | met |
| Routing DRC and antenna violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Buffer input window, low edge, against v3 at ss, 1.62 V, 0 C, MIM low | at most 0.4 | 0.536 | V | ss_0C | 0.536 | 0.536 | missed |
| Buffer input window, high edge, against v3 at ss, 1.62 V, 0 C, MIM low | at least 1.06 | 1.188 | V | ss_0C | 1.188 | 1.188 | met |
| Full-scale step in the reset state, settled to 1 mV | at most 2 | 0.92674 | us | ss_0C | 0.84654 | 0.92674 | met |
| v1 from vref at the end of the reset, no latch | at most 20 | 0.69976 | mV | ff_70C | 0.11507 | 0.69976 | met |
| ptop after a 20 mV step of vref, settled to 1 mV | at most 2 | 0.286 | us | ss_0C | 0.166 | 0.286 | met |
| Phase margin of the common-mode servo loop, by double injection at its gate | at least 55 | 60.334 | deg | ff_70C | 60.334 | 72.288 | met |
| OTA DC gain under mismatch, ff at 1.62 V and 70 C | at least 40 | 42.632 | dB | ff_70C vdd=1.62 sample 10 | 42.632 | 52.715 | met |
