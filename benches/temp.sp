* capwidth temp bench: pulse width at dC = 0.15 pF at 27 C and at -40 and 85 C
* ---------------------------------------------------------------------------------------------
* temp.sp  pulse width over temperature, trim held
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.param vsup={vdd}
.param dcx=0.15p
.include normal.inc
.include settle.inc
* The trim codes stay at the 27 C values. Only the ends are run, because with -10 and 55 C added
* (CI run of d5f7719) the largest change lay at -40 or 85 C at each corner.
.control
set wr_singlescale
set wr_vecnames
foreach t 27 -40 85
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
