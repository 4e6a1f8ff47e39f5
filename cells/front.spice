* ------------------------------------------------------------------------------
* front.spice    the channel's analog blocks and the wire loads between them
* ------------------------------------------------------------------------------
* The channel is this front end and the phase sequencer (channel.spice). The
* offset bench drives the front end from the sequencer's RTL, so the two are
* kept apart here.
.include cells/core.spice

.subckt front iin vref vpre vclamp ibias rst_n rst clamp sample trip out vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias ibias rst_n vbn vdd vss bias_tree
xcore iin vref v1 rst_loop vpre vbn vdd vss core
xcds  v1 v3 vclamp clamp sample vdd vss cds_sampler
xbuf  v3 out vbn vdd vss buffer
xover v1 vpre rst clamp sample vbn trip rst_loop vdd vss overrange

* ------------------------------------------------------------------------------
* Wire load estimates between blocks
* ------------------------------------------------------------------------------
* iin and v3 are kept short, because C_p on v3 costs gain and C on iin costs
* loop gain in the integration phase.
cwire_iin    iin    vss 5f
cwire_vref   vref   vss 5f
cwire_v1     v1     vss 10f
cwire_v3     v3     vss 3f
cwire_vclamp vclamp vss 5f
cwire_vbn    vbn    vss 20f
cwire_vpre   vpre   vss 5f
cwire_rst    rst    vss 5f
cwire_clamp  clamp  vss 5f
cwire_sample sample vss 5f
cwire_out    out    vss 10f
.ends front
