# OTA bench: gmin stepping at every point on the extracted core

**Seen.** On the extracted core the ota bench took 10 to 17 CPU minutes a run at tt (signoff sim, commit adda21f), against a few seconds on the schematic, and ngspice logged dynamic and true gmin stepping at nearly every point of its DC sweeps. A 20-draw run at four corners would have taken hours.

**Cause.** Three things each made the DC loop's Newton iteration fail from the previous point. Magic names the two diffusions of every finger in the order it meets them, so the fingers of one device alternate between source-first and drain-first, and ngspice limits its Newton steps from the terminal it takes as the source. A copy of the extraction with every source on its rail converged directly (0.8 s for 25 points against 23 s), while the same devices in the schematic's order but mixed in direction did not. The bias tree's filter devices carry no DC current, and a single triode MOS at zero V_DS in the bias path was enough to bring the stepping back (33 s against 2.8 s with a resistor in its place). At ss, 0 C the integrator's series TG, near threshold at vpre and also at zero V_DS, did the same.

**Fix.** make extract writes Magic's extraction again with each MOS's terminal nearest its supply named the source (scripts/layout/orient.py), and signoff/raktia.toml and signoff/core.toml simulate that netlist (key extracted). The ota bench biases vbn from a diode like the tree's own and leaves the integrator off its output, since neither carries DC current into the OTA, and sweeps v1's range in 20 mV steps. A 20-draw run at four corners then took 20 CPU minutes, of which ff_70C took 17: there the schematic too needs gmin stepping at each point.
