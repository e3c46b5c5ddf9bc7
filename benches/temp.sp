* capwidth temp bench: pulse width at dC = 0.15 pF at 27 C and at -40, -10, 55, 85 C
* Whole circuit as transistors (schematic), at the corner's process and supply, typical trim codes.
* The trim is held at the codes found for 27 C (the typical codes here: the figure is the change
* of width with temperature, which a trim code moves by at most its 1.5 % share of the width).
* The post prints drift_pct_fs, the largest |w(T) - w(27 C)| in % of FS.
.param vdd=1.8
.param vsup={vdd}
.param dcx=0.15p
.include normal.inc
.include settle.inc
.control
set wr_singlescale
set wr_vecnames
foreach t 27 -40 -10 55 85
  alterparam tic = $t
  reset
  option temp = $t
  save v(out)
  tran 20n $&tstop
  wrdata temp_{$t}.txt v(out)
  destroy all
end
.endc
.end
