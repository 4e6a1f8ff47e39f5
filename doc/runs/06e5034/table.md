| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read error of the worst frame at the nominal 50 MOhm, of 6 nA, typical corner | at most 23 | 5.8951 | % | tt | 5.8951 | 5.8951 | met on the schematic |
| Read error of the worst frame at the nominal 50 MOhm, of 6 nA | at most 23 | 15.907 | % | ss_0C | 5.8951 | 15.907 | met on the schematic |
| Conversion gain, core extracted once drawn | at least 40, at most 60 | 42.472 | MOhm | ss_0C | 42.472 | 54.16 | met on the schematic |
| INL over -6 to +6 nA, of full scale | at most 1 | 0.24141 | % | ss_0C_lowcap | 0.028037 | 0.24141 | met on the schematic |
| Input noise 1 Hz to 1 kHz, rms, estimate from .noise and sampled kT/C | at most 3 | 2.5189 | pA | ss_0C temp=70 vdd=1.62 | 1.7649 | 2.5189 | met on the schematic |
| Input offset, mean and 3 sigma under mismatch, no trim | at least -100, at most 100 | -77.857 | pA | tt temp=70, 3sigma of 30 samples | -77.857 | 55.215 | met on the schematic |
| Supply power with bias reference and sequencer | at most 27 | 25.445 | uW | tt | 25.445 | 25.445 | met on the schematic |
| OTA DC gain under mismatch, every sample | at least 40 | 45.96 | dB | ff_70C sample 10 | 45.96 | 58.052 | met |
| Phase margin, reset loop | at least 55 | 59.329 | deg | ff_70C temp=0 vdd=1.98 | 59.329 | 76.523 | met on the schematic |
| Phase margin, integration loop | at least 55 | 88.264 | deg | ff_70C temp=0 vdd=1.98 | 88.264 | 94.826 | met on the schematic |
| From reset release after a supply ramp to the first frame within 1% of full scale | at most 40 | 21 | us | tt | 21 | 21 | met on the schematic |
| Model conversion gain against the transistor channel, same corner | at most 3 | 0.47917 | % | ss_0C | 0.14431 | 0.47917 | met on the schematic |
| Input noise 1 Hz to 1 kHz, rms, from the model | at most 1.5 | 2.0808 | pA | ff_70C | 1.7333 | 2.0808 | missed on the schematic (stretch) |
| Self-checking sequencer bench against its model, mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 47.429 | ns | tt | 47.429 | 47.429 | met |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1845 | ns | tt | 0.1845 | 0.1845 | met |
| Routing DRC and antenna violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Buffer input window, low edge, against v3 at ss, 1.62 V, 0 C, MIM low | at most 0.4 | 0.54 | V | ss_0C | 0.54 | 0.54 | missed on the schematic |
| Buffer input window, high edge, against v3 at ss, 1.62 V, 0 C, MIM low | at least 1.06 | 1.174 | V | ss_0C | 1.174 | 1.174 | met on the schematic |
| Full-scale step in the reset state, settled to 1 mV | at most 2 | 0.9211 | us | ss_0C | 0.83851 | 0.9211 | met on the schematic |
| v1 from vref at the end of the reset, no latch | at most 20 | 0.69972 | mV | ff_70C | 0.115 | 0.69972 | met on the schematic |
| ptop after a 20 mV step of vref, settled to 1 mV | at most 2 | 0.286 | us | ss_0C | 0.171 | 0.286 | met on the schematic |
| Phase margin of the common-mode servo loop, by double injection at its gate | at least 55 | 61.012 | deg | ff_70C | 61.012 | 72.8 | met on the schematic |
| OTA DC gain under mismatch, ff at 1.62 V and 70 C | at least 40 | 42.632 | dB | ff_70C vdd=1.62 sample 10 | 42.632 | 52.715 | met |
