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

The OTA is built from one unit inverter (nfet_01v8_lvt 8/0.5 over pfet_01v8 48/0.5) repeated between two floating rails, ptop and nbot. One NMOS tail from vbn sets the current of every inverter, and a sense inverter with its gate on vref (0.64 V) drives the PMOS tail, so the rails settle where a unit trips at vref at every corner. A Miller capacitor from the sense inverter's output to nbot compensates that common-mode servo. Stage 1 is the pseudo-differential input pair (three units a side) with diode loads and cross-coupled loads at 0.9 of them (two units each), stage 2 is five units on the same rails with a Miller capacitor and a triode nulling device. In reset the OTA follows vref through the rst TG while C1 is charged to vpre - vref; when rst falls at the start of cycle 5 the series TG joins C1's plate to the output, which steps to vpre and ramps from there.

The blocks are hand-written SPICE subcircuits in cells/ (ota, integrator, core, cds_sampler, buffer, bias_tree, the analog front end, front, and the top, channel). The phase sequencer is SystemVerilog in rtl/, synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists of its cells; the offset bench alone runs its RTL in Icarus inside ngspice, so that its 60 mismatch draws simulate the analog blocks only (note "Offset bench: the sequencer as RTL in the offset runs"). The OTA and the integrator are drawn by layout/core.tcl from the kit's device generators, and every bench simulates their extraction.

![Drawn core](doc/figures/core_layout.png)

## 2. Results

The figures below come from the sign-off runs `signoff run signoff/raktia.toml` and `signoff run signoff/core.toml` that .ci/run made on a clean clone of commit baf05d8 (2026-12-23). The OTA and the integrator are simulated from their drawn layout (Magic extraction, capacitance only, each MOS's source on its rail) in every bench that contains them; the bias tree, the sampler and the buffer are schematics; the sequencer is the kit's transistor netlists of its cells, except in the offset bench, which runs its RTL. Rows without mismatch are the nominal draw. The limits are the specification's; the rows under the line are the project's own. Noise is an estimate from .noise with the sampled kT/C terms, folded at the frame rate.

| Row | Limit | tt | ss_0C | ss_0C_lowcap | ff_70C |
|---|---|---|---|---|---|
| Read error of the worst frame, % of 6 nA (channel) | at most 23 | 4.17 | 15.18 | 6.72 | 10.36 |
| Conversion gain, MOhm (channel, extracted core) | 40 to 60 | 48.08 | 42.72 | 54.06 | 55.06 |
| INL over -6 to +6 nA, % (channel) | at most 1 | 0.090 | 0.233 | 0.717 | 0.112 |
| Input noise 1 Hz to 1 kHz, pA rms, estimate (noise) | at most 3 | 2.58 | 2.83 | 2.43 | 2.58 |
| Input offset, abs(mean) + 3 sigma of 30 draws, pA (offset, tt only) | at most 100 | 59.8 at 27 C, 89.1 at 70 C | | | |
| Power, uW (channel, tt only) | at most 27 | 25.45 | | | |
| OTA DC gain, worst of 20 draws, dB (ota) | at least 40 | 48.78 | 49.06 | 49.06 | 48.19 |
| Phase margin, reset loop, deg (stability) | at least 55 | 69.9 | 76.1 | 70.8 | 59.2 |
| Phase margin, integration loop, deg (stability) | at least 55 | 99.2 | 105.4 | 102.4 | 96.1 |
| Ready time after a supply ramp, us (startup) | at most 40 | 37 | 37 | 37 | 37 |
| Reset-loop margin of the drawn cells alone, deg (core.toml, stability_core) | at least 55 | 73.0 | 76.3 | | 63.7 |
| Full-scale step in reset, settled to 1 mV, us (steps) | at most 2 | 1.03 | 0.98 | 0.94 | 0.92 |
| v1 from vref at the end of reset, mV (steps) | at most 20 | 0.32 | 0.11 | 0.11 | 0.70 |
| ptop after a 20 mV step of vref, settled to 1 mV, us (steps) | at most 2 | 0.23 | 0.19 | 0.15 | 0.24 |
| Phase margin, common-mode servo loop, deg (stability) | at least 55 | 61.4 | 71.4 | 68.0 | 60.7 |
| OTA DC gain at ff, 1.62 V, 70 C, worst of 20 draws, dB | at least 40 | | | | 45.10 |
| Buffer input window, low edge, V (buffer, ss_0C only) | at most 0.40 | | 0.514 (pending) | | |

Without mismatch the channel's offset reads -11.3 pA at tt, and v1 sits 2.1 to 2.4 mV off its settled ramp at the first sample in the worst frame (channel bench), against the 0.8 mV of the offset budget. The drawn core passes DRC (Magic and the kit's KLayout deck), LVS and extraction: the OTA is 7960 um^2 and the integrator 853 um^2. In the channel run at ff_70C, v1 stays within 0.43 to 1.23 V from the fall of rst to the second sample; the OTA's 50 dB window there is 0.43 to 1.33 V without mismatch (ota bench at the transistors of ff_70C, note "Crossings beyond the four corners", Section 8), so the +6 nA ramp ends at its low edge; INL at ff_70C is 0.11%. The held output of the channel bench at ss_0C, the corner with the least gain, is plotted below (generated by scripts/plots/channel_transient.py from that run's channel.raw).

![Channel at ss_0C](doc/figures/channel_ss_0C.png)

That run ended SIGNOFF OPEN (raktia.toml) and SIGNOFF PASS (core.toml). signoff run signoff/raktia.toml took 96.4 CPU minutes and 917 s of wall time on 8 cores, and the whole of .ci/run 1065 s (doc/design_review.rst, R18). What is not met or not built stands in signoff/pending: the buffer's low window edge, and the model, the Icarus logic bench, the OpenROAD flow, two planted faults and the datasheet.

## 3. Set-up

The project needs ngspice, Yosys, Magic, Icarus Verilog and the SKY130 PDK under $PDK_ROOT, a Python with the klayout module in $PYTHON_EXE (for the layout picture), Python 3 for the packages of requirements.txt, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Raw files are read with spicelib. Both commands below set up what they need on a fresh clone: the Python environment under build/venv, the synthesised sequencer, its RTL compiled for Icarus, the drawn core and its extraction.

## 4. Use

The main job runs the whole channel at transistor level at one corner and prints gain, INL and offset:

```
make sim CORNER=tt
```

The tests of the measurement code:

```
make test
```

The sign-off runs are `signoff run signoff/raktia.toml` (every bench and row, the drawn core extracted) and `signoff run signoff/core.toml` (DRC, LVS and extraction of the drawn cells, and the reset loop's margin on them); `make signoff` runs both. Other targets are `make noise CORNER=ss_0C` (the .noise estimate with the sampled kT/C terms), `make layout` and `make extract` (the drawn core and its extraction under build/layout), and `make logic-check` (the sequencer's phase edges and levels at transistor level, and those of the offset bench's RTL sequencer). `make model` and `make datasheet` are not built yet and stop with a message. CI runs .ci/run.
