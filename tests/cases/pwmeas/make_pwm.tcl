# make_pwm.tcl -- writes the ideal PWM cases pwm_<width>.txt of this folder (generated files:
# run "tclsh make_pwm.tcl" here to write them again). Each holds three pulses of the named width
# in us, starting at the CK falls 25, 75 and 125 us, with 5 ns straight edges from 0 to 1.8 V, in
# the form ngspice's wrdata writes with wr_singlescale and wr_vecnames.
foreach width {5.0 9.375 13.575 13.75 13.925 18.125 22.5 9.9 10.0 10.175} {
    set stream [open pwm_$width.txt w]
    puts $stream "time v(out)"
    puts $stream "0 0"
    foreach start {25 75 125} {
        set end [expr {$start + $width}]
        puts $stream [format "%.6fe-6 0" $start]
        puts $stream [format "%.6fe-6 1.8" [expr {$start + 0.005}]]
        puts $stream [format "%.6fe-6 1.8" $end]
        puts $stream [format "%.6fe-6 0" [expr {$end + 0.005}]]
    }
    puts $stream "150e-6 0"
    close $stream
}
