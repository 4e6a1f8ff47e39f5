# Crossings beyond the four corners

## 1. Design and runs

The locked corners pair slow transistors with 1.62 V and 0 C and fast transistors with 1.98 V and 70 C. The specification's ranges also allow the opposite pairings of supply with process, and passive corners that do not follow the transistors. Each block's shortest bench was run once at these crossings, outside CI, on commit adda21f. The runs were made from a copy of that commit (git archive) after `make logic layout`, which wrote the sequencer netlist and build/layout/ota.gds and integrator.gds. The last step of that target, the layout plot, stopped because the venv's Python has no klayout module. The GDS files were already written.

Wherever the OTA or the integrator appears (ota, stability, steps, integrator and channel benches), signoff simulates its extracted layout (C only). The bias tree, the CDS sampler and the buffer are schematics. The buffer and bias benches use schematics only. The channel bench adds the sequencer as the kit's transistor netlists of its cells. The bias bench is not in signoff/raktia.toml, so the copy registered it as `name = "bias"`, `deck = "benches/bias.sp"` for these runs. No cell contains a poly resistor, so the res setting of a corner changes nothing in these benches. Only the MIM capacitors follow the passive corner.

The crossings are listed in the table below. The first three reuse a locked corner with another supply. The passive crossings need corners of their own, which scripts/crossings/crossings.toml holds without the locked rows (signoff validate accepted it).

| Crossing | Process | vdd | Temp | res | cap | Command |
|---|---|---|---|---|---|---|
| C1, fast and hot at low supply | ff | 1.62 V | 70 C | low | low | `signoff sim signoff/raktia.toml BENCH --corner ff_70C --at vdd=1.62 --samples 0` |
| C2, slow and cold at high supply | ss | 1.98 V | 0 C | high | high | `signoff sim signoff/raktia.toml BENCH --corner ss_0C --at vdd=1.98 --samples 0` |
| C3, as C2 with the low MIM | ss | 1.98 V | 0 C | high | low | `signoff sim signoff/raktia.toml BENCH --corner ss_0C_lowcap --at vdd=1.98 --samples 0` |
| P1, slow with res low | ss | 1.62 V | 0 C | low | high | `signoff sim scripts/crossings/crossings.toml BENCH --corner ss_0C_lowres --samples 0` |
| P2, fast with res high | ff | 1.98 V | 70 C | high | low | `signoff sim scripts/crossings/crossings.toml BENCH --corner ff_70C_highres --samples 0` |
| P3, fast with the high MIM | ff | 1.98 V | 70 C | high | high | `signoff sim scripts/crossings/crossings.toml BENCH --corner ff_70C_highcap --samples 0` |

P1 and P2 keep the MIM of ss_0C and ff_70C, so they reproduce those corners. The steps bench confirmed this to the last digit against its own runs at ss_0C and ff_70C. P3 is the crossing that the passives really add, fast transistors with the high MIM.

## 2. Blocks and loops

The table below gives the figures of the stability, steps, integrator, bias and buffer benches without mismatch.

| Figure | C1 | C2 | C3 | P1 | P2 | P3 |
|---|---|---|---|---|---|---|
| stability.pm_reset_deg | 60.76 | 72.43 | 65.29 | 67.98 | 62.75 | 70.00 |
| stability.pm_integrate_deg | 100.72 | 96.48 | 95.45 | 102.64 | 95.34 | 96.48 |
| stability.fc_reset_mhz | 3.821 | 2.423 | 2.942 | 5.420 | 2.754 | 2.274 |
| stability.fc_integrate_mhz | 0.453 | 0.482 | 0.485 | 0.500 | 0.447 | 0.444 |
| steps.servo_settle_us | 0.871 | 0.461 | 0.471 | 0.381 | 0.516 | 0.426 |
| steps.servo_swings | 9 | 5 | 5 | 4 | 5 | 4 |
| steps.reset_settle_us | 1.099 | 1.026 | 1.069 | 0.767 | 0.920 | 0.958 |
| steps.reset_swings | 11 | 6 | 7 | 4 | 7 | 5 |
| steps.ramp_left_mv | -2.881 | -1.834 | -1.859 | -2.211 | -2.372 | -2.426 |
| steps.reset_level_mv | 0.199 | 0.656 | 0.656 | 0.020 | 0.765 | 0.765 |
| integrator.c1_ff | 149.31 | 192.20 | 149.33 | 192.22 | 149.33 | 192.20 |
| integrator.series_ron_peak_kohm | 5.29 | 1.36 | 1.39 | 99.06 | 0.76 | 0.75 |
| integrator.series_pole_mhz | 239 | 756 | 913 | 10.4 | 1667 | 1378 |
| integrator.rst_ron_kohm | 5.23 | 2.30 | 2.30 | 5.78 | 2.55 | 2.55 |
| integrator.rst_pole_mhz | 32.0 | 69.8 | 73.0 | 27.8 | 65.8 | 63.0 |
| integrator.pre_ron_kohm | 16.9 | 4.70 | 5.13 | 268.7 | 3.73 | 3.33 |
| integrator.leak_pa | 0.109 | 0.020 | 0.020 | 0.001 | 0.088 | 0.088 |
| bias.fc_khz | 6.03 | 7.43 | 8.95 | 3.33 | 10.20 | 8.46 |
| bias.settle_us | 10.85 | 10.70 | 10.64 | 11.23 | 10.71 | 10.78 |
| bias.error_mv | 0.063 | 0.069 | 0.072 | 0.085 | 0.078 | 0.076 |
| buffer.low_v | 0.432 | 0.526 | 0.526 | 0.514 | 0.444 | 0.444 |
| buffer.high_v | 1.234 | 1.516 | 1.516 | 1.156 | 1.592 | 1.592 |
| buffer.gain | 0.9898 | 0.9906 | 0.9906 | 0.9900 | 0.9903 | 0.9903 |
| buffer.offset_mv | -0.283 | -0.232 | -0.232 | -1.944 | 1.474 | 1.474 |

