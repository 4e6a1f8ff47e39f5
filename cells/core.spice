* ------------------------------------------------------------------------------
* core.spice    OTA and integrator, the drawn core
* ------------------------------------------------------------------------------
.subckt core inn inp out rst vpre vbn vdd vss
xota inn inp out vbn vdd vss ota
xint inn out rst vpre vdd vss integrator
.ends core
