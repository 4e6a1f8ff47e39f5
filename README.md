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

@RESULTS@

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
