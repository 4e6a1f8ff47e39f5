# Layout: switching nets on x in the overrange detector

**Seen.** The first extraction of the drawn detector (layout/overrange.tcl) tripped at 453.2 mV and 496.1 mV at tt, against 462.2 mV and 460.5 mV for the schematic. The lower level was outside the 440 to 476 mV window.

**Cause.** Deleting one extracted coupling at a time from the netlist split the move into three parts.

1. mid to x (280 aF) gave -19 mV on the upper level and +19 mV on the lower. mid rises by about 0.8 V to vdd just after rst opens the auto-zero switch, and pushes x up in both comparators, which lowers the upper level and raises the lower one. Magic gives 141 aF between the two metal1 contact columns of a bare W = 0.84 um kit device. The via strips above the contacts added the rest.
2. rst_b to x (100 aF) outweighs rst to x (43 aF), which gave -7 and +7 mV in the same way. The dummy's gate strap runs under an x contact, and the switch's gate strap runs under its mid contact.
3. Plate to x beyond the MIMs raised both levels by about 5 mV. Magic adds 0.63 fF across C_a and 0.40 fF across C_b even for a MIM drawn alone, which raises C_b/C_a by about 0.8%. In the first draw plate_hi also took the bus track under x_hi, which added 85 aF to the upper side alone.

**Fix.** The switch's mid contact is drawn without its metal1 column (the generator's viasrc 0) and is reached through one mcon under its via. Every terminal beside a rising x terminal takes its via on its own contact. Together these bring mid to x down to 188 aF. The track next to the row carries only v1, and vss and vdd take the next two, so only static buses pass under the x devices and both halves carry the same coupling. The extraction then trips at 454.8 mV and 490.4 mV at tt.

The rest is set by the kit device and the auto-zero scheme, not by the wiring: mid's swing onto the switch's own x contact, and the dummy's balance against rst. The lower level stays above the window at every corner until the circuit accounts for these couplings.

## Second cut

**Cause.** A coupled charge Q on x moves a trip level by about Q / C_a referred to v1, so the remaining couplings are fixed by the circuit and not by the wiring.

**Fix.** C_a is doubled to 26.6 fF (7.89 um by 1.49 um) on both sides, which halves every coupling error. An untrimmed C_b of 2.51 um square keeps C_b/C_a at 0.535 in area and in perimeter. With C_b at 2.51 um the extraction at tt tripped at a median of 463.4 mV and 482.9 mV over 20 draws. Each C_b is then trimmed on the extraction at tt, to 2.50 um on the upper side (-5 mV) and 2.44 um on the lower side (-23 mV). Note that the MIM generator draws the sides on a 10 nm grid. The trimmed medians at tt are 458.7 mV and 460.1 mV.

The results over 20 draws of the extraction are given in the following table.

| Run | trip_high_mv | trip_low_mv | supply_ua | v1_kick_mv | in_range_trip | cleared | late_trip |
|---|---|---|---|---|---|---|---|
| tt | 455.5 to 465.4 | 451.9 to 463.0 | 0.36 to 0.47 | 1.32 to 3.42 | 0 | 1 | 0 to 1 |
| ss_0C | 459.1 to 469.4 | 450.6 to 461.7 | 0.29 to 0.39 | 0.86 to 1.00 | 0 | 1 | 0 |
| ss_0C_lowcap | 454.8 to 467.5 | 448.4 to 462.5 | 0.29 to 0.39 | 0.88 to 1.01 | 0 | 1 | 0 |
| ff_70C | 451.4 to 460.5 | 456.8 to 465.6 | 0.53 to 0.65 | 2.31 to 3.51 | 0 | 1 | 0 |
| ff_70C, vdd = 1.62 V | 452.8 to 463.3 | 451.9 to 462.4 | 0.44 to 0.55 | 2.09 to 3.37 | 0 | 1 | 0 |
| tt, schematic | 454.2 to 462.2 | 433.0 to 441.0 | 0.33 to 0.42 | 0.82 to 1.51 | 0 to 1 | 1 | 0 |

