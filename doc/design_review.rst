.. ----------------------------------------------------------------------------
.. design_review.rst    findings of the design review and their cover
.. ----------------------------------------------------------------------------

=====================
raktia design review
=====================

1. Findings
===========

Before design work the plan was read against the specification and the locked rows, and each finding below came with a failing case worked through with hand calculations and single-device DC sweeps. The table gives the case, its severity, the fix taken into the plan and the test or run that covers it. Status figures come from the schematic at the corner named, in the sign-off run that .ci/run made on a clean clone of commit 81b824b, unless a block run or another commit is named. Where a status has since moved, it points to Section 3, whose figures come from the run of commit baf05d8. A test that is not built yet is said so, and its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 24 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - At ss_0C with the inputs at 0.9 V the stage 1 stack needs 1.75 V of the 1.62 V supply, so the PMOS passes nanoamps and stage 1 collapses.
     - Serious
     - nfet_01v8_lvt inputs, vref at 0.65 V at every corner, a stack budget for ss_0C.
     - ota bench at ss_0C (20 draws), which prints each tail's V_DS and the input inverter's current at every point; stability bench at ss_0C.
     - Met in the floating-rail OTA (R13 in Section 3).
   * - R2
     - The buffer window at ss_0C is narrower than the v3 swing, so the top of the range clips and INL fails.
     - Serious
     - lvt pair with its body on its source, PMOS mirror at low density, tail V_DS about 80 mV, vclamp at 0.45 vdd.
     - channel.inl_pct at ss_0C; buffer bench at ss_0C (rows buffer_low and buffer_high).
     - Out of reach after three attempts (Section 4). Window 0.514 to 1.156 V at ss_0C (commits 43a23da and baf05d8); the low edge misses and stays listed, while inl at ss_0C_lowcap is met at 0.70%.
   * - R3
     - A low-offset buffer pair loads v3 with 140 to 400 fF of gate-body capacitance and costs up to 17% of gain.
     - Serious
     - Pair body tied to its source, so C_gb is bootstrapped and C_p stays near its 30 fF budget.
     - channel.gain_mohm at ss_0C; offset.offset_pa at tt, 27 and 70 C.
     - Met. Gain 42.7 MOhm at ss_0C and offset 89.1 pA at 70 C (Section 3).
   * - R4
     - The MIM's edge term puts C1 at 182 fF at ss_0C; with 40 dB of OTA gain the ss_0C gain is 39.2 MOhm.
     - Serious
     - Gain table per corner, 56 dB design target at ss_0C, C1 counted across the OTA, C2 to 3 pF as the fallback.
     - channel.gain_mohm at ss_0C and ff_70C, with the extracted core once drawn.
     - Met. Gain 42.7 to 55.1 MOhm over the four corners on the extracted core (Section 3).
   * - R5
     - Eight frames end at 128 us, before the +6 nA frame is read at 134 us; the offset run could read only its settling frame.
     - Serious
     - Frames counted from rst_n at 2 us, reads in the middle of cycle 5, runs of about 140 us and 56 us.
     - tests/test_measure_errors.py (a record cut before its last read must fail); channel at tt prints seven readings.
     - Met.
   * - R6
     - Breaking the loop at the inn gate drops the OTA's input capacitance and reads the reset loop 6 to 12 degrees high.
     - Serious
     - Double injection (Tian) at inn with the loop closed.
     - stability bench at every corner; tests/test_measure_stability.py proves the formula against loops of known gain.
     - Met at every corner (R25 in Section 3).
   * - R7
     - A latched draw held at the balanced point by a DC loop reads a larger gain and passes ota_gain.
     - Serious
     - Gain as output change over input-error change with its sign kept, the latch ratio printed beside it, load devices of 7 um^2 or more.
     - ota bench, 20 draws at each corner; tests/test_measure_ota.py. The planted fault with the cross-coupled loads above the diode loads is not built yet.
     - Met. The latch ratio gave way to the terminal checks of R19, and the fault ota_latch is caught.
   * - R8
     - gain_mohm as first defined is negative, and the offset run had no gain to divide by.
     - Serious
     - gain_mohm is minus the slope; offset_pa divides by the gain of the same run, taken from a +6 nA frame.
     - tests/test_measure_channel.py: a falling record at 47 MOhm returns +47, a rising one -47, a doubled one 94, a swapped phase a wrong gain.
     - Met.
   * - R9
     - The model would take C1, C2 and C_H from the netlist and miss the transistors by 13 to 14% at ss_0C and ff_70C.
     - Serious
     - Every capacitor of the model measured as charge over voltage at the same corner.
     - model.gain_error_pct at every corner (row model_gain); benches/model runs C1, C2, C_H and C_p as charge over voltage at the corner.
     - Met. In the sign-off run that .ci/run made on a clean clone of commit 9388908 (extracted core) the model read 0.26% from the transistors at ss_0C, 0.11% at ff_70C and 1.39% at ss_0C_lowcap, the worst corner; in that of commit 06e5034 it reads 0.14 to 0.48%, the worst at ss_0C. A first cut missed by 4.3% at tt because the second sample lands late on C_H (note "Model: the second sample lands late on C_H").
   * - R10
     - With the Miller capacitor that the reset loop needs, the OTA term is 330 to 460 uV per sample, not 150 uV.
     - Minor
     - Noise budget redone; most of stage 1's current in its input inverters.
     - noise bench at every corner; model.inoise_pa.
     - Met at every corner (R28 in Section 3).
   * - R11
     - The settling after rst and the lag through the clamp TG and 10 kOhm were missing from the model.
     - Minor
     - The model carries both lags.
     - model.gain_error_pct at ss_0C; the model bench prints the loop's time constant, the clamp lag and the hold lag of each corner.
     - Met with R9. In the same run (model bench, block runs of the extracted core) at ss_0C the clamp lag is 122 ns (1.5% of the window) and the loop's time constant 0.45 us, and the step after rst leaves 1.8 mV of drift of v1 between the samples, which the model carries as offset.
   * - R12
     - The CI time was underestimated by about a factor of two.
     - Minor
     - CI estimate redone at about 117 CPU minutes.
     - .ci/run prints the wall time of each bench, read from its run folders.
     - Recorded. In the CI run of commit 81b824b the sign-off run took 1410 s of wall time on 8 cores, of which the 60 offset runs took 1250 s (8438 s of run time), the channel 354 s and the start-up 237 s.

