* windup -- recovery of the whole loop after the input leaves its range (own run for R9)
* ---------------------------------------------------------------------------------------------
* windup.sp  loop recovery after a range fault
* ---------------------------------------------------------------------------------------------

* Whole circuit as transistors (schematic), typical codes, dC = 0.145 pF. The parameter wcase picks
* the disturbance, from 50 us on, after which the input returns:
*   1  below range as an open CX pin acts on the charge: 0.335 pF more on CR (dC = -0.19 pF) for
*      two periods (50 to 150 us)
*   2  over-range: 0.26 pF more on CX (dC = 0.405 pF) for two periods (50 to 150 us)
*   3  CK stopped low for four periods (50 to 250 us), by a bench switch that holds CK down
* OUT is written to windup.txt; the post lists each whole pulse (start, width in us), and the
* pulses after the return show whether the loop is back within 3 periods.
.param vdd=1.8
.param vsup={vdd}
.param dcx=0.145p
.param wcase=1
.include ../chip.inc
.include ../settle.inc
vtst testd 0 0
* extra capacitance switched onto CR (case 1) or CX (case 2), and a switch that holds CK low (case 3)
.model wsw sw vt=0.5 vh=0.1 ron=1 roff=1e13
vcp cp 0 pwl(0 0 50u 0 50.01u {wcase == 1 ? 1 : 0} 150u {wcase == 1 ? 1 : 0} 150.01u 0)
sun inr inro cp 0 wsw
cun vs inro 0.335p
vco co 0 pwl(0 0 50u 0 50.01u {wcase == 2 ? 1 : 0} 150u {wcase == 2 ? 1 : 0} 150.01u 0)
vcs cs 0 pwl(0 0 50u 0 50.01u {wcase == 3 ? 1 : 0} 250u {wcase == 3 ? 1 : 0} 250.01u 0)
sov inx inxo co 0 wsw
cov vs inxo 0.26p
sck ck 0 cs 0 wsw
.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 20n 450u
wrdata windup.txt v(out)
.endc
.end
