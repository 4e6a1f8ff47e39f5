# Layout: v2 to out coupling in the sampler

**Seen.** The first drawn CDS sampler (commit 6b8b1eb) put 2.24 fF between v2 and out in its extraction, where the schematic has none. In hold, v2 follows v1 through C2, from the second sample through the ramp of cycle 15 and the reset to the read, so out picked up about 1.1% of that move. Its signal part lowers the gain by the same fraction, a fifth of the 5% margin that the gain keeps at ss_0C.

**Cause.** Both terminals of the sample TG climbed in metal1 from the row's contacts to the top of the NMOS row and then in metal2 lanes to the buses above the PMOS row. The out and v2 lanes of the NMOS and the PMOS alternated, 0.9 to 1.2 um apart, over about 9 um. With the out lanes of the sample TG removed, the coupling fell to 0.29 fF.

**Fix.** The out side of the sample NMOS and PMOS runs right in metal1 at the middle of its own diffusion into the left contact of the out dummy beside it, and the dummy's lane carries out to the bus. The NMOS's wire then crosses the PMOS's gate lane (sample_b), which added 0.04 fF from sample_b to out and raised the sample injection from +0.12 to +0.48 mV at tt. The NMOS's own gate lane (sample) is carried 0.1 um past the wire, so that it crosses a lane of each phase. The extraction now gives 0.57 fF from v2 to out, 0.264 fF from sample and 0.262 fF from sample_b, and the sampler bench on the extraction of commit 831ca4a reads a_s = 0.960 with a sample injection of +0.115 mV at tt and +0.237 mV at ff_70C.
