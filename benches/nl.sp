* capwidth nl bench: pulse width at dC = 0, 0.0725, 0.145, 0.2175, 0.29 pF, typical trim codes
* ---------------------------------------------------------------------------------------------
* nl.sp  transfer and nonlinearity of the whole circuit
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.param vsup={vdd}
.param dcx=0
.include normal.inc
.include settle.inc
* five points from dC = 0 to full scale, schematic, typical trim codes
.control
set wr_singlescale
set wr_vecnames
let k = 0
foreach d 0 0.0725e-12 0.145e-12 0.2175e-12 0.29e-12
  alterparam dcx = $d
  reset
  save v(out)
  tran 20n $&tstop
  set n = "$&k"
  wrdata nl_{$n}.txt v(out)
  let k = k + 1
  destroy all
end
.endc
.end
