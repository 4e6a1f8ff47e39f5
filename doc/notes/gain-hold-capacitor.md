# Gain: the low end after the larger hold capacitor

**Seen.** With C_H at 205 fF and C2 at 4.39 pF (a_s 0.945 in the model's block runs at tt), the channel bench read 41.71 MOhm at ss_0C, under the 42 MOhm that keeps 5% of margin on the row's 40 MOhm (signoff sim on commit c3f181e, schematic of the sampler, extracted core). The ratio C2 / (C2 + C_H + C_p) alone predicted 42.4 MOhm.

**Cause.** The buffer pair's charge settles onto C_H after the second sample and makes that sample act late (note "Model: the second sample lands late on C_H"). With 60 fF the lag raised the gain by about 5%; against 205 fF it shrinks to about 1.5%, so the larger C_H cost the gain twice.

**Fix.** C2 went to 5.48 pF (52.2 um square) and C_H to 176 fF (9.25 um square), so a_s is near 0.963 at tt. The channel bench reads 42.68 MOhm at ss_0C and 54.41 MOhm at ff_70C (signoff sim of the channel bench on commit 4fe2422, with the seven-unit stage 2 of note "Reset loop: C2 out of the reset state", schematic of the sampler, extracted core). The sign-off run of commit 06e5034, with the half-area buffer pair, reads 42.47 MOhm at ss_0C. The clamp switch was doubled to 4/0.15 um with its dummies, so that its settling against twice the C2 stays as it was.
