# Logic bench: the sequencer's RTL against the frame table

## 1. Checks

benches/logic/phase_sequencer_tb.sv runs rtl/phase_sequencer.sv in Icarus with a 1 MHz clock and compares rst, clamp, sample, valid and over with its own model. The model counts rising edges since the release of rst_n and reads each output from a table of levels per cycle for each range. The time from the release to the first edge is cycle 0 of frame 0. The model takes the range code at that first edge and at the edge that starts every later frame, decodes code 3 as code 0, and holds valid low through frame 0 and through a frame whose decoded range differs from the one before.

A detector stub drives trip as the analog latch does. It reads the sequencer's own rst, clamp and sample, is cleared while rst is high, and is set by a crossing pulse (200 ns, starting 300 ns into a cycle) only while clamp or sample is high. The model keeps its own latch from the table's phases, so a wrong phase cannot hide a wrong over, and it expects over to take that latch at each frame's start.

Every cycle is looked at 1 ns after its rising edge and 1 ns before the next, and 1 ns after each change of rst_n. An output that is wrong at any look counts as one failure for that cycle, and every look counts each output that is X or Z. The two counts are printed as failures (row logic_bench) and unknown_outputs (row logic_reset), and the number of cycles looked at as cycles_checked.

## 2. Stimulus

The run steps through the parts listed in the table below, in this order.

| Part | Stimulus |
|---|---|
| Reset | rst_n released ten times, 50 to 950 ns after a rising edge, with range codes 0, 1, 2 and 3 in turn. Crossings fall in cycle 14 of frames 0 and 2, so over is high when rst_n is asserted again in frame 3, 75 to 975 ns into cycle 3, 8, 13, 2, 7, 12, 1, 6, 11 or 0. The outputs must reach the reset levels 1 ns after the assertion. |
| Crossings | one crossing in each cycle of a frame in turn, one frame a cycle, in codes 0, 1, 2 and 3 |
| Range changes | every change between two of the four codes, twelve in all, at each of five phases: cycle 1 at 300 ns, mid-window (cycle 10, 22 or 12 in ranges 0, 1 and 2) at 500 ns, the last cycle at 500 ns, 2 ns before the frame's start and 2 ns after it. Crossings fall in one cycle of eight, from a seeded draw. |
| Returns | a change and its return within one frame, which is no change, and a second change in the frame after a change |
| Release | a change 20 ns after the release of rst_n, before the first edge, and 2 ns after the first edge, in four releases |

A pulse in cycle 5 of range 0 therefore gives over together with valid in the next frame, and one in cycle 15 does not. The run checks 5730 cycles with 82 range changes and 473 crossings, in 0.4 s.

## 3. Results

The bench is run by scripts/logic/run_bench.sh, which fails if Icarus fails or if a figure line is missing. `make logic` runs it into build/logic/bench and fails on any figure other than 0. The table below gives the figures of scripts/logic/run_bench.sh on the RTL, on the two planted faults applied to a copy, and on copies with other slips.

| RTL | failures | unknown_outputs |
|---|---|---|
| rtl/phase_sequencer.sv | 0 | 0 |
| planted fault tests/faults/logic_fault.patch | 414 | 0 |
| planted fault tests/faults/logic_range_midframe.patch | 5533 | 0 |
| valid's flip-flop cleared on the clock instead of by rst_n | 9 | 2 |
| a change between codes 0 and 3 taken as a change of range | 55 | 0 |
| valid raised after a frame without a conversion, even in a new range | 15 | 0 |
| code 3 decoded as code 2 | 1057 | 0 |
| over without its reset | 359 | 39 |
| over taken on every edge | 2817 | 0 |

logic_fault.patch decodes valid from the present count and conversion flag, so its pulse comes in cycles 1 to 5. logic_range_midframe.patch takes the range on every edge, so a change in the middle of a frame moves that frame's phases and length at once. Both fail logic_bench.

## 4. Netlist check

`make logic-check` runs tests/logic/check_spice.py on the synthesised netlist (build/logic/phase_sequencer.spice, kit cells at tt) and on the offset bench's d_cosim sequencer (`--cosim`). Both decks drive the same stimulus. rst_n is released at 2 us, the range code is 2 in frame 0, 1 in frame 1, 0 in frame 2 and 3 in frame 3, and trip is high across the starts of frames 1 and 3 and for 4 us inside frame 2. Each change comes 0.25 us before a clock edge. The check holds every edge of rst, clamp, sample, valid and over within 50 ns of its clock edge and every level at 74 probes over 74 us, two in reset and one in the middle of every later cycle. With either planted fault compiled into the d_cosim sequencer, `check_spice.py --cosim` fails (119 mismatches with logic_range_midframe.patch and 4 with logic_fault.patch).

The runs of the table below were made on this machine while it was shared with other runs.

| Run | Netlist | Transient | Edges | CPU time |
|---|---|---|---|---|
| check_spice.py before the ranges | 25 cells, 9 flip-flops | 40 us | 19 | 37 s |
| check_spice.py | 68 cells, 14 flip-flops | 74 us | 27 | 201 to 271 s |
| check_spice.py --cosim | RTL in Icarus | 74 us | 27 | 0.3 s |

The transistor run costs 2.7 to 3.7 s a microsecond against 0.9 s before. The larger netlist accounts for most of that. Its edges come 2.8 to 2.9 ns after the clock source's edge, and the d_cosim edges 3.5 to 4.0 ns after it.
