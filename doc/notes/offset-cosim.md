# Offset bench: the sequencer as RTL in the offset runs

**Seen.** In the clean-clone sign-off run of commit 43a23da the 60 offset runs took 132.7 of the run's 265.6 CPU minutes, about 133 s each with eight at once. A single run at tt on an idle machine took 80 s, of which ngspice spent 52 s loading devices: the channel held about 590 MOS, some 330 of them in the kit's cells of the sequencer, and the step guide (a breakpoint every 0.25 ns for 5 ns after each clock edge, 10 ns elsewhere) that the flip-flops need under mismatch (design review R27) gave 11,300 time points.

**Cause.** The offset is a property of the analog path. The transistor-level sequencer only times the switches, but under mismatch it is the part that needs the fine step guide, and it is half of the devices.

**Fix.** The channel is split into its analog front end (cells/front.spice) and the sequencer (cells/channel.spice joins them). benches/offset.sp drives the front end from rtl/phase_sequencer.sv itself, run in Icarus inside ngspice (d_cosim), with bridges whose edges are those of the flip-flops (0.25 ns ramps, 0.35 ns output delay), and no step guide. Two differences between the RTL in d_cosim and the flip-flops are taken up by a bench wrapper, benches/offset_sequencer.sv, and not in the product:
- d_cosim starts every output at 0 in the operating point, where the flip-flops of rst and clamp are set by rst_n. A first try left rst and clamp low until the first clock edge at 0.5 us; the OTA ran open loop in the operating point, vbn then settled 1.2 mV off in frame 0, and the nominal offset at tt read +14.0 pA against -13.3 pA. The wrapper hands out rst and clamp inverted and the deck inverts them back (~ on the port), so both are high in the operating point.
- An asynchronous reset that is low from time 0 has no falling edge in Verilog, so the wrapper gives rst_n a falling edge at time 0.

`make logic-check` now checks the d_cosim sequencer as it checks the synthesised netlist (tests/logic/check_spice.py --cosim): every edge of the phase table within 50 ns, and every level at 40 probe times, the operating point at time 0 included. Its edges come 4.0 ns after the nominal clock time against 2.8 ns for the flip-flops.

**Comparison.** Both decks were run at tt on the same draws (signoff's fixed seeds), the transistor deck in the sign-off run of commit 43a23da and the d_cosim deck with `signoff sim signoff/raktia.toml offset --corner tt` on the working tree before vref moved to 0.64 V (schematic blocks, extracted core in both).

| Run | transistor sequencer, fine guide | RTL in d_cosim, no guide |
|---|---|---|
| no mismatch, 27 C | -13.296 pA, 48.175 MOhm | -13.259 pA, 48.176 MOhm |
| 30 draws, 27 C: mean, sigma, abs(mean) + 3 sigma | -17.48, 16.65, 67.44 pA | -17.23, 16.55, 66.88 pA |
| 30 draws, 70 C: mean, sigma, abs(mean) + 3 sigma | -45.92, 17.32, 97.88 pA | -45.45, 17.23, 97.16 pA |
| largest difference of one draw | | 1.02 pA at 27 C, 1.30 pA at 70 C |
| CPU time of the 60 runs | 132.7 min (CI, 8 at once) | 12.9 min (8 at once, this machine) |

The channel, startup and noise benches keep the transistor-level sequencer, so the whole circuit still converts at every corner with its own logic.
