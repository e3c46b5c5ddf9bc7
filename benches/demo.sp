* capwidth demo: the whole circuit at typical over the sensor's pressure range
* ---------------------------------------------------------------------------------------------
* demo.sp  whole circuit over the sensor's pressure range
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.param vsup={vdd}
.param dcx=0
.param p=0
.include normal.inc
.include settle.inc
* clamped-plate sensor: CX(p) = CR artanh(sqrt(u)) / sqrt(u), u = p / 1.6444 atm, CR = 0.19 pF
* (Integrated pressure sensors, section 1.3)
.control
set wr_singlescale
set wr_vecnames
foreach pr 1e-6 0.4 0.8 1.2 1.6
  let u = $pr / 1.6444
  let cx = 0.19e-12 * 0.5 * ln((1 + sqrt(u)) / (1 - sqrt(u))) / sqrt(u)
  let d = cx - 0.19e-12
  set dv = "$&d"
  alterparam dcx = $dv
  reset
  save v(out)
  tran 20n $&tstop
  wrdata demo_{$pr}.txt v(out)
  echo "pressure_atm = $pr"
  let cx_pf = cx * 1e12
  print cx_pf
  destroy all
end
.endc
.end
