# Model: the clamp lag sees the step's remainder

**Seen.** With v1 held flat before the first sample, the model bench read an offset of 36.9 pA at ss_0C against 21.3 pA on the transistors, and 10.6 against 8.4 pA at tt (working tree after commit c1d7473). The earlier model read 35.6 and 10.1 pA.

**Cause.** At the first sample v1 is still settling from its step to vpre, with about 1.2 mV left at tt and 1.7 mV at ss_0C and a time constant of 0.41 and 0.44 us. v2 follows v1 through the clamp TG and the 10 kOhm reference 68 ns late at tt and 175 ns late at ss_0C (C2 is now 5.7 pF), so the first sample keeps part of that motion and CDS does not cancel it. The earlier model gave the clamp lag only the drift averaged over the window.

**Fix.** blocks.core keeps v1 of the core run from the fall of rst to the second sample on a 10 ns grid, and the model takes the clamp lag on that path. The table gives the offset in range 0 at each corner. The flat path is from model bench runs of the working tree before the fix, and the core run's path and the transistors from those of commit 0679e5f.

| Corner | Model, v1 flat before the first sample | Model, core run's path | Transistors |
|---|---|---|---|
| tt | 10.6 pA | 5.7 pA | 8.4 pA |
| ss_0C | 36.9 pA | 16.9 pA | 21.3 pA |
| ss_0C_lowcap | 35.9 pA | 25.4 pA | 25.9 pA |
| ff_70C | −25.3 pA | −28.9 pA | −26.7 pA |

The step's remainder is the same voltage in every range, because each keeps 2 us from the fall of rst to the first sample, so its share of the offset at the input scales with 1/gain.
