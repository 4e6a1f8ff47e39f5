# Layout: buffer fingers and offset

**Seen.** The drawn buffer (layout/buffer.tcl) puts the mirror in one row of 10 µm PMOS fingers and the pair in 5.5 µm NMOS fingers. The output device of 937 µm is no whole number of 10 µm fingers, and the extraction moved the buffer's fixed offset by about +0.36 mV at tt.

**Cause.** Equal fingers make the mirror ratio a count of fingers, so xload_out became 94 fingers (940 µm) against the diode's 100. The offset moves further because the kit's models are binned by finger width. Block runs of the schematic at tt with one device split into its drawn fingers gave -0.70 mV for the pair alone and -0.85 mV for the mirror alone, against -0.90 mV unsplit. The split pair also lowers the slope by about 0.0012.

**Fix.** The schematic now gives xload_out as 940 µm. No size was retuned for the extraction. The table gives the buffer bench (`signoff sim signoff/raktia.toml buffer`, no mismatch, commit 650c477) on the schematic and on the extraction.

| Corner | View | low_v (V) | high_v (V) | gain | offset_mv |
|---|---|---|---|---|---|
| tt | schematic, xload_out 937 µm | 0.510 | 1.386 | 0.99034 | -1.036 |
| tt | schematic, xload_out 940 µm | 0.510 | 1.386 | 0.99034 | -0.898 |
| tt | extracted | 0.506 | 1.396 | 0.98915 | -0.540 |
| tt, 70 C | schematic, xload_out 940 µm | 0.486 | 1.440 | 0.99037 | -0.155 |
| tt, 70 C | extracted | 0.482 | 1.450 | 0.98924 | +0.288 |
| ss_0C | schematic, xload_out 940 µm | 0.540 | 1.174 | 0.99017 | -2.401 |
| ss_0C | extracted | 0.534 | 1.188 | 0.98885 | -2.230 |
| ff_70C | schematic, xload_out 940 µm | 0.472 | 1.614 | 0.99040 | +0.930 |
| ff_70C | extracted | 0.468 | 1.626 | 0.98933 | +1.467 |

Note that the ratio was set for the channel's offset at tt (note "Offset: the buffer's fixed part"), so the channel's offset at tt will move by about 8 pA (0.36 mV at 47 MOhm) once the drawn buffer is simulated.

**Since then.** The output device went to 92 fingers (920 um), which recentres the channel's offset between 27 and 70 C with every block extracted (note "Offset: the drawn back end"). The buffer bench then reads an offset of -1.46 mV at tt on the extraction of commit d69366b.
