* ---------------------------------------------------------------------------------------------
* normal.inc  whole IP in normal operation, TEST low
* ---------------------------------------------------------------------------------------------

.include chip.inc
vtst testd 0 0
