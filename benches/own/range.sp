* range: closed-loop widths at the ends of both trims and of dC
* ------------------------------------------------------------------------------------------------
* range.sp  width range over OT, GT and dC
* ------------------------------------------------------------------------------------------------

* Whole circuit as transistors, OT 0 and 31, GT 0 and 15, dC 0 and 0.29 pF, settle_periods each from
* the start state of those codes. The post prints, for each case, whether the last four periods
* held one clean pulse each, and the settled width.
.param vdd  = 1.8
.param vsup = {vdd}
.param dcx  = 0
.param ot   = 16
.param gt   = 8
.include coded.inc

.control
set wr_singlescale
set wr_vecnames
foreach o 0 31
  foreach g 0 15
    foreach d 0 1
      let dv = $d * 0.29e-12
      set dvs = "$&dv"
      alterparam ot = $o
      alterparam gt = $g
      alterparam dcx = $dvs
      reset
      save v(out) v(ck) v(xdut.eq)
      tran 20n $&tstop
      wrdata range_ot{$o}_gt{$g}_fs{$d}.txt v(out) v(ck) v(xdut.eq)
      destroy all
    end
  end
end
.endc
.end
