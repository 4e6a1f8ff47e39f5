# Leakage into inn: the false current of gmin

**Seen.** The first run of the integrator bench read 2.3 pA of off leakage into in at ff_70C (schematic, benches/integrator.sp with the default gmin). The same deck with gmin at 1e-15 S reads 0.064 pA, and every other figure of the bench stays the same to four digits.

**Cause.** ngspice adds gmin (1 pS by default) across every junction of a BSIM4 device, so each drain or source on in carries gmin times its reverse voltage. The three NMOS junctions on in (switch and dummy) take 0.6 pA each to vss and the three PMOS junctions give about 1.2 to 1.4 pA each from vdd, which leaves a net false current of about 2 pA into in that follows vdd. It is as large as the real leakage budget and has nothing to do with the devices.

**Fix.** The integrator bench sets `.options gmin=1e-15`, which leaves a false current of a few fA. Any bench that reads current at inn (channel and offset) reads the same 2 pA of gmin current as input and needs the same option or has to say that its figure contains it.
