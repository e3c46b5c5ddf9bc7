* Start near the settled state: the ramp and its servo as in settle.inc, for decks that place the
* ramp at the top level (instance xramp), at the corner's own temperature.
.param ic_vh = {(vdd < 1.7 ? 0.779 : (vdd > 1.9 ? 0.670 : 0.724)) - 1.94m * ((vdd < 1.7 ? -40 : (vdd > 1.9 ? 85 : 27)) - 27)}
.param ic_vr = {(vdd < 1.7 ? 0.652 : (vdd > 1.9 ? 0.587 : 0.613)) - 1.18m * ((vdd < 1.7 ? -40 : (vdd > 1.9 ? 85 : 27)) - 27)}
.ic v(xramp.vh)={ic_vh} v(xramp.vh1)={ic_vh} v(xramp.vr)={ic_vr}
