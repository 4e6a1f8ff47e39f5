# Logic bench: the sequencer's RTL against the phase table

## 1. Checks

benches/logic/phase_sequencer_tb.sv runs rtl/phase_sequencer.sv in Icarus with a 1 MHz clock and compares rst, clamp, sample and valid with its own model, a count of rising edges since rst_n was released and the phase table. Every cycle is looked at 1 ns after its rising edge and 1 ns before the next, and an output that is wrong at either look counts as one failure for that cycle. Every look also counts each output that is X or Z. The two counts are printed as failures (row logic_bench) and unknown_outputs (row logic_reset).

rst_n is low from time 0, where it is written in the NBA region so that the flip-flops see its falling edge. It is then released ten times, at 50, 150 and so on up to 950 ns after a rising edge. Each release is followed by three frames, and rst_n is asserted again in frame 3, 75 to 975 ns into the cycle, in a different cycle each time (1 to 4, 7 to 9 and 12 to 14). The outputs must reach the reset levels 1 ns after the assertion, before any clock edge. The run checks 586 cycles.

## 2. Results

The bench is run by scripts/logic/run_bench.sh, which fails if Icarus fails or if a figure line is missing. `make logic` runs it into build/logic/bench and fails on any figure other than 0. The table below gives the figures of `signoff sim signoff/raktia.toml logic` on the RTL and on two copies of the project.

| RTL | failures | unknown_outputs |
|---|---|---|
| rtl/phase_sequencer.sv | 0 | 0 |
| planted fault tests/faults/logic_fault.patch | 56 | 0 |
| valid's flip-flop without its asynchronous reset | 5 | 2 |

The planted fault decodes valid from the present count instead of the next one, so its pulse comes in cycles 1 to 5 from frame 1 on, and logic_bench fails. Without its asynchronous reset, valid is X from time 0 to the first clock edge and stays high when rst_n is asserted during its pulse, so both rows fail.
