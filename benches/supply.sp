* capwidth supply bench: pulse width at 1.62 and 1.98 V, at dC = 0 and 0.29 pF
* ---------------------------------------------------------------------------------------------
* supply.sp  pulse width at both supply ends
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.param vsup={vdd}
.param dcx=0
.include normal.inc
.include settle.inc
.control
set wr_singlescale
set wr_vecnames
foreach d 0 0.29e-12
  foreach v 1.62 1.98
    alterparam dcx = $d
    alterparam vsup = $v
    reset
    save v(out)
    tran 20n $&tstop
    wrdata supply_{$d}_{$v}.txt v(out)
    destroy all
  end
end
.endc
.end