2. Second review of the plan
============================

A second reading of the plan against the specification gave four more cases. Each was run in the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 16 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - Slow transistors at 1.62 V and 0 C with the MIM low swing v3 over 0.40 to 1.06 V, wider than the planned 0.43 to 1.04 V window, and no corner of the table pairs those two.
     - Serious
     - Budget v3 at that crossing and widen the buffer window. The five-transistor buffer reaches 0.514 to 1.104 V at ss_0C; its low edge cannot reach 0.40 V within the C_p budget (note "Buffer: low edge of the input window at ss_0C"). vclamp at 0.5 vdd would centre v3 and is the candidate fix.
     - buffer bench at ss_0C, rows buffer_low and buffer_high of the project's own configuration.
     - Open, listed.
   * - C2
     - valid was asserted in cycles 0 to 4 of frame 0, before any conversion, so the first word after every reset was false.
     - Serious
     - valid is held at 0 in reset and through frame 0, and first rises in cycle 0 of frame 1.
     - tests/logic/check_spice.py checks every edge and 39 levels, reset and frame 0 included, on the transistor netlist. The Icarus bench, which must check the reset levels and frame 0 against the same table, is not built yet.
     - Fixed.
   * - C3
     - A draw with gm3/(gm2 + gds) of 1.05 latches, but the DC loop forces it to the middle of the range, where its gain has the healthy magnitude and the wrong sign, so it passes 40 dB.
     - Serious
     - The gain keeps its sign, and dc_gain_db reads 0 when any point has a reversed or zero gain or the latch ratio (the geometric mean over both sides) is 1 or more.
     - tests/test_measure_ota.py: reversed sign and a ratio of 1.05 both read 0 dB.
     - Fixed.
   * - C4
     - ready_us had no reference value, so a channel left stuck by the supply ramp gave the same wrong output in every frame and read ready at once.
     - Serious
     - The start-up run steps the input to -3 nA in frame 5 and back in frame 6. The step must show a gain of the right sign within 25 to 100 MOhm, or the run fails; ready_us then counts to the first frame within 1% of full scale of the settled value. Benches share no results, so the reference is taken in the same run.
     - tests/test_measure_startup.py: a stuck output and a reversed step both fail.
     - Fixed.