Every extracted trip level lies in the 440 to 476 mV window. The schematic does not hold the drawn coupling, so its lower level sits about 23 mV below the extraction's and leaves the window. The kickback on v1 still exceeds 2 mV at tt and at ff_70C. One draw at tt (seed 4) sets the latch 0.7 us after sample falls, while set stays low. The nets that move then (z_lo, low_trip and calm) have no extracted coupling to trip or trip_b, so this is not yet explained.

While rst is low, v1 carries about 47 fF (a 10 mV step on the extraction at tt), against 2.7 fF in reset. This includes the first stages' Miller capacitance seen through C_a.

## Loop reset gate

The NAND of rst_b and trip_b that drives rst_loop is placed right of the latch, at the end of the row and about 110 um from x_hi. Its lanes are packed after the rest of the channel, so every earlier bus keeps its track. rst_b and vss reach the gate on buses of their own, joined in metal2 below their last earlier lanes, and rst_loop runs on metal3 to a port label at the right edge of the cell. The extracted couplings onto x_hi and x_lo are the same as in the second cut. The wiring on rst_b grows from 33 fF to 44 fF, and rst_loop carries 4.9 fF. With the 15 fF of the core's reset switches, rst_loop falls in 0.29 ns and rises in 0.37 ns (10 to 90%), and falls 0.8 ns after rst at tt. The cell grows from 3898 um2 to 4098 um2.

Note that the gate adds four devices to the extraction, so every draw takes its mismatch on other devices than in the second cut. The change is therefore read from the nominal runs, which are given in the following table for the second cut and for this one.

| Corner | trip_high_mv | trip_low_mv | v1_kick_mv | supply_ua |
|---|---|---|---|---|
| tt | 459.08, 459.36 | 458.96, 458.21 | 2.53, 2.53 | 0.397, 0.401 |
| ss_0C | 462.78, 462.99 | 456.70, 456.78 | 0.93, 0.93 | 0.326, 0.330 |
| ss_0C_lowcap | 459.24, 459.43 | 456.34, 456.70 | 0.94, 0.94 | 0.326, 0.329 |
| ff_70C | 455.24, 455.44 | 461.89, 461.91 | 2.64, 2.64 | 0.577, 0.621 |

The supply current at ff_70C rises by 44 nA, which is the leakage of the gate's W = 1 um devices. The results over 20 draws of the extraction are given in the following table.

| Run | trip_high_mv | trip_low_mv | supply_ua | v1_kick_mv | in_range_trip | cleared | late_trip |
|---|---|---|---|---|---|---|---|
| tt | 453.9 to 464.0 | 451.0 to 462.8 | 0.35 to 0.44 | 1.53 to 3.36 | 0 | 1 | 0 |
| ss_0C | 457.2 to 467.9 | 449.9 to 462.1 | 0.28 to 0.37 | 0.85 to 1.00 | 0 | 1 | 0 |
| ss_0C_lowcap | 452.3 to 465.0 | 447.8 to 462.8 | 0.28 to 0.37 | 0.87 to 1.00 | 0 | 1 | 0 |
| ff_70C | 450.9 to 459.0 | 455.4 to 465.0 | 0.55 to 0.67 | 2.14 to 3.20 | 0 | 1 | 0 |

The late trip of seed 4 at tt in the second cut is a solver event. The latch flips within one 0.9 ns time step while set and clear stay low, as z_lo falls through the inverter's threshold. The same draw on the second cut's extraction does not trip late with reltol = 1e-5 or with a maximum step of 1 ns, and its trip levels then move by less than 1 mV.

The channel's buses were later arranged again, with vbn and vpre between static tracks (note "Offset: switching buses beside vbn in the drawn detector"). That note gives the levels of the layout that followed.
