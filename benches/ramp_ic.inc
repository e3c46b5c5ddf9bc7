* Start near the settled state: the ramp and its servo as in settle.inc, for decks that place the
* ramp at the top level (instance xramp).
.param ic_vh = {vdd < 1.7 ? 0.912 : (vdd > 1.9 ? 0.560 : 0.728)}
.param ic_vr = {vdd < 1.7 ? 0.73 : (vdd > 1.9 ? 0.52 : 0.62)}
.ic v(xramp.vh)={ic_vh} v(xramp.vh1)={ic_vh} v(xramp.vr)={ic_vr}
