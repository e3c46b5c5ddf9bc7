* capwidth demo: the whole circuit at typical over the sensor's pressure range
* Sensor: a clamped plate, CX(p) = CR artanh(sqrt(u)) / sqrt(u), u = p / 1.6444 atm (Integrated
* pressure sensors, section 1.3), CR = 0.19 pF: 0.19 pF at 0 atm, 0.48 pF at 1.6 atm. Prints the
* pressure, CX and the settled pulse width for 0, 0.4, 0.8, 1.2 and 1.6 atm.
.param vdd=1.8
.param vsup={vdd}
.param dcx=0
.param p=0
.include normal.inc
.include settle.inc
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
