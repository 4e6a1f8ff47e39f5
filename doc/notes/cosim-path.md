# d_cosim: the sequencer's .vvp under a folder with capitals

**Seen.** In a clone at /tmp/HCosimX/raktia, `make logic-check` failed the d_cosim check with 75 mismatches: rst stayed high and clamp, sample and valid low for the whole run. Its log held `/tmp/hcosimx/raktia/build/logic/offset_sequencer.vvp: Unable to open input file.` and ngspice still exited 0. `make model` on such a clone had read a transistor gain of 0.04 MOhm, because the model's short channel ran without its sequencer in the same way. The offset bench in the same clone converted (60 runs of its row at tt, gain 47.9 to 48.5 MOhm, offset 3 sigma -88.8 pA at 70 C).

Run by hand on the logic check's deck, a .vvp that cannot be opened made ngspice hang with no CPU use in 2 of 3 runs (cut at 30 s) and end in 0.15 s in the third. A .vvp that holds no valid code (`bad.vvp:2: syntax error`) hung in 1 of 3 runs.

**Cause.** ngspice lowercases the netlist, strings in a .model line included, so the absolute sim_args path of d_cosim loses its capitals. The offset deck was safe only because signoff links every sim_args file under $ROOT into the run folder (`./cosim1472`) before it runs a deck. The model bench is a command bench whose decks are written by raktia/blocks.py, and tests/logic/check_spice.py writes its own deck, so both passed the absolute path on.

**Fix.** Every deck that runs the sequencer reaches the .vvp by a lowercase name relative to its run folder, which is ngspice's working directory. A path relative to the project root does not work, because a [[fault]] runs in a copy of the project under /var/tmp while its run folders stay in the project's build/signoff.

The table below gives the route for each deck.

| Deck | Run by | Route to the .vvp |
|---|---|---|
| benches/offset.sp | signoff (run, sim, fault copies) | `$ROOT/...`, linked by signoff as `./cosimN` |
| benches/model/channel.sp | raktia/blocks.py (model bench) | copied by raktia.cosim.localise to `./offset_sequencer.vvp` |
| tests/logic/offset_sequencer_tb.spice | tests/logic/check_spice.py --cosim | copied into build/logic/check_cosim |

A run without its sequencer now fails by itself. raktia/cosim.py holds the load failure lines that were found (`Unable to open input file`, `FILE:LINE: syntax error` from vvp, `d_cosim failed to load`, `Cannot open shared library`, `Icarus shim failed` and `mismatched XSPICE/co-simulator` counts). The model's runs and check_spice.py read ngspice's output as it comes and kill the run at the first such line, so that a hang does not wait for the time-out. signoff runs the offset deck itself and voids a run whose log shows the vvp line. The offset bench also has a 10 minute limit for the case of a hang. On top of the log, raktia/offset.py and the model's short channel save v(sample) and require exactly its expected crossings of mid-supply (cycles 6 and 15 of each frame, within 50 ns), so a sequencer that stops early or never starts fails as well.

`make cosim-check` (scripts/ci/cosim_check.sh) clones HEAD under a temporary folder with capitals, runs `make setup`, one nominal offset run at tt (`--samples 0`) and `check_spice.py --cosim` there, then removes the .vvp and requires both to fail. A gain outside 40 to 60 MOhm or an offset beyond 100 pA fails the check. `signoff sim signoff/raktia.toml offset --corner tt` without `--samples 0` runs the row's 60 draws and was not used for it.

**Runs.** The runs below were made with the fix in place, one ngspice process at a time.

| Run | Result | Time |
|---|---|---|
| `make cosim-check` under /tmp/CosimCheck.VeElpg/Raktia | offset -9.598 pA, gain 48.152 MOhm without mismatch; both fail without the .vvp | 49 s wall, 45 s CPU |
| `make model` under /tmp/HCosimX/raktia | transistor gain 48.055 MOhm against 48.132 MOhm of the model (0.159 %), transistor offset -11.26 pA | 39 s |
| model bench there, blocks.py without the copy | fails: channel.log, co-simulation did not load | 24 s |
| offset deck there with its path through a link outside $ROOT | signoff voids the run on the vvp line; raktia.offset on its files fails on the log, and with the line removed on v(sample) never crossing 0.90 V | 11 s |
| `make logic-check` in a clone without capitals | both checks pass, the d_cosim run in 0.2 s | 37 s |
| `make test` | 126 tests pass | 11 s |
