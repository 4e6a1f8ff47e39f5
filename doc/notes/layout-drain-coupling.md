# Layout: coupling between oa and ob

**Seen.** The first four-finger OTA put the drains on the outer contacts of every unit and ran every gate lane up through the PMOS to the buses above the row. Its extraction (`signoff run signoff/core.toml --only pex`, capacitance only) gave 59 fF from oa to ob and 42 fF from ob to out. The schematic had estimated 5 fF on each of oa and ob.

**Cause.** Neighbouring columns carry oa and ob alternately (the interdigitated input pair and the ABBA loads), so their outer drain strips and drain lanes ran side by side about 0.4 µm apart over the full height of the row. Gate lanes interleaved with the drain lanes over the PMOS added more.

**Fix.** Sources now take the outer contacts, so neighbouring columns face each other with rail strips, and the gate lanes run down over the NMOS to a second set of buses below the row (inn, inp, oa, ob). Stage 2 was also cut from six to five units in the schematic. The extraction of the drawn cells now gives the following parasitic capacitance per net, counted to every other net.

| Net | Total | Largest parts |
|---|---|---|
| oa | 122 fF | ptop 44 fF, ob 34 fF |
| ob | 166 fF | ptop 53 fF, oa 34 fF, out 26 fF |
| inn | 35 fF | oa 10 fF, inp 8 fF |
| sg | 70 fF | vss 20 fF, vdd 18 fF, ptop 18 fF |
| mz | 105 fF | out 101 fF, beside the Miller capacitor |
| integrator in | 20 fF | p 8 fF, in parallel with C1 |
| integrator p | 26 fF | in 8 fF, out 5 fF, vpre 4 fF |

**Still open.** The remaining oa to ob coupling sits mostly in the cross-coupled columns, where a gate on one node lies next to drains on the other. The 8 fF from in to p adds about 5% to C1 and will lower the gain by as much unless C1 is trimmed. These figures replace the schematic's cwire_ estimates once those lines are removed.
