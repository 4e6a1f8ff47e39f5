# Layout: cross-coupled loads wider than a unit

**Seen.** With the cross-coupled stage 1 loads at 1.2 of a unit in cells/ota.spice, layout/core.tcl draws them at that width, but `signoff extract signoff/core.toml ota` fails LVS. Several PMOS gates and drains are merged into vdd, and other gates are left open (24 nets in the layout against 12 in the schematic).

**Cause.** The rails of the OTA row are placed from the unit's widths (hn and hp), so a finger taller than a unit's reaches the p rail and the n-tap. The cross-coupled ratio is 0.9 in the design, so this happens only in trials above 1.

**Fix.** Placing the rails from the wider of the unit and the cross-coupled device (max(1.0, ratio)) gives an LVS match with 2.4 um NMOS and 14.4 um PMOS fingers. That drawing then breaks LU.3, because the bottom of a 14.4 um PMOS finger is more than 15 um from the n-tap. A ratio above 1 is never a design point, so only the planted latch fault uses this.
