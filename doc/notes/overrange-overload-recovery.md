# Overrange: the frame after an overload at the slow corners

**Seen.** The first run of the ranges bench at the four corners (.ci/run on a clean clone of commit c05730f, detector from its schematic) read the frame after -100 times full scale in range 0 with an error of 161% of full scale at ss_0C_lowcap, and the frame after +100 times full scale with 19% at ss_0C. Ranges 1 and 2 recovered, and tt and ff_70C did too.

**Cause.** An overload opens the loop. At -600 nA v1 rails within about 0.2 us, inn falls until the rst TG's junction holds it near -0.5 V, and C1 drags v1 below ground. The OTA's floating rails collapse with it (ptop fell from 1.53 to 0.88 V at ss_0C_lowcap). When rst rises, v1 and inn start together near 0 V, below nbot, where the OTA's output can barely pull up: they rose at about 30 mV/us and reached vref only 6 us later, after range 0's 5 us reset had ended. Ranges 1 and 2 reset for 13 and 9 us.

**Fix.** The detector's latch now also drives the core's reset: rst_loop = rst or trip (a NAND of the detector's own rst_b and trip_b). A frame marked over ends in the reset state, with the loop closed through the rst TG, so the OTA holds inn near vref through the rest of the overload and the next frame starts from a normal reset. Its reading is lost, which costs nothing, because over marks it. In the ranges bench with every block from its schematic (`signoff sim signoff/raktia.toml ranges --schematic` at ss_0C and ss_0C_lowcap on the tree of commit 786be09), the frames after +-100 times full scale read within 0.61% of full scale at ss_0C_lowcap and 0.15% at ss_0C, and inn stays below 1.31 V where it reached 2.33 V.

The same run also showed that the bench's line must not be fitted to frames that follow an overload, or a bad recovery spoils every figure of its range. The line is now fitted to five in-range frames at the start of each range, and the frames after the overloads are judged against it.
