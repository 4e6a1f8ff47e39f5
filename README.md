# raktia

raktia is a 50 MOhm switched-capacitor integrating transimpedance front end for one channel of an electrochemical sensor array, on SKY130 at 1.8 V. It integrates the faradaic current of a microelectrode on a 160 fF capacitor for 8 us and takes the difference of two samples of the integrator output (correlated double sampling), so the OTA offset, its 1/f noise and the reset noise of the capacitor cancel. The difference is held and driven into a 2 pF ADC load by a unity-gain buffer. The circuit follows the slow integrator with correlated double sampling of W. Wilson, "Low-Noise, Low-Power Transimpedance Amplifier for Integrated Electrochemical Biosensor Applications" (Section 4.4.6), moved from 0.9 V on a 0.18 um process to 1.8 V on SKY130 with transmission-gate switches, current-starved inverters and MIM capacitors.

## 1. Block diagram

```
                        +---- C1 160 fF ---- p --o/o-- vpre 0.85 V  (pre TG, in reset)
                        |                    |
                        |                 series TG (closed in integration)
                        +--- rst TG + dummies ---+
 electrode              |                        |
 vsol--Rs--+--Cdl--+----+-inn |\                 |                    clamp TG
           |       |          | >--- OTA --------+-- v1 --||C2 2 pF-- v2 --o/o-- vclamp (0.5 vdd)
           +--(I)--+  vref ---|/                                |
                                                            sample TG
 ibias --> bias_tree --> vbn (filtered)                         |
                                                         v3 --C_H 60 fF-- vss
 clk, rst_n --> phase_sequencer --> rst, clamp,                 |
                                    sample, valid     buffer (5T, lvt pair) --> out --> 2 pF
```

The OTA is built from one unit inverter (nfet_01v8_lvt 8/0.5 over pfet_01v8 48/0.5) repeated between two floating rails, ptop and nbot. One NMOS tail from vbn sets the current of every inverter, and a sense inverter with its gate on vref drives the PMOS tail, so the rails settle where a unit trips at vref at every corner. Stage 1 is the pseudo-differential input pair (three units a side) with diode loads and cross-coupled loads at 0.9 of them (two units each), stage 2 is five units on the same rails with a Miller capacitor and a triode nulling device. In reset the OTA follows vref through the rst TG while C1 is charged to vpre - vref; when rst falls at the start of cycle 5 the series TG joins C1's plate to the output, which steps to vpre and ramps from there.

The blocks are hand-written SPICE subcircuits in cells/ (ota, integrator, core, cds_sampler, buffer, bias_tree, and the top, channel). The phase sequencer is SystemVerilog in rtl/, synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists of its cells. The OTA and the integrator are drawn by layout/core.tcl from the kit's device generators, and every bench simulates their extraction.

![Drawn core](doc/figures/core_layout.png)

## 2. Results

