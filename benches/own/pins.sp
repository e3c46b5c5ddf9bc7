* pins -- pedestal and full-scale width against 0 to 5 pF on INX and INR
* Whole circuit as transistors, typical codes. Each case runs from near the settled state and
* writes OUT; the post compares every case with the bench's own 1 pF pins. Cases 0 to 4 are
* (INX, INR) = (1, 1), (0, 0), (5, 5), (0, 5), (5, 0) pF.
.param vdd=1.8
.param vsup={vdd}
.param dcx=0
.include ../normal.inc
.include ../settle.inc
.control
set wr_singlescale
set wr_vecnames
compose cx_list values 1e-12 1e-15 5e-12 1e-15 5e-12
compose cr_list values 1e-12 1e-15 5e-12 5e-12 1e-15
foreach d 0 0.29e-12
  let k = 0
  while k < 5
    let cx = cx_list[k]
    let cr = cr_list[k]
    set cxs = "$&cx"
    set crs = "$&cr"
    set n = "$&k"
    alterparam cpinx = $cxs
    alterparam cpinr = $crs
    alterparam dcx = $d
    reset
    save v(out)
    tran 20n $&tstop
    wrdata pins_{$d}_{$n}.txt v(out)
    destroy all
    let k = k + 1
  end
end
.endc
.end
