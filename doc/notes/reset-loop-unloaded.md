# Reset loop: C2 out of the reset state

**Seen.** With vclamp through 100 Ohm instead of the bench's 10 kOhm, as every channel of an array sees a shared reference, the reset loop kept 48.9 degrees and the servo 53.4 degrees at ff, 1.98 V, 0 C (stability bench, extracted core of commit 3a5c78c, schematic of the other blocks). The clamp path's series resistance had been giving the loop a zero near its crossing, and a larger C2, which the noise needs, would have lowered the output pole further.

**Fix, first part.** clamp now stays open while rst is high and closes with the fall of rst (cycles 5 and 6), so C2 never loads the reset loop and the reset state no longer depends on vclamp's source. pm_reset rose to 69.5 degrees at the same condition (the stability deck of that run edited by hand: clamp open in reset, vclamp through 100 Ohm, C2 4.4 pF, C_H 10 um square; extracted core, schematic sampler). The charge that C2 takes when clamp closes depends on the previous frame's first sample, so a transient of the core, sampler and buffer at tt (the steps deck of commit c3f181e extended by hand to five frames; extracted core, schematic sampler and buffer) with frames of 0, +6, 0, -6 and 0 nA was read for memory: the three 0 nA frames read 0.90099, 0.90085 and 0.90107 V, 0.1 mV apart after +6 and -6 nA, which is 0.04% of the swing.

**Seen next.** Unloaded, the reset loop fell to 48.7 degrees at tt, 1.62 V, 70 C with the nulling device at 1/4 um (stability bench on the working tree of commit 4bc01e8 with C2 at 4.39 pF, extracted core). Its gain flattened between 1 and 4 MHz and crossed near 6.8 MHz, where the higher poles take the phase. The nulling MOS has its gate on vdd, so its resistance is largest at low supply and its zero moved down into the loop's band. A shorter device (1/2 um) gave 72 to 74 degrees at 1.62 V but 56.3 degrees at tt, 1.98 V, 0 C, where the zero nears the right half plane. A gate on ptop instead of vdd was tried in a netlist copy and did not help, because slow, hot and low-supply conditions want a small resistance and fast, cold and high-supply ones a large one whatever the gate.

**Seen with C2 on v1.** In cycles 5 and 6 the integration loop drives C2 through the clamp. With C2 at 5.48 pF the loop crossed at 0.39 MHz at tt against 0.46 MHz with clamp open, a time constant of 0.41 us against the 0.39 us that the offset allows for the step to vpre, and the offset without mismatch moved from -9.6 to -23.2 pA at 27 C and from -37.1 to -49.2 pA at 70 C (offset bench at tt on the tree of commit d6a0e73 against the same on commit 3a5c78c, extracted core, one run each). The output stage's pole with that load sits close enough to the crossing that the loop loses gain well below it. Rail decoupling capacitors (2 to 5 pF, netlist copy) left the crossing where it was and cost the servo 10 to 20 degrees.

**Fix.** Stage 2 has seven units instead of five, which lifts the output pole with C2 on v1 and lets the ff, 1.98 V, 0 C case keep its margin, and the Miller capacitor went from 37 to 34.5 um to restore the integration loop's crossing that the smaller share of the input units took. The nulling device is 1/2.8 um. A sweep of netlist copies over stage 2 units (5, 7, 8), the nulling length (2.5 to 3.6 um) and the Miller side (32 to 37 um) at tt, ss_0C_lowcap at 1.62 V and 70 C and ff_70C at 1.98 V and 0 C led to this choice. The stability bench at the 16 conditions of the four corners (signoff sim on commit 4fe2422, extracted core, schematic sampler) gives pm_reset 59.3 to 76.5 degrees, the worst at ff, 1.98 V, 0 C, pm_integrate 88.3 to 95.0 degrees (the cycle 6 state with C2 on vclamp through 100 Ohm) and pm_servo 60.1 to 72.8 degrees. The integration loop crosses at 0.431 MHz at tt and 27 C and at 0.408 to 0.410 MHz at 70 C, time constants of 0.37 and 0.39 us. The offset bench without mismatch reads -12.0 pA at 27 C and -35.3 pA at 70 C.
