* ------------------------------------------------------------------------------------------------
* ramp_ic.inc  start state of the ramp and its servo
* ------------------------------------------------------------------------------------------------

* ---- corner ----
* for decks with the ramp at the top level (xramp); values as in start.inc
* The process is read from the kit's corner shift of the lvt NMOS threshold (+19 mV at ss, -19 mV
* at ff), the device whose threshold VH sits on. The supply cannot name the corner, because the
* crossings and the supply benches move it away from the corner's own. ngspice gives .param no
* access to the temperature, so it follows the process, as in every corner of this IP.
.param ic_dvt  = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt}
.param ic_temp = {ic_dvt > 0.01 ? -40 : (ic_dvt < -0.01 ? 85 : 27)}

* ---- servo hold nodes and the ramp's foot at a CK rise ----
.param ic_vh = {(ic_dvt > 0.01 ? 0.779 : (ic_dvt < -0.01 ? 0.670 : 0.724)) - 1.94m * (ic_temp - 27)}
.param ic_vr = {(ic_dvt > 0.01 ? 0.652 : (ic_dvt < -0.01 ? 0.587 : 0.613)) - 1.18m * (ic_temp - 27)}
.ic v(xramp.vh)={ic_vh} v(xramp.vh1)={ic_vh} v(xramp.vr)={ic_vr}
