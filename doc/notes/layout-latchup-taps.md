# Layout: tap distance in the OTA row

**Seen.** The first drawn OTA folded each unit PMOS (48/0.5) into two fingers of 24 µm and had its only n-tap strip above the row and its only p-tap in the guard ring. LVS matched, but Magic's full rules gave 83 errors of LU.3 (P-diff more than 15 µm from an N-tap) and 56 of LU.2 (N-diff more than 15 µm from a P-tap), in the `signoff run signoff/core.toml --only drc,lvs,pex` of that layout.

**Cause.** A 24 µm finger puts the far end of the PMOS about 25 µm from the n-tap strip. The middle of the NMOS row lay about 15 µm from the nearest side of the guard ring.

**Fix.** Every unit is drawn with four fingers (NMOS 4 × 2 µm, PMOS 4 × 12 µm), so no PMOS lies more than about 13.5 µm from the n-tap strip, and the PMOS tail (200/1) is drawn as 20 fingers of 10 µm for the same reason. A p-tap strip on vss runs under the gate buses, below the NMOS row. Four fingers with the same pitch in both devices also let the NMOS and PMOS gates of a unit join straight through in poly.
