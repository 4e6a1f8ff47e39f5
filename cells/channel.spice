* ------------------------------------------------------------------------------
* channel.spice    one raktia channel: analog front end and phase sequencer
* ------------------------------------------------------------------------------
.include cells/front.spice
.include build/logic/phase_sequencer.spice

.subckt channel iin vref vpre vclamp ibias clk rst_n range0 range1 out valid over vdd vss
xfront iin vref vpre vclamp ibias rst_n rst clamp sample trip out vdd vss front
xseq   clk rst_n range0 range1 trip rst clamp sample valid over vdd vss phase_sequencer
.ends channel
