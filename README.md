# raktia

raktia is a 50 MOhm switched-capacitor integrating transimpedance front end for one channel of an electrochemical sensor array, on SKY130 at 1.8 V. It integrates the faradaic current of a microelectrode on a 160 fF capacitor for 8 us and takes the difference of two samples of the integrator output (correlated double sampling), so the OTA offset, its 1/f noise and the reset noise of the capacitor cancel. The difference is held and driven into a 2 pF ADC load by a unity-gain buffer. A range input, range[1:0], sets the integration window and with it the gain, as the table below gives, and an overrange output, over, marks every frame in which the integrator left its linear window.

| range[1:0] | Gain | Full scale | Window | Frame rate |
|---|---|---|---|---|
| 0 (and 3) | 50 MOhm | +-6 nA | 8 us | 62.5 kHz |
| 1 | 100 MOhm | +-3 nA | 16 us | 31.25 kHz |
| 2 | 25 MOhm | +-9 nA | 4 us | 62.5 kHz |
 The circuit follows the slow integrator with correlated double sampling of W. Wilson, "Low-Noise, Low-Power Transimpedance Amplifier for Integrated Electrochemical Biosensor Applications" (Section 4.4.6), moved from 0.9 V on a 0.18 um process to 1.8 V on SKY130 with transmission-gate switches, current-starved inverters and MIM capacitors.

## 1. Block diagram

```
                        +---- C1 160 fF ---- p --o/o-- vpre 0.85 V  (pre TG, in reset)
                        |                    |
                        |                 series TG (closed in integration)
                        +--- rst TG + dummies ---+
 electrode              |                        |
 vsol--Rs--+--Cdl--+----+-inn |\                 |                    clamp TG
           |       |          | >--- OTA --------+-- v1 --||C2 5.5 pF- v2 --o/o-- vclamp (0.5 vdd)
           +--(I)--+  vref ---|/                                |
                                                            sample TG
 ibias --> bias_tree --> vbn (filtered)                         |
                                                         v3 --C_H 176 fF- vss
 clk, rst_n,    phase_sequencer --> rst, clamp,                 |
 range[1:0] -->        ^          sample, valid,    buffer (5T, lvt pair) --> out --> 2 pF
                       |          over
 v1 --> overrange detector --> trip (frame latch)
```

The OTA is built from one unit inverter (nfet_01v8_lvt 8/0.5 over pfet_01v8 48/0.5) repeated between two floating rails, ptop and nbot. One NMOS tail from vbn sets the current of every inverter, and a sense inverter with its gate on vref (0.64 V) drives the PMOS tail, so the rails settle where a unit trips at vref at every corner. A Miller capacitor from the sense inverter's output to nbot compensates that common-mode servo. Stage 1 is the pseudo-differential input pair (three units a side) with diode loads and cross-coupled loads at 0.9 of them (two units each), stage 2 is seven units on the same rails with a Miller capacitor and a triode nulling device. In reset the OTA follows vref through the rst TG while C1 is charged to vpre - vref; when rst falls at the start of cycle 5 the series TG joins C1's plate to the output, which steps to vpre and ramps from there. clamp stays open while rst is high, so C2 never loads the reset loop, and closes with the fall of rst for cycles 5 and 6. Ranges 1 and 2 move the fall of rst and the second sample and keep 2 us from the fall of rst to the first sample. The overrange detector is a pair of auto-zeroed comparators on v1, whose thresholds near vpre +- 0.46 V are set by a MIM ratio against vpre, and a latch that is open from the fall of rst to the second sample; the sequencer copies it into over at the next frame's start.

The blocks are hand-written SPICE subcircuits in cells/ (ota, integrator, core, cds_sampler, buffer, bias_tree, overrange, the analog front end, front, and the top, channel). The phase sequencer is SystemVerilog in rtl/, synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists of its cells; the offset bench and the ranges bench run its RTL in Icarus inside ngspice, so that their runs simulate the analog blocks only (note "Offset bench: the sequencer as RTL in the offset runs"). Every analog block is drawn by a short Magic script from the kit's device generators (layout/core.tcl for the OTA and the integrator, layout/cds_sampler.tcl, layout/buffer.tcl, layout/bias_tree.tcl and layout/overrange.tcl), and every bench simulates their extraction.

![Drawn core](doc/figures/core_layout.png)

![Drawn CDS sampler](doc/figures/cds_sampler_layout.png)

![Drawn buffer](doc/figures/buffer_layout.png)

![Drawn bias tree](doc/figures/bias_tree_layout.png)

![Drawn overrange detector](doc/figures/overrange_layout.png)

## 2. Results

doc/datasheet.md gives every row at every corner, from the schematic and from the extracted blocks side by side, with the main curves, the model's agreement with the transistors, the sequencer's bench and flow figures and the migration note. It is generated by `make datasheet` from the figures of the sign-off run that it names (doc/runs), so no figure is typed twice.

