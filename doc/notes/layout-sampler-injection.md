# Layout: sample injection from a neighbouring gate lane

**Seen.** The first drawn CDS sampler set its eight switch columns at one pitch of 4.6 µm. Its extraction gave 0.243 fF from sample_b to out against 0.178 fF from sample to out, and the sampler bench read a sample injection of +0.68 mV at tt, +0.54 mV at ss_0C and +0.92 mV at ff_70C. The schematic reads −0.04 mV at tt.

**Cause.** Each column's PMOS gate lane runs down in metal2 past the next column's NMOS, 1.2 µm from its contacts. The out dummies stand right of the sample TG, so the TG's PMOS gate lane (sample_b) passes both of their out contacts, and no lane of sample passes out in return. The dummies balance the charge of the channels, not that of the wiring. The 0.065 fF left over moves out by about 0.6 mV when the phases swing 1.8 V, because out carries only C_H and about 25 fF besides.

**Fix.** The out dummy column stands 1.5 µm further off than the pitch (layout/cds_sampler.tcl). The extraction now gives 0.177 fF from sample to out and 0.180 fF from sample_b to out, and the bench reads +0.12 mV at tt, +0.09 mV at ss_0C and +0.23 mV at ff_70C, with a_s unchanged at 0.960 (`signoff sim signoff/raktia.toml sampler` on the extraction of commit 6cc783b). Any change to the column order should be checked the same way, by the coupling of sample and sample_b to out in the extraction.
