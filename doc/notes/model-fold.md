# Model: the fold beyond full scale

**Seen.** The model refused any input beyond the current at which v1 left the OTA's 20 dB range, so it could not show what an overloaded frame reads or which frames the overrange detector marks.

**Cause.** The ramp was clipped at the OTA's range, and a clipped frame was treated as an error of the request.

**Fix.** The charge on inn now moves v1 along the OTA's DC transfer from the model bench's OTA run, q(v1) = (C1 + C_in) e(v1) − C1 v1, from the fall of rst to the second sample, and v1 stops where that run ends. A frame beyond full scale runs, its reading folds as on the transistors, and over is set where v1 passes vpre − 0.46 V or vpre + 0.46 V between the fall of rst and the second sample. The clamp and hold lags are taken from v1's own path, so a railed ramp adds none.

The OTA run spans 0.35 to 1.35 V of v1 (benches/model/ota.sp), where the OTA still has about 50 dB at tt, so the model's rails lie inside the channel's and the model folds sooner. The table compares the model bench at tt (commit 0679e5f) with the channel deck at tt of Section 9.6 of the architecture (commit 3a5c78c). Both columns are raw readings at each one's own gain.

| Input | 9 nA | 12 nA | 16 nA | 20 nA | 30 nA | 60 nA | −60 nA |
|---|---|---|---|---|---|---|---|
| Transistors | 8.85 | 10.17 | 8.83 | 7.36 | 4.69 | −1.02 | +5.26 |
| Model | 8.06 | 7.49 | 6.75 | 6.00 | 4.12 | 0.03 | 0.03 |

The thresholds (0.39 and 1.31 V) lie inside the OTA run at every corner, so the frames that the model marks, its over counts and its unmarked edges do not depend on where the rails are. The folded readings of marked frames do, and they are not to be read as the channel's. An OTA run that reaches further toward the rails would carry them as well.
