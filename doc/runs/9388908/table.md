| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read error of the worst frame at the nominal 50 MOhm, of 6 nA, typical corner | at most 23 | 4.1686 | % | tt | 4.1686 | 4.1686 | met on the schematic |
| Read error of the worst frame at the nominal 50 MOhm, of 6 nA | at most 23 | 15.18 | % | ss_0C | 4.1686 | 15.18 | met on the schematic |
| Conversion gain, core extracted once drawn | at least 40, at most 60 | 42.723 | MOhm | ss_0C | 42.723 | 55.062 | met on the schematic |
| INL over -6 to +6 nA, of full scale | at most 1 | 0.71658 | % | ss_0C_lowcap | 0.090487 | 0.71658 | met on the schematic |
| Input noise 1 Hz to 1 kHz, rms, estimate from .noise and sampled kT/C | at most 3 | 2.8331 | pA | ss_0C | 2.4252 | 2.8331 | met on the schematic |
| Input offset, mean and 3 sigma under mismatch, no trim | at least -100, at most 100 | -89.06 | pA | tt temp=70, 3sigma of 30 samples | -89.06 | 32.882 | met on the schematic |
| Supply power with bias reference and sequencer | at most 27 | 25.446 | uW | tt | 25.446 | 25.446 | met on the schematic |
| OTA DC gain under mismatch, every sample | at least 40 | 48.188 | dB | ff_70C sample 17 | 48.188 | 55.311 | met |
| Phase margin, reset loop | at least 55 | 59.176 | deg | ff_70C | 59.176 | 76.124 | met on the schematic |
| Phase margin, integration loop | at least 55 | 96.06 | deg | ff_70C | 96.06 | 105.42 | met on the schematic |
| From reset release after a supply ramp to the first frame within 1% of full scale | at most 40 | 37 | us | tt | 37 | 37 | met on the schematic |
| Model conversion gain against the transistor channel, same corner | at most 3 | 1.3899 | % | ss_0C_lowcap | 0.11128 | 1.3899 | met on the schematic |
| Input noise 1 Hz to 1 kHz, rms, from the model | at most 1.5 | 2.777 | pA | ss_0C | 2.3848 | 2.777 | missed on the schematic (stretch) |
| Self-checking sequencer bench against its model, mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 47.388 | ns | tt | 47.388 | 47.388 | met |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1906 | ns | tt | 0.1906 | 0.1906 | met |
| Routing DRC and antenna violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Buffer input window, low edge, against v3 at ss, 1.62 V, 0 C, MIM low | at most 0.4 | 0.514 | V | ss_0C | 0.514 | 0.514 | missed on the schematic |
| Buffer input window, high edge, against v3 at ss, 1.62 V, 0 C, MIM low | at least 1.06 | 1.156 | V | ss_0C | 1.156 | 1.156 | met on the schematic |
| Full-scale step in the reset state, settled to 1 mV | at most 2 | 1.031 | us | tt | 0.91988 | 1.031 | met on the schematic |
| v1 from vref at the end of the reset, no latch | at most 20 | 0.70255 | mV | ff_70C | 0.11385 | 0.70255 | met on the schematic |
| ptop after a 20 mV step of vref, settled to 1 mV | at most 2 | 0.241 | us | ff_70C | 0.151 | 0.241 | met on the schematic |
| Phase margin of the common-mode servo loop, by double injection at its gate | at least 55 | 60.656 | deg | ff_70C | 60.656 | 71.401 | met on the schematic |
| OTA DC gain under mismatch, ff at 1.62 V and 70 C | at least 40 | 45.102 | dB | ff_70C vdd=1.62 sample 6 | 45.102 | 51.339 | met |