Both margins hold 55 degrees at every crossing. The lowest is the reset loop at C1 (60.8 degrees), which is also where the steps bench counts the most swings (9 in the servo, 11 in the reset step, against 5 and 7 at ff_70C). Both steps still settle within 1.1 us, inside the 2 us that cycles 5 and 6 give before the first sample.

The series TG stays under its 200 kOhm limit at its peak everywhere, 99 kOhm at 0.89 V being the highest (P1, the transistors of ss_0C). Its pole lies 21 times above the integration loop's crossing there and further above it elsewhere. The rst TG's pole is at least 5.1 times above the reset loop's crossing (P1), against the three times that the design asks. The bias filter stays within 3.3 to 10.2 kHz and settles within 0.09 mV of vbn at 35 us.

## 3. OTA

The ota bench was run without mismatch at C1 and P1. The bench reports the smallest of the gains at three output levels (vpre − 0.43, vpre and vpre + 0.43 V), which the table below also gives one by one.

| Figure | C1 | P1 |
|---|---|---|
| gain at 0.42 V | 359.8 (51.1 dB) | 375.6 (51.5 dB) |
| gain at 0.85 V | 467.8 (53.4 dB) | 449.9 (53.1 dB) |
| gain at 1.28 V | 107.1 (40.6 dB) | 420.2 (52.5 dB) |
| ota.dc_gain_db | 40.59 | 51.49 |
| ota.window_low_v | 0.380 | 0.306 |
| ota.window_high_v | 1.214 | 1.373 |
| ota.c_in_ff | 287.6 | 314.7 |
| tail_n_vds (V) | 0.201 to 0.202 | 0.103 to 0.104 |
| tail_p_vds (V) | 0.259 to 0.260 | 0.110 to 0.111 |
| servo gate above nbot, below ptop (V) | 0.542, 0.616 | 0.481, 0.924 |
| oa − ob (mV) | -2.07 to 21.28 | -4.08 to 15.75 |
| ota.parting_mv | 0.0002 | 0.0004 |

At C1 the OTA meets ota_gain by 0.6 dB without mismatch. The top of its 50 dB window is 1.214 V, below the 1.28 V that the bench's high point and the ramp budget of vpre ± 0.43 V expect, so the high point reads 40.6 dB. The channel itself takes v1 to about 1.18 V in its -6 nA frame at C1 (0.313 V at out divided by a_s a_b of about 0.94), just inside that window (Section 4). Any draw of mismatch that lowers the gain there misses the row, as the draws in Section 3.1 show. At both crossings the gain at vpre (53.1 and 53.4 dB) is below the 56 dB of the gain budget, although the row asks for 40 dB only. The servo keeps its room at both: every tail has more than 60 mV and the servo gate stays more than 0.2 V from either rail.

### 3.1 Draws at C1

The ota bench with its 20 draws (`signoff sim signoff/raktia.toml ota --corner ff_70C --at vdd=1.62`, extracted core) was stopped after its first 8 draws had finished, because a draw takes 11 to 12 minutes of CPU at this crossing, most of it in gmin stepping during the slow output sweeps. The figures below are the post script's own for each finished draw.

| Draw | ota.dc_gain_db | window_low_v | window_high_v | parting_mv |
|---|---|---|---|---|
| 1 | 40.11 | 0.398 | 1.201 | 0.0001 |
| 2 | 40.48 | 0.369 | 1.217 | 0.0004 |
| 3 | 38.50 | 0.394 | 1.207 | 0.0000 |
| 4 | 38.46 | 0.410 | 1.178 | 0.0001 |
| 5 | 38.08 | 0.468 | 1.166 | 0.0005 |
| 6 | 38.91 | 0.389 | 1.207 | 0.0001 |
| 7 | 42.19 | 0.372 | 1.220 | 0.0001 |
| 8 | 42.58 | 0.342 | 1.240 | 0.0000 |

