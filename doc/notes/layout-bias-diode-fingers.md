# Layout: finger width of the bias diode

**Seen.** The first drawn bias tree split the reference diode (4/2 um) into four fingers of 1 um between two dummies. DRC and LVS were clean, but the bias bench on the extraction gave vbn_v = 0.6045 V at tt against 0.5988 V from the schematic, 5.7 mV higher. The same layout also gave six LU.2 errors in Magic's full rules (N-diff more than 15 um from a P-tap) in the middle of the filter's upper rows. The runs used commit 743cc17 with layout/bias_tree.tcl added, and build/layout/bias_tree.oriented.spice from `signoff extract`.

**Cause.** The kit's nfet_01v8 models are binned by width, and a 1 um finger has a higher threshold than a 4 um device at the same L. In a plain operating point at tt (1 uA into the diode, a 10/2 um tail finger at 0.6 V), a tail drawn as four fingers of 10 um carries 11.40 uA from the single 4 um diode, 12.17 uA from two fingers of 2 um and 12.75 uA from four fingers of 1 um. The filter's two columns are 38 um wide and sit 19 um or more from the ring's sides.

**Fix.** The diode is drawn as one finger of 4 um, the schematic's device, with a dummy of the same size a diffusion gap away at each end and every dummy terminal on vss. Two fingers of 2 um were tried first and still gave vbn 3.3 mV high (0.6021 V at tt), which raises the OTA's tail current by about 7% and the channel's power by about 1.4 uW against the 27 uW limit. With the single finger the bias bench on the extraction of commit 4ec9917 gives vbn_v = 0.59876 V at tt, equal to the schematic. The wider diode first raised the vss rail above it onto the ibias strap, which LVS reported as ibias shorted to vss, so the diode's bottom edge now moves down with its width. Note that the OTA's tail is drawn in 10 um fingers, so no split of a 4 um diode matches its width. A p-tap strip on vss crosses the cell between the filter and the MIM, which brings every filter device within 15 um of a tap.
