# Logic: the sequencer's netlist and the channel bench's time

**Seen.** The first sequencer with gain ranges decoded each phase from the next count with a comparison per range. Synthesised, it had 14 flip-flops and 753 transistors against 9 and 358 before. The channel bench, which simulates the synthesised netlist at transistor level, took 11.0 CPU minutes at tt against 5.6 for the old sequencer in the same conditions (both on a loaded machine), and the startup bench 11.0. At four corners each, that would have taken the whole .ci/run beyond 30 minutes.

**Cause.** Almost all of that bench's time goes into the sequencer's cells, whose latch nodes force short steps at every clock edge: the same front end with the sequencer as RTL (the offset bench's deck) runs 136 us in about a minute and a half. The cost grows with the netlist.

**Fix.** Each phase is now a flip-flop that is set and cleared at one count of the running frame's range, the counter's fifth bit counts only in range 1, and valid carries the conversion flag itself. The netlist has 13 flip-flops and 648 transistors, and the Icarus bench and the transistor-level check pass unchanged. The startup bench also reads five frames instead of seven, which is all that its row needs. In .ci/run on a clean clone of commit c05730f, still with the seven-frame startup bench, the channel bench took 32.5 CPU minutes and the startup bench 33.4 at the four corners. With five frames, .ci/run on a clean clone of commit 77b9f1f took 33.7 and 22.8, and of commit db0fb51 36.6 and 34.3 on a slower moment of the shared machine.