Four of the eight draws miss ota_gain (40 dB), the worst by 1.9 dB (draw 5). The high point gives the lowest gain in every draw, and no draw latches or parts. The 50 dB window of draw 5 (0.468 to 1.166 V) ends below the channel's own v1 at -6 nA (about 1.18 V), so the INL at C1 under mismatch is likely to be worse than the 0.305% of Section 4. The channel was not run with mismatch.

## 4. Channel at C1

The channel bench was run without mismatch at C1, the crossing where the OTA's window is narrowest. Its frames are listed in the table below.

| Frame | Input | out |
|---|---|---|
| 1 | -6 nA | 1.12677 V |
| 2 | -4 nA | 1.02434 V |
| 3 | -2 nA | 0.91774 V |
| 4 | 0 nA | 0.81119 V |
| 5 | +2 nA | 0.70458 V |
| 6 | +4 nA | 0.59797 V |
| 7 | +6 nA | 0.49304 V |

The channel converts at C1, and its figures are given in the next table.

| Figure | Value | Row |
|---|---|---|
| channel.gain_mohm | 52.98 MOhm | gain, 40 to 60, met |
| channel.inl_pct | 0.305 % | inl, at most 1, met |
| channel.read_error_pct | 6.58 % | function, at most 23, met |
| channel.power_uw | 22.53 uW | power is judged at tt only |
| channel.offset_pa | 36.3 pA | offset is judged at tt with 30 draws only |
| channel.v1_settle_mv | -2.86 mV | no row |

The output stays 61 mV above the buffer's low edge and 107 mV below its high edge at C1. At C2 and C3 the output is centred on 0.99 V and the buffer's window (0.526 to 1.516 V) is wider than at ss_0C, so the swing of the low MIM fits with more room than at 1.62 V. v1's distance from its settled ramp at the first sample (-2.86 mV) is larger than at the locked corners in doc/notes/integrator-step-settling.md (1.65 to 2.0 mV), against the 0.8 mV of the offset budget.

## 5. Findings and open runs

The following figures miss a row or leave the range that the design expects.

| Figure | Where | Value | Against |
|---|---|---|---|
| ota.dc_gain_db | C1, 8 of 20 draws | 38.08 dB, 4 draws under 40 dB | ota_gain, at least 40 dB in every draw |
| ota.dc_gain_db | C1, no mismatch | 40.59 dB | ota_gain, 0.6 dB to spare |
| ota.window_high_v | C1 | 1.214 V | vpre + 0.43 V = 1.28 V |
| gain at vpre | C1 and P1 | 53.4 and 53.1 dB | 56 dB of the gain budget |
| buffer.low_v | C1, C2, C3 | 0.432 and 0.526 V | buffer_low, at most 0.40 V, printed at every crossing but judged at ss_0C only; the swing at each crossing fits the window |
| buffer.low_v | P1 | 0.514 V | buffer_low, as at ss_0C, already on the pending list |
| channel.v1_settle_mv | C1 | -2.86 mV | 0.8 mV of the offset budget |
| steps swings | C1 | 9 and 11 | 5 and 7 at ff_70C, still settled within 1.1 us |

The OTA therefore stops meeting ota_gain at C1, the fast transistors at 70 C with the lowest supply. Its output window with gain closes from the top at low supply, so the bench's high point at vpre + 0.43 V loses about 12 dB against the middle point. Before the corners count as closed, the OTA must be mended and this case kept as a row, or the case listed.

Draws 9 to 20 at C1 were stopped before they finished. The ota bench was not run at C2, C3, P2 and P3, and the channel bench only at C1. A run at C2 (`--corner ss_0C --at vdd=1.98 --samples 0`) ended after 472 s in its down sweep with "ngspice: exit code -15" (SIGTERM) and was not repeated. P2 and P3 share the ff_70C transistors at 1.98 V, and the OTA's DC gain does not depend on the MIM, so the ff_70C corner's own ota run stands for both.

## 6. After the extraction and bench changes

The sign-off run of commit 25861e5 holds the fast, hot, low-supply crossing as the project's row ota_gain_ff_lowvdd (20 draws at ff, 1.62 V, 70 C, drawn core extracted with each source on its rail). It gave 37.78 to 44.32 dB, with 9 of the 20 draws under 40 dB, so the row stands in signoff/pending. The lowest gain is at the high test point (vpre + 0.43 V) in every draw, where the OTA's window ends at 1.62 V.

## 7. vref at 0.64 V: three attempts at ota_gain_ff_lowvdd

