# Flow: the phase sequencer through the stock OpenROAD flow

## 1. Design and set-up

The phase sequencer (rtl/phase_sequencer.sv) is taken from its RTL to a routed and filled layout by OpenROAD-flow-scripts on the sky130hd platform. The flow synthesises the SystemVerilog itself through its slang front end. The routed block holds 112 cells of sky130_fd_sc_hd besides its 30 tap cells and the fill, 14 of them flip-flops, on 1122 um2 with the tap cells (46% of the core). The set-up is flow/config.mk with the constraints in flow/constraint.sdc, and it is listed in the table below.

| Setting | Value | Reason |
|---|---|---|
| PLATFORM | sky130hd | the cells of the kit's logic netlist |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS | slow fast | the flow repairs only the corners it is given |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60.lib | section 2 |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_100C_1v95.lib | section 2 |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some room at the fast corner |
| DIE_AREA | 0 0 60 60 um | |
| CORE_AREA | 5.06 5.44 54.74 54.4 um | at least two met4 and two met5 straps of the stock grid, which are 27 um apart |
| NUM_CORES | 2 | the machine is shared |
| Clock | 1000 ns on clk, 0.1 ns uncertainty | 1 MHz |
| rst_n, range[1:0], trip | input delay 0 to 200 ns, driven by buf_2 | rst_n and range driven on the same clock within a fifth of the period, trip steady through the last cycle of a frame |
| rst, clamp, sample, valid, over | output delay 0 to 950 ns, 20 fF load | every phase edge within 50 ns of the edge at clk |
| Derate | 0.95 early, 1.05 late | cell and net delays |

The output budget is the 50 ns to which tests/logic/check_spice.py holds each phase edge, and the load is a few switch gates with their route. The switches hold nothing, so the minimum delays are 0. Port delays count from the clock at the clk port, with the tree propagated from there, so the flow's own timing repair after clock tree synthesis is kept. trip is set by the detector's latch only while clamp or sample is high and cleared while rst is high, so it does not move in the last cycle of a frame, when over takes it, and the input delays of rst_n bound it. The netlist holds one tie cell (conb_1, the constant input of the flip-flop started), which the flow placed and routed with its default settings. No seed is set, and two runs in different work folders gave equal databases from synthesis to the end.

## 2. Corners and derate

The slow and fast corners are the kit's Liberty views nearest the ends of the 1.8 V supply (1.62 and 1.98 V), each at the temperature extreme that binds. At 1.60 V the cold view is the slower one, because of temperature inversion, and it set the worst setup slack (47.388 ns against 47.700 ns at ss_100C_1v60). At 1.95 V the one path that needs hold repair is the removal check of rst_n. It is tighter at 100 C, where the clock tree and the removal time are longer. A layout repaired at ff_n40C_1v95 left 0.106 ns there at ff_100C_1v95, so the hot view is the fast corner. On the layout repaired at ff_100C_1v95, the cold view gives 0.175 ns of hold slack, above the 0.1 ns margin. These comparisons were made on the sequencer before the gain ranges and have not been repeated on it, where the flow also repairs hold on trip.

The 5% derate is set in the SDC, which the flow reads at every step, and it is set again when the slacks are measured, so the figures keep it whatever the SDC holds.

## 3. Measurement

`signoff sim signoff/raktia.toml flow` runs the command bench flow, which calls scripts/flow/run.sh with its work folder at $SIGNOFF_DIR/orfs (WORK_HOME), and `make flow` runs the same script into build/flow. The script starts from the RTL every time and then runs scripts/flow/measure.tcl in OpenROAD on 6_final.odb, with the project's SDC, both Liberty corners and OpenRCX's parasitics of the route (6_final.spef). The figures are listed in the table below.

| Figure | Source |
|---|---|
| setup_slack_ns | worst setup, recovery included, over both corners |
| hold_slack_ns | worst hold, removal included, over both corners |
| violations | entries of the last detailed-routing DRC report (5_route_drc.rpt) plus check_antennas on the final layout |

The script fails and prints no figure when the flow fails, a report is missing, check_setup finds an unconstrained path, a slack is not a finite number, a non-empty DRC report holds no entry that it can count, or a figure line is not a number. Two drivers without a load carry no parasitics (a half adder's unused sum and the tree's dummy load).

## 4. Results

The table below gives the figures of `signoff sim signoff/raktia.toml flow` on the sequencer with gain ranges and the overrange flip-flop, with all three rows met. `make flow` gave the same figures. The run took 84 s of wall time and 103 s of CPU time (89 s user, 14 s system).

| Figure | slow (ss_n40C_1v60) | fast (ff_100C_1v95) | Printed | Row |
|---|---|---|---|---|
| setup_slack_ns | 47.358 | 49.160 | 47.3576 | at least 0 |
| hold_slack_ns | 0.678 | 0.125 | 0.1249 | at least 0 |
| violations | | | 0 | at most 0 |

The worst setup path runs from the flip-flop of rst to its port. The worst hold path runs from range[1] to the flip-flop timing[1] at the fast corner. The flow buffers every port but clk (clkdlybuf4s15_1) and adds three hold buffers (dlygate4sd3_1), two on rst_n and one on trip. `make flow` also draws doc/figures/sequencer_layout.png from the flow's 6_final.gds with scripts/plots/layout_png.py (KLayout in $PYTHON_EXE).

## 5. Checks not run

The flow's own `make lvs` fails as installed and is left out. signoff's own checks (LVS with Magic and netgen, the layout decks and its timing) are not run on this block, because the logic has no configuration of kind block.