The last sign-off run recorded there is `signoff run signoff/raktia.toml`, made by .ci/run on a clean clone of commit a66f4d0 with an empty HOME. Its last line was SIGNOFF OPEN, and `signoff run signoff/core.toml` ended SIGNOFF PASS. Every row is met at every corner and condition it names with all five analog blocks extracted, except the buffer's low window edge (0.536 V at ss_0C against 0.40 V), which carries out_of_reach from three recorded attempts and stands in signoff/pending; the channel's INL at ss_0C_lowcap, which that edge serves, is met at 0.20%. The gain keeps 5.5% above its floor at ss_0C (42.21 MOhm). The noise row reads 1.67 to 2.39 pA over its 16 supply and temperature conditions (estimates, worst at ss, 1.62 V, 70 C), and both loop margins at least 58.3 degrees over theirs, with vclamp through 100 Ohm and the bench electrode of 0.5 pF in series with 100 kOhm. The stretch row noise_stretch (model, 1.5 pA) is printed and not met, at 1.63 to 1.96 pA (note "Noise: the stretch row"). The transient check of the noise estimator (make noise-check, outside CI, last run on the schematic sampler and buffer) finds the estimate on the high side of 128 seeded frames by 1.26 to 2.2 times in variance (note "Noise: transient check of the estimator's transfers"). The sign-off run took 91.9 CPU minutes and 1042 s of wall time on 8 cores, and the whole of .ci/run 19 min 45 s. Two planted faults are caught by it (ota_latch and logic_valid_late) and three by signoff/core.toml (load_centroid, buffer_centroid and sampler_c2, which the drawn sampler's own row now catches, where it took four corners of the channel bench before).

The gain ranges and the overrange output came after that record, and doc/datasheet.md has not been recorded again since. The .ci/run on a clean clone of commit 2a7cdad simulated every block from its extraction, the overrange detector included. The range rows, the offset row (-82.2 pA at tt and 70 C, mean - 3 sigma) and every other row were met at the four corners, except buffer_low and two overrange rows of range 2 at the slow corners: unmarked_error_r2 read 1.577% at ss_0C_lowcap and overload_recovery_r2 1.353% at ss_0C, against 1%. Both now stand in signoff/pending with their cause as far as traced (note "Overrange: range 2 at the slow corners with the drawn detector"). That .ci/run took 86 min 22 s on a slower machine, also listed there.

## 3. Set-up

The project needs ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME and the SKY130 PDK under $PDK_ROOT, a Python with the klayout module in $PYTHON_EXE (for the layout pictures), Python 3 for the packages of requirements.txt, and the sign-off command `signoff`, which judges every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. Raw files are read with spicelib, and the plots are drawn with matplotlib. The commands below set up what they need on a fresh clone: the Python environment under build/venv, the synthesised sequencer, its RTL compiled for Icarus, the drawn blocks and their extraction.

## 4. Use

The main job runs the whole channel at transistor level at one corner and prints gain, INL and offset:

```
make sim CORNER=tt
```

The model runs long records on parameters taken from block runs at the corner given (default tt), in the gain range given (RANGE 0 to 3, default 0). It prints the mean reading, the noise in the 1 Hz to 1 kHz band referred to the input, the count of frames marked over and the count of clipped frames, and before them the model's parameters, its figures for ranges 0, 1 and 2 and its conversion gain in range 0 against a short transistor channel. An input beyond full scale is run and marked over:

```
make model INPUT=5e-9 FRAMES=4000 CORNER=tt
make model RANGE=1 INPUT=2e-9 FRAMES=4000
```

The other targets are listed in the table below.

| Target | What it does |
|---|---|
| make test | tests of the measurement code and the model |
| make noise CORNER=ss_0C | the phase-by-phase .noise estimate with the sampled kT/C terms, and the datasheet's noise figure |
| make noise-check | the transient check of the noise estimator with seeded sources at inp and the buffer's tail, 128 frames, outside CI (CORNER and AT as in its Makefile comment) |
| make logic | the synthesised sequencer and its self-checking Icarus bench with the reset test |
| make logic-check | the sequencer's phase edges and levels at transistor level, and those of the offset bench's RTL sequencer |
| make cosim-check | the offset bench and the RTL sequencer's check in a clone of HEAD under a folder with capitals, and both failing without the .vvp (about 50 s) |
| make flow | the sequencer through the stock OpenROAD flow, with its slacks and violations |
| make layout, make extract | the drawn blocks and their extraction under build/layout, and a picture of each in doc/figures |
| make signoff | `signoff run` on signoff/raktia.toml (every bench and row, every analog block extracted) and signoff/core.toml (DRC, LVS and extraction of the drawn cells, and one row on each cell alone) |
| make datasheet | doc/datasheet.md from the recorded run named in doc/runs/current |
| make schematic, make datasheet-record | the schematic runs and a new record for the datasheet (Makefile, Section Datasheet) |

CI runs .ci/run. The flow's own `make lvs` fails as installed and is not run (doc/notes/flow.md).