The row ota_gain_ff_lowvdd (20 draws at C1) stayed under 40 dB while vref was 0.60 V. Three attempts are recorded here, each with the ota bench at C1 and its 20 draws on the extracted core (`signoff sim signoff/raktia.toml ota --corner ff_70C`, which runs ota_gain at ff_70C and the row at 1.62 V).

| Attempt | Change | Worst of 20 draws at C1 | ss_0C, worst draw and least PMOS tail V_DS |
|---|---|---|---|
| 1 | none, vref 0.60 V (sign-off runs of 25861e5 and 43a23da; the transient sweep of note "OTA bench: the slow sweep as a transient" gave 37.75 dB on the same draws) | 37.78 dB, 9 draws under 40 | 48.61 dB, 0.107 V |
| 2 | vref 0.64 V in the ota bench, test levels left at vref + shift, so they rose by 40 mV as well | 35.19 dB, 18 under 40 | not judged |
| 3 | vref 0.64 V, test levels back at 0.42, 0.85 and 1.28 V (shifts -0.22, 0.21 and 0.64 V) | 44.59 dB, none under 40 | 48.43 dB, 0.075 V |

The rails sit at vref - V_GS,n and vref + V_SG,p, so vref shares the headroom between the two tails. At 0.64 V ptop stands 40 mV higher at C1, where the window closes from the top, and the PMOS tail at ss_0C keeps 75 mV in every draw, above the 60 mV that the design asks. Attempt 2 only showed that the bench's test levels must stay where v1 runs. vref is now 0.64 V in every bench, and vsol follows it; the reason stands beside the tails in cells/ota.spice. The step from vref to vpre is 0.21 V instead of 0.25 V.

## 8. Crossings after vref 0.64 V and the servo's Miller capacitor

With vref at 0.64 V and xcsg from sg to nbot (note "OTA: the common-mode servo's own loop"), the block benches were run again without mismatch at all six crossings, on the extracted core, with the commands of Section 1 (scripts/crossings/crossings.toml now names the oriented netlists as signoff/raktia.toml does). The channel, bias and buffer benches were not run again: the bias tree and buffer did not change, and the channel's rows at the locked corners come from the sign-off run.

| Figure | C1 | C2 | C3 | P1 | P2 | P3 |
|---|---|---|---|---|---|---|
| stability.pm_reset_deg | 65.20 | 69.47 | 62.33 | 76.12 | 59.18 | 66.08 |
| stability.pm_integrate_deg | 102.14 | 97.59 | 96.37 | 105.42 | 96.06 | 97.35 |
| stability.pm_servo_deg | 57.26 | 65.42 | 58.84 | 71.40 | 60.66 | 67.72 |
| stability.fc_servo_mhz | 5.09 | 5.35 | 5.25 | 4.95 | 4.84 | 4.95 |
| steps.servo_settle_us | 0.221 | 0.226 | 0.216 | 0.186 | 0.241 | 0.251 |
| steps.servo_swings | 1 | 1 | 1 | 0 | 1 | 1 |
| steps.reset_settle_us | 1.015 | 1.037 | 0.904 | 0.978 | 0.920 | 1.067 |
| steps.reset_swings | 4 | 4 | 2 | 3 | 4 | 4 |
| steps.ramp_left_mv | -3.05 | -1.87 | -1.87 | -2.23 | -2.43 | -2.48 |
| steps.reset_level_mv | 0.126 | 0.580 | 0.580 | 0.114 | 0.703 | 0.702 |
| ota.dc_gain_db | 47.23 | 50.79 | 50.79 | 51.27 | 50.36 | 50.36 |
| ota.window_low_v | 0.430 | 0.370 | 0.370 | 0.351 | 0.430 | 0.430 |
| ota.window_high_v | 1.229 | 1.348 | 1.348 | 1.349 | 1.328 | 1.328 |
| ota.c_in_ff | 219.1 | 227.3 | 224.4 | 238.4 | 200.6 | 212.5 |
| integrator.rst_ron_kohm | 6.17 | 2.47 | 2.47 | 7.35 | 2.71 | 2.71 |
| integrator.rst_pole_mhz | 27.3 | 65.4 | 68.2 | 22.0 | 62.2 | 59.6 |
| integrator.series_ron_peak_kohm | 5.31 | 1.36 | 1.39 | 99.35 | 0.76 | 0.75 |

Every loop keeps 55 degrees at every crossing; the lowest are the servo at C1 (57.3 degrees) and the reset loop at P2, the transistors of ff_70C (59.2). The servo now settles with one swing or none, against 5 to 9 before. The rst TG's pole stays 4.0 times above the reset loop's crossing at P1, the transistors of ss_0C, and further above it elsewhere. The 50 dB window's low edge rose to 0.43 V with fast transistors, against v1's lowest level of 0.42 V at the end of a -6 nA ramp; the bench's low test point still reads 47 dB or more there.