3. Reviews of the first channel and of revisions 2 and 3
========================================================

The first transistor channel and two later revisions of the plan were read again, and each finding came with a failing case, most of them checked with DC sweeps or operating points of single devices and of the floating-rail OTA. The table gives the case, the fix taken into the design and the test or run that covers it. Status figures come from the sign-off run that .ci/run made on a clean clone of commit baf05d8 (schematic blocks, drawn core extracted) unless a block run is named. The model, the Icarus logic bench and the flow are not built yet, so no finding here leans on them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R13
     - The OTA's inverters sat at different DC levels, so stage 1 left balance at ss_0C and ff_70C and ota_gain read 0 to 21 dB at ff_70C.
     - Serious
     - Every inverter a copy of one unit (nfet_01v8_lvt 8/0.5 over pfet_01v8 48/0.5) on shared floating rails, one NMOS tail, a sense inverter on vref driving the PMOS tail.
     - ota bench at every corner prints both tails' V_DS, the servo gate's room, the common level and oa - ob; ota_gain with 20 draws at four corners; fault ota_latch.
     - Met. ota_gain 48.2 to 55.3 dB over 80 draws at four corners on the extracted core. With vref at 0.64 V the tails keep 0.13 V (NMOS) and 0.075 V (PMOS) at ss_0C_lowcap and the servo gate 0.44 V from nbot; at ff_70C it stays 0.35 V from ptop in every draw.
   * - R14
     - Slow transistors with the low MIM were no corner, though they give the widest swing at the least headroom.
     - Serious
     - Corner ss_0C_lowcap in the locked file.
     - Every row at ss_0C_lowcap.
     - Met. Every row runs at ss_0C_lowcap: gain 54.06 MOhm, INL 0.72%, read error 6.7%, noise 2.43 pA, reset margin 70.8 degrees.
   * - R15
     - A second stage on the shared rails feeds back into stage 1's common mode.
     - Serious
     - The second stage shares the rails (five units), because its own tails would take transconductance from an inverter below its rails' corner. The diode loads reject the rail movement well above the servo's bandwidth.
     - steps bench at every corner (full-scale steps in both loop states, a 20 mV step of vref; own rows reset_settle, reset_level, servo_settle); stability bench with a Tian probe in the servo loop (own row pm_servo).
     - Met. Steps in reset settle within 1.03 us and the servo within 0.24 us at every corner (own rows reset_settle, reset_level, servo_settle). The servo loop, probed by double injection between the sense output sg and the PMOS tail gate sgt (ports the core joins), had 14 to 28 degrees and now has 60.7 to 71.4 degrees with xcsg from sg to nbot (own row pm_servo; note "OTA: the common-mode servo's own loop").
   * - R16
     - The bias lines dominated a noise estimate of 5.1 pA, and a plain RC on vbn slow enough to filter them would fail start-up.
     - Serious
     - vbn filtered by 16 triode devices into 3 pF (corner 3 to 10 kHz), bypassed while rst_n is low; one OTA tail.
     - noise and startup at every corner; bias bench.
     - Met. noise 2.43 to 2.83 pA (estimate) and startup 37 us at every corner with the filter in place.
   * - R17
     - The buffer's fixed offset of 2.0 and 2.8 mV filled the offset row at 70 C.
     - Serious
     - Output mirror device 5.3% narrower than its diode, which cancels the current error at 0.5 vdd at tt (note "Offset: the buffer's fixed part"). Equal drain voltages cost the input range at ss, 0 C.
     - offset at 27 and 70 C with 30 draws; buffer bench.
     - Met. offset 59.8 pA at 27 C and 89.1 pA at 70 C (abs(mean) + 3 sigma of 30 draws).
   * - R18
     - The sign-off run would outgrow a 2-core machine.
     - Serious
     - Offset deck cut to frames 0 and 1 (40 us) with KLU and driven by the sequencer's RTL in d_cosim; the ota bench's slow sweep a transient; .ci/run prints the CPU minutes of each bench and of each whole run.
     - .ci/run output.
     - Met. signoff run signoff/raktia.toml took 96.4 CPU minutes and 917 s of wall time on 8 cores (core.toml 0.7 CPU minutes), faults included; .ci/run took 1065 s. The 60 offset runs took 21.3 CPU minutes with the sequencer as RTL (note "Offset bench: the sequencer as RTL in the offset runs"), the 100 ota runs 8.5 with the slow sweep as a transient (note "OTA bench: the slow sweep as a transient"), the channel 31.7 and the start-up 27.4.
   * - R19
     - Device probes stop working once the OTA is drawn, so a latched draw could pass.
     - Serious
     - The ota bench reads only nets: the gain's sign and the parting of a slow up and down sweep of its DC loop (50 uV), read at equal out - inn.
     - ota_gain on the extracted core at every corner; tests/test_measure_ota.py; fault ota_latch.
     - Met. The fault ota_latch is caught by spec:ota_gain (the deck leaves the slow sweep out once a level reads a reversed gain).
   * - R20
     - The OTA's low output end binds at ss_0C_lowcap.
     - Minor
     - Superseded by R21: v1 now ramps around vpre.
     - ota bench window at every corner.
     - Closed by R21.
   * - R21
     - The OTA cannot pull v1 to vref - 0.39 V at ff_70C.
     - Serious
     - v1 reset to vpre = 0.85 V through a pre TG and a series TG; rst falls at the start of cycle 5.
     - ota bench at vpre and vpre +/- 0.43 V at four corners; inl at ff_70C and ss_0C_lowcap.
     - Met. At ff_70C v1 stays within 0.43 to 1.23 V up to the second sample; INL 0.11% at ff_70C and 0.72% at ss_0C_lowcap. At ff, 1.62 V, 70 C (a crossing) ota_gain_ff_lowvdd reads 45.1 dB with vref at 0.64 V (note "Crossings beyond the four corners", Section 7).
   * - R22
     - A narrow unit loses the servo at ss_0C.
     - Serious
     - The wide unit above; the PMOS tail 200/1.
     - ota bench servo_low and servo_high at every corner and draw.
     - Met, as R13.
   * - R23
     - The CI budget priced an offset run at a third of its cost.
     - Minor
     - As R18.
     - .ci/run output.
     - Met, as R18.
   * - R24
     - The step from vref to vpre was not settled at the first sample.
     - Serious
     - rst falls at the start of cycle 5 (rtl/phase_sequencer.sv, tests/logic/check_spice.py).
     - channel bench prints v1_settle_mv; steps bench prints ramp_left_mv; offset at 27 and 70 C.
     - Partly met. The step from vref to vpre is 0.21 V with vref at 0.64 V; v1 is 2.1 to 2.4 mV off its settled ramp at the first sample (channel bench, worst frame), more than the 0.8 mV budget, because the integration loop crosses near 0.45 MHz; the offset row holds at 89.1 pA at 70 C. Since then see R35 in Section 4.
   * - R25
     - At L = 1 um the wide unit takes the reset loop's margin.
     - Serious
     - Unit at L = 0.5 um; rst TG 1.5/0.5 (5.8 kOhm at ss_0C); Miller capacitor 37 um square with the nulling MOS on the ob side (note "OTA: the nulling MOS opens near 1 V at ss, 0 C").
     - pm_reset and pm_integrate at every corner, on the extracted core; the ota bench prints C_in.
     - Met. pm_reset 59.2 to 76.1 degrees and pm_integrate 96.1 to 105.4 degrees at the four corners, extracted core; the rst TG has 7.3 kOhm at vref (0.64 V) at ss_0C, its pole 4.0 times the reset loop's crossing.
   * - R26
     - The series TG's limit and the stability bench's integration state sat at vref.
     - Minor
     - Series TG 3/0.15, 98 kOhm at its peak (0.89 V) at ss_0C_lowcap (integrator bench); the stability bench holds v1 at vpre.
     - pm_integrate at ss_0C_lowcap; integrator bench.
     - Met. pm_integrate 100.0 degrees at ss_0C_lowcap with v1 at vpre.
   * - R27
     - The offset runs were priced at 1 minute.
     - Minor
     - The offset deck keeps the guide at 0.25 ns and 10 ns. A guide at 0.5 ns and 20 ns gave -12.01 pA against -12.23 pA without mismatch, but in the sign-off run of commit 25861e5 it lost a counter bit of the sequencer in 21 of 60 mismatch draws (the draws then convert at 5 to 80 MOhm), and a fine rerun of one such draw counted correctly.
     - .ci/run output.
     - Closed. The offset deck runs the sequencer's RTL in d_cosim with no step guide: against the fine transistor-level deck it gave -13.26 against -13.30 pA without mismatch and each of the 60 draws within 1.3 pA (note "Offset bench: the sequencer as RTL in the offset runs"); make logic-check checks its edges and levels.
   * - R28
     - The noise estimate scaled coloured spectra as if white.
     - Serious
     - Each spectrum folded at the frame rate. A .noise split by device in the hold state put the buffer output's 13.5 uV/rtHz at 10 Hz on the bias diode (10.9) and the buffer tail (7.7), which reach the held v3 through the bootstrapped pair's capacitance; the bench now counts the buffer's own error (out - v3) as folded and the held node only from its sample to the read (note "Noise: what a held sample sees").
     - tests/test_measure_noise.py (a 1/f and white spectrum that white scaling gets wrong by more than 2); noise at every corner.
     - Met. noise 2.58 pA at tt, 2.83 at ss_0C, 2.43 at ss_0C_lowcap and 2.58 at ff_70C (estimates), with C_H at 60 fF. The estimator changed since (R32 in Section 4).

