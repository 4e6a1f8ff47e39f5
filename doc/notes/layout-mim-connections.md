# Layout: wiring to the MIM capacitors

**Seen.** Two faults came from the MIM capacitors while the core was drawn.

1. The first integrator ran its p bus (metal3) and its in strap (metal4) into the middle of C1. LVS then found no cap_mim_m3_1 in the layout, and the in net carried none of its top plate.
2. The first OTA placed the metal3 tab of mz, and the end of the ob bus, 1.2 µm from the Miller capacitor's bottom plate. KLayout reported capm.2b_a and Magic capm.11 (MIM spacing to unrelated metal3 below 1.34 µm).

**Cause.** Paint laid over the capm area replaces the generator's capm and via3 shapes, so the device is no longer recognised. Metal3 that is not the bottom plate must keep 1.34 µm from it.

**Fix.** Plate connections touch only the margins. The bottom plate is reached by running its own metal3 bus 0.5 to 0.9 µm into the plate's margin (out into the Miller capacitor, p into C1). Each top plate is reached from below by a metal4 strap that ends 0.5 µm inside the top metal4 (mz, in and sg). Note that the kit's generator also draws a metal4 strip on the bottom plate along the right side of every MIM, so a top-plate strap must never enter from that side. Metal3 of other nets stays at least 1.5 µm from any plate.
