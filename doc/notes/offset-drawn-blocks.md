# Offset: the drawn back end

**Seen.** The clean-clone sign-off run of commit d6ec72a, the first with all five analog blocks extracted, failed the offset row at 70 C: -110.9 to 48.5 pA (mean - 3 sigma and mean + 3 sigma of 30 draws), and -86.7 to 71.4 pA at 27 C. The run of commit 06e5034 (sampler, buffer and bias tree from schematics) had given -77.9 to 34.4 pA and -54.3 to 55.2 pA.

**Cause.** Two things moved. The drawn buffer has its pair in 5.5 um fingers and its mirror in 10 um fingers, whose width bins move the fixed offset by +0.36 mV at tt (note "Layout: buffer fingers and offset"), and the ratio had to become a finger count (940 um against 937). That shifts the channel's mean by about -8 pA at both temperatures. The sigma of 30 draws rose from 18.3 to 26.4 pA, but that is mostly the scatter of a 30-draw estimate: once devices are renumbered, the fixed seeds fall on other draws. With 100 draws at 27 C (`signoff sim signoff/raktia.toml offset --corner tt --at temp=27 --samples 100` on commit d6ec72a, extracted), the sigma was 20.8 pA with only the OTA and the integrator extracted and 21.7 pA with every block extracted. The buffer's own mismatch, 24 draws of its bench at tt on commit d6ec72a, is 0.88 mV from the schematic and 0.95 mV from the extraction.

**Fix.** The output device of the mirror is 92 fingers (920 um) against the diode's 100. The layout script now takes an even count of mirror drains with no drain in the middle, so that the row stays symmetric at this count. The buffer's fixed offset at tt is -1.46 mV (it was -0.54 mV at 940 um), which moves the channel's mean by about +20 pA. With every block extracted, 100 draws at tt on commit d69366b give a mean of +11.4 pA and a sigma of 20.8 pA at 27 C (-50.9 to 73.8 pA), and -10.6 and 21.2 pA at 70 C (-74.1 to 52.9 pA). Both temperatures then keep about 26 pA to the limit at 3 sigma, which covers the scatter of the 30-draw row.
