* ------------------------------------------------------------------------------
* core.spice    OTA and integrator, the drawn core
* ------------------------------------------------------------------------------
.subckt core inn inp out rst vpre vbn vdd vss
* sg joins the servo's output to the PMOS tail's gate, which the OTA keeps
* apart for the stability bench's probe
xota inn inp out vbn vdd vss sg sg ota
xint inn out rst vpre vdd vss integrator
.ends core