4. Review of revision 4: the whole range
=========================================

The measurements after revision 3 and a fresh review of the plan's Section 9 found the faults below. The table gives the case, the fix taken into the design and the test or run that covers it. Status figures come from the sign-off run that .ci/run made on a clean clone of commit a66f4d0, with all five analog blocks extracted, and from the schematic runs on the same clone, unless another run is named. The gain ranges and the overrange output are in Section 5, which gives R36, R37, R39, R40 and R43 to R50 their tests and status; the rows below keep their status of run a66f4d0.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R29
     - Noise missed its row slow and hot (3.13 pA at ss, 1.62 V, 70 C), a condition that the corners never pair.
     - Serious
     - The noise row runs at both temperature and supply ends at every corner (lock). C2 5.48 pF and C_H 176 fF, clamp open while rst is high, the buffer pair at half its gate area (note "Gain: the low end after the larger hold capacitor").
     - noise row, 16 conditions.
     - Met, 2.39 pA at ss, 1.62 V, 70 C at the worst (estimate), 1.67 pA at the best, so the 2.4 pA aim is held at all 16 conditions, by 0.01 pA at the worst. The full schematic reads 2.49 pA there. The CDS read holds it (note "Noise: the stretch row"), and g is taken before rst steps v1 (note "Noise: the edge term with the drawn sampler").
   * - R30
     - The reset loop kept 55.7 degrees at ff, 1.98 V, 0 C.
     - Serious
     - clamp open while rst is high, so C2 never loads the reset loop; stage 2 of seven units, nulling device 1/2.8 um, Miller capacitor 34.5 um (note "Reset loop: C2 out of the reset state").
     - pm_reset and pm_integrate rows, 16 conditions, vclamp through 100 Ohm; the integration loop in the cycle 6 state with C2 on vclamp is its own probe.
     - Met. pm_reset 58.3 to 75.2 degrees, the worst at ff, 1.98 V, 0 C; pm_integrate 88.1 to 94.6 degrees.
   * - R31
     - A checkout path with capitals removed the co-simulated sequencer without an error.
     - Serious
     - The .vvp is reached by a lowercase name in each run folder (raktia/cosim.py); a run whose co-simulation did not load, or whose sample phase never toggles, fails (note "d_cosim: the sequencer's .vvp under a folder with capitals").
     - make cosim-check in .ci/run (the offset bench and check_spice.py --cosim in a clone under a folder with capitals, and both failing without the .vvp); tests/test_cosim.py.
     - Met. cosim-check passed in the .ci/run of a66f4d0.
   * - R32
     - The hold phase counted the buffer's noise twice.
     - Serious
     - The read's error in hold is out(t) - a_b v3(t - 6.5 us) from one .noise run through a delay line. The transient check then showed that the follower's lag at the second sample edge settles onto C_H (1.5 to 1.9 times the estimator's variance), so the CDS read became (1 + g) a_b v3 - g out against v1 8 us before, from one .noise run, with g measured by the bench and the sample switch's kT/C inside it (note "Noise: what a held sample sees").
     - noise bench terms at every condition; make noise-check (note "Noise: transient check of the estimator's transfers").
     - Met in the bench. The transient check reads the estimator 1.26 to 1.46 times high in variance for a source at inp and up to 2.2 times for one at the buffer's tail, so the noise row's figure errs on the safe side; the first sample's path through the clamp and the form of the edge term for the tail are the causes, recorded in the note.
   * - R33
     - The noise bench's AC gain read 5 to 6% low.
     - Minor
     - The bench refers its figure to the gain of a two-frame transient of its own and prints the AC gain beside it.
     - noise bench post log.
     - Met. 41.81 against 40.58 MOhm at ss, 1.62 V, 70 C (noise bench).
   * - R34
     - C2 = 3 pF did not keep 5% of gain margin at ss_0C with a larger C_H.
     - Serious
     - C2 5.48 pF, about 27 times C_H + C_p, and clamp open while rst is high.
     - channel gain at ss_0C.
     - Met on the extracted sampler, 42.21 MOhm at ss_0C (5.5% above 40) and 53.78 MOhm at ss_0C_lowcap. The drawn sampler alone gives a_s of 0.9596 to 0.9604 at the corners of signoff/core.toml against 0.941, with C_H + C_p at 236 fF in the noise bench. Its layout keeps v2 to out at 0.57 fF (note "Layout: v2 to out coupling in the sampler"). Magic also counts 236 fF from in to v2 beside C2's own MIM, met4 over met3 inside the plate, which raises a_s by at most 0.17% if the plate shields it.
   * - R35
     - The integration loop cannot be slowed to cut the OTA's noise, because the step to vpre left at the first sample is offset.
     - Serious
     - Stage 2 of seven units and the Miller capacitor at 34.5 um hold the loop's crossing with C2 on v1 in cycles 5 and 6.
     - offset, 30 draws at 27 and 70 C; steps bench prints ramp_left_mv; stability bench prints fc_settle_mhz.
     - Met. Time constant 0.37 us at tt, 27 C (stability bench); offset -63.0 to 78.4 pA at 27 C and -86.0 to 57.4 pA at 70 C (mean and 3 sigma of 30 draws), -73.9 to 83.2 pA on the full schematic. The buffer's mirror ratio (92 of 100 fingers) centres the offset between the two temperatures (note "Offset: the drawn back end").
   * - R36
     - The range rows skipped the corner where the gain binds.
     - Serious
     - Range rows at tt, ss_0C, ss_0C_lowcap and ff_70C.
     - Range rows.
     - Not built yet: the gain ranges are not in the design.
   * - R37
     - Range rows on the channel deck do not fit the CI time.
     - Serious
     - Range rows on the offset bench's deck.
     - CI bench times.
     - Not built yet.
   * - R38
     - A 128-frame spectrum cannot judge the noise cross-check, and a gate source misses the held node.
     - Serious
     - make noise-check compares the variance of 128 frame readings with the estimator's per-sample variance, with a current across the buffer's tail device; the fold is tested on long records of the model.
     - make noise-check at tt and at ss, 1.62 V, 70 C; tests/test_model.py.
     - Recorded at tt and at ss, 1.62 V, 70 C in note "Noise: transient check of the estimator's transfers" (commit 1837e39 of the check, 128 frames a source); the 20% agreement is missed on the estimator's high side, with the causes listed. The fold test passes in make test.
   * - R39
     - Range 2 at 10 nA leaves the OTA's window.
     - Minor
     - Full scale 9 nA in range 2.
     - Reset level and no latch in range 2 at ff_70C.
     - Not built yet.
   * - R40
     - Range 2 doubles the referred noise and offset.
     - Minor
     - The datasheet gives each range's noise and offset from the model.
     - Model bench per range.
     - Not built yet.
   * - R41
     - Power has no room for more OTA current.
     - Minor
     - No current added. Two more stage 2 units share the OTA's tail current with the rest.
     - power row.
     - Met. 24.97 uW at tt (25.74 uW on the full schematic).
   * - R42
     - The reset loop's margin rested on vclamp's source resistance.
     - Serious
     - clamp open while rst is high, so neither the reset loop nor the servo sees vclamp; the stability benches drive vclamp through 100 Ohm.
     - pm_reset, pm_integrate and pm_servo with vclamp through 100 Ohm.
     - Met. pm_servo 60.3 to 72.3 degrees at the four corners, and 59.4 degrees or more at the 16 conditions that the stability bench prints.
   * - R42 (electrode)
     - No document named the bench electrode, whose series resistance sets the reset loop's margin.
     - Minor
     - Datasheet Section 3 and README name it, 0.5 pF with 100 kOhm, and where the margin fails.
     - stability bench, rsol swept.
     - Written.
   * - R2 (again)
     - The buffer's low window edge, 0.514 V against 0.40 V at ss_0C.
     - Serious
     - Three attempts (notes "Buffer window, attempt 1" to "attempt 3"): none meets the row at a buffer current that keeps inl, so the row carries out_of_reach.
     - buffer_low and buffer_high at ss_0C; inl at ss_0C_lowcap.
     - Out of reach, listed in signoff/pending. 0.536 V on the drawn buffer; buffer_high 1.188 V; inl 0.20% at ss_0C_lowcap.

5. Gain ranges and overrange
============================

The table gives the tests and status of the faults about the gain ranges and the overrange output. Status figures come from the .ci/run on a clean clone of commit 2a7cdad, in which every block, the detector included, is simulated from its extraction. That run ended SIGNOFF FAIL on unmarked_error_r2 and overload_recovery_r2, which were not yet listed. Both now stand in signoff/pending (note "Overrange: range 2 at the slow corners with the drawn detector").

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Id
     - Fix
     - Test
     - Status
   * - R36
     - Range rows at tt, ss_0C, ss_0C_lowcap and ff_70C.
     - gain_range1, gain_range2, inl_range1 and inl_range2 on the ranges bench.
     - Met. Range 1 82.73 to 105.57 MOhm, range 2 21.92 to 27.94 MOhm, INL at most 0.132% and 0.134%.
   * - R37
     - The range rows run on the RTL deck, one transient a corner through ranges 0, 1 and 2 with a change between them, the first frame after each change judged.
     - CI bench times (scripts/ci/bench_times.py).
     - Not met on this machine. The ranges bench took 77.4 CPU minutes at four corners in the .ci/run of commit 2a7cdad, and the whole .ci/run 86 min 22 s against 30 minutes. The same work had taken 25.9 CPU minutes and 27 min 2 s in the .ci/run of commit db0fb51, on a faster machine (note "CI time: the drawn detector on a slower machine").
   * - R39
     - Full scale 9 nA in range 2.
     - reset_level_range2 at every corner.
     - Met. At most 5.59 mV (ss_0C).
   * - R40
     - The model bench prints gain, noise and offset per range.
     - model bench.
     - Met in the model; the datasheet's table of ranges is not re-recorded yet.
   * - R43
     - An overrange output: a detector on v1 sets a latch that the sequencer copies into over.
     - unmarked_error_r0 to r2, inputs from -100 to +100 times full scale.
     - Met in ranges 0 and 1 (at most 0.92% of full scale, ss_0C_lowcap). Missed in range 2 at 1.577% (ss_0C_lowcap) and listed in signoff/pending.
   * - R44
     - Rows for no marked frame within full scale and every frame marked or within 1% of full scale; frames at 1.1 and 1.25 times full scale are in the bench.
     - over_in_range_r0 to r2 and unmarked_error_r0 to r2.
     - over_in_range_r0 to r2 met at four corners. unmarked_error_r2 is missed (R43).
   * - R45
     - The fold onset is the v1 level where a frame errs by 1% of full scale in the OTA's DC transfer; the trip levels lie between 440 and 476 mV.
     - fold_high, fold_low and fold_high_ff_lowvdd (ota bench, 20 draws); trip_high, trip_low, trip_high_ff_lowvdd and trip_in_range (overrange bench, 20 draws); trip_high_core and trip_low_core on the drawn detector.
     - Met. Over 20 draws the drawn detector trips at 454.4 to 464.7 mV above vpre and 451.6 to 463.4 mV below it at tt. The fold onsets are at least 488.4 mV and 493.2 mV (477.8 mV at ff, 1.62 V), and no draw trips in range.
   * - R46
     - over is taken at the frame's start and held through the frame.
     - Icarus bench with a stub of the detector's latch pulsing in each cycle.
     - Met, 0 failures.
   * - R47
     - Input steps fall in the last cycle of each frame.
     - tests/test_measure_ranges.py.
     - Met.
   * - R48
     - The datasheet gives the order of the codes, and 0 to 3 is no change.
     - Icarus bench, every change between codes.
     - Met, 0 failures.
   * - R49
     - The detector also drives the core's reset (rst or trip), so a marked frame ends with the loop closed (note "Overrange: the frame after an overload at the slow corners").
     - overload_recovery_r0 to r2; the bench prints inn's range.
     - Met in ranges 0 and 1 (at most 0.81% of full scale, ss_0C). Missed in range 2 at 1.353% (ss_0C) and listed in signoff/pending.
   * - R50
     - The overrange levels ride in the range transient; the sequencer's netlist was timed and made smaller (note "Logic: the sequencer's netlist and the channel bench's time").
     - CI times.
     - The channel bench took 93.1 and the startup bench 72.8 CPU minutes at four corners in the .ci/run of commit 2a7cdad on this machine, against 36.6 and 34.3 in the .ci/run of commit db0fb51.

