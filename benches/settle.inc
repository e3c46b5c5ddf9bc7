* ------------------------------------------------------------------------------------------------
* settle.inc  start state of the whole circuit at typical codes
* ------------------------------------------------------------------------------------------------

* The temperature is the corner's own unless a deck that sweeps it sets tic too.
.param tic    = {vdd < 1.7 ? -40 : (vdd > 1.9 ? 85 : 27)}
.param ic_tau = {5u + 17.5u * dcx / 0.29p}
.include start.inc