The figures below come from the sign-off run `signoff run signoff/raktia.toml` and `signoff run signoff/core.toml` that .ci/run made on a clean clone of commit 43a23da (2026-12-23). The OTA and the integrator are simulated from their drawn layout (Magic extraction, capacitance only, each MOS's source on its rail) in every bench that contains them; the bias tree, the sampler and the buffer are schematics, and the sequencer is the kit's transistor netlists of its cells. Rows without mismatch are the nominal draw. The limits are the specification's; the rows under the line are the project's own. Noise is an estimate from .noise with the sampled kT/C terms, folded at the frame rate.

| Row | Limit | tt | ss_0C | ss_0C_lowcap | ff_70C |
|---|---|---|---|---|---|
| Read error of the worst frame, % of 6 nA (channel) | at most 23 | 4.16 | 15.07 | 6.76 | 10.43 |
| Conversion gain, MOhm (channel, extracted core) | 40 to 60 | 48.10 | 42.73 | 54.07 | 55.08 |
| INL over -6 to +6 nA, % (channel) | at most 1 | 0.091 | 0.223 | 0.704 | 0.114 |
| Input noise 1 Hz to 1 kHz, pA rms, estimate (noise) | at most 3 | 2.84 | 2.84 | 2.45 | 2.90 |
| Input offset, abs(mean) + 3 sigma of 30 draws, pA (offset, tt only) | at most 100 | 67.4 at 27 C, 97.9 at 70 C | | | |
| Power, uW (channel, tt only) | at most 27 | 25.22 | | | |
| OTA DC gain, worst of 20 draws, dB (ota) | at least 40 | 48.50 | 48.61 | 48.61 | 47.84 |
| Phase margin, reset loop, deg (stability) | at least 55 | 71.5 | 67.8 | 60.3 | 62.8 |
| Phase margin, integration loop, deg (stability) | at least 55 | 97.8 | 102.3 | 100.0 | 95.2 |
| Ready time after a supply ramp, us (startup) | at most 40 | 37 | 37 | 37 | 37 |
| Reset-loop margin of the drawn cells alone, deg (core.toml, stability_core) | at least 55 | 74.2 | 72.4 | | 67.2 |
| Full-scale step in reset, settled to 1 mV, us (steps) | at most 2 | 1.11 | 0.78 | 0.77 | 0.94 |
| v1 from vref at the end of reset, mV (steps) | at most 20 | 0.39 | 0.02 | 0.02 | 0.77 |
| ptop after a 20 mV step of vref, settled to 1 mV, us (steps) | at most 2 | 0.58 | 0.38 | 0.38 | 0.52 |
| OTA DC gain at ff, 1.62 V, 70 C, worst of 20 draws, dB | at least 40 | | | | 37.78 (pending) |
| Buffer input window, low edge, V (buffer, ss_0C only) | at most 0.40 | | 0.514 (pending) | | |

Without mismatch the channel's offset reads -14.3 pA at tt, and v1 sits 2.4 to 2.7 mV off its settled ramp at the first sample in the worst frame (channel bench), which is most of the offset's mean at 70 C. The drawn core passes DRC (Magic and the kit's KLayout deck), LVS and extraction: the OTA is 7332 um^2 and the integrator 853 um^2. In the channel run at ff_70C, v1 starts each ramp between 0.76 and 0.89 V and stays within 0.43 to 1.23 V up to the second sample, inside the OTA's 50 dB window of 0.35 to 1.31 V there (ota bench, no mismatch). The held output of the channel bench at ss_0C, the corner with the least gain, is plotted below (generated by scripts/plots/channel_transient.py from that run's channel.raw).

![Channel at ss_0C](doc/figures/channel_ss_0C.png)

That run ended SIGNOFF FAIL only because signoff/pending still listed the offset row, which it met; the row has since been removed, and the pending list below is what the next run holds. The sign-off run of the channel took 265.6 CPU minutes and 35 minutes of wall time on 8 cores, over the 150 CPU minutes and 30 minutes aimed at (doc/design_review.rst, R18). What is not met or not built stands in signoff/pending: the buffer's low window edge, the OTA's gain at the fast, hot, low-supply crossing, and the model, the Icarus logic bench, the OpenROAD flow, two planted faults and the datasheet.

## 3. Set-up

The project needs ngspice, Yosys, Magic and the SKY130 PDK under $PDK_ROOT, a Python with the klayout module in $PYTHON_EXE (for the layout picture), Python 3 for the packages of requirements.txt, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Raw files are read with spicelib. Both commands below set up what they need on a fresh clone: the Python environment under build/venv, the synthesised sequencer, the drawn core and its extraction.

## 4. Use

The main job runs the whole channel at transistor level at one corner and prints gain, INL and offset:

```
make sim CORNER=tt
```

The tests of the measurement code:

```
make test
```

The sign-off runs are `signoff run signoff/raktia.toml` (every bench and row, the drawn core extracted) and `signoff run signoff/core.toml` (DRC, LVS and extraction of the drawn cells, and the reset loop's margin on them); `make signoff` runs both. Other targets are `make noise CORNER=ss_0C` (the .noise estimate with the sampled kT/C terms), `make layout` and `make extract` (the drawn core and its extraction under build/layout), and `make logic-check` (the sequencer's phase edges at transistor level). `make model` and `make datasheet` are not built yet and stop with a message. CI runs .ci/run.
