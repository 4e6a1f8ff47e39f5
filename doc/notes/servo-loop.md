# OTA: the common-mode servo's own loop

**Seen.** With the PMOS tail's gate split from the servo's output into a port of its own (sgt, joined to sg in the core), the stability bench probed the servo loop by double injection between the two, in the reset state. On the extracted core the loop crossed at 4.7 to 5.4 MHz with 14.0 degrees at ff_70C, 16.6 at tt and 28.2 at ss_0C (signoff/core.toml's corners). The schematic gave 15.5 degrees at tt; the loop had 74 dB at 10 Hz, a pole near 2 kHz from 0.2 pF on sg, and a second pole near 1 MHz. The steps bench had shown it already as ringing: 7 to 9 swings of ptop after a 20 mV step of vref at tt, ff_70C and ff, 1.62 V, 70 C, though it settled within 0.9 us.

**Cause.** The NMOS tail fixes the current through the rails, so the rails' common-mode level has almost no conductance of its own and the loop gain is the sense inverter's gain times a very large rail impedance. The rails' capacitance (every unit's source and the tails' drains) gives the second pole, and 0.2 pF from sg to vss put the dominant pole too high for it.

**Tries (schematic, stability bench).**

| xcsg | pm_servo tt / ff_70C / ss_0C / ss_0C_lowcap | pm_reset ff_70C |
|---|---|---|
| 10 x 10 um, sg to vss (as drawn) | 15.5 / 18.1 / 33.7 / - | 69.4 |
| 22 x 22 um, sg to vss | - / 18.4 / 41.0 / - | 54.2 |
| 32 x 32 um, sg to vss | - / 17.9 / 47.8 / - | 39.8 |
| 10 x 10 um, sg to ptop | 29.7 / 29.9 / 47.1 / 43.7 | 68.3 |
| 20 x 20 um, sg to ptop | 60.5 / 55.7 / - / 69.0 | 62.0 |
| 30 x 30 um, sg to ptop | 85.9 / 81.5 / - / 89.6 | 61.6 |
| 30 x 30 um, sg to nbot | 66.1 / 65.9 / - / 73.4 | 64.2 |
| 55 x 16 um, sg to nbot (kept) | 65.8 / 65.6 / 76.2 / 73.1 | 64.2 |

A larger capacitor to vss barely lowers the crossing, because above the second pole the gain falls at 40 dB a decade, and it slows the rails' common mode, which the reset loop's output stage moves: pm_reset at ff_70C fell to 40 degrees.

**Fix.** xcsg runs from sg to nbot, which moves with ptop, so it acts as a Miller capacitor around the PMOS tail and splits the two poles; 55 x 16 um (about 1.7 pF) fits below the OTA's row right of the NMOS tail, with its bottom plate taken up to the n rail in m2 between two columns. On the extracted core (signoff sim, four corners) the servo now has 61.4 degrees at tt, 71.4 at ss_0C, 68.0 at ss_0C_lowcap and 60.7 at ff_70C, and the vref step settles with one swing at tt. The project's row pm_servo (at least 55 degrees, stability bench) keeps it.

**Since then.** With clamp open in reset and vclamp through 100 Ohm, the servo kept 57.4 degrees at ff, 1.98 V, 0 C (stability deck of a run on commit 4bc01e8 edited by hand for C2 4.4 pF and C_H 10 um square, schematic of the sampler, extracted core). xcsg went to 55 x 20 um (about 2.2 pF), and after the OTA's later changes (note "Reset loop: C2 out of the reset state") pm_servo reads 60.1 to 72.8 degrees at the 16 conditions of the four corners at both supply and temperature ends (signoff sim of the stability bench on commit 4fe2422, extracted core, schematic sampler).
