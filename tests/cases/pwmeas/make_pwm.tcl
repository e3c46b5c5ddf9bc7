# ------------------------------------------------------------------------------------------------
# make_pwm.tcl  writes the generated PWM cases of this folder
# ------------------------------------------------------------------------------------------------

# Run "tclsh make_pwm.tcl" here. Edges are 5 ns straight lines from 0 to 1.8 V, and every pulse
# starts at a CK fall (25 us + k 50 us).

proc edge {stream time from to} {
    puts $stream [format "%.6fe-6 %s" $time $from]
    puts $stream [format "%.6fe-6 %s" [expr {$time + 0.005}] $to]
}

# ideal PWM of one width, five periods
foreach width {5.0 9.375 13.575 13.75 13.925 18.125 22.5 9.9 10.0 10.175} {
    set stream [open pwm_$width.txt w]
    puts $stream "time v(out)"
    puts $stream "0 0"
    foreach start {25 75 125 175 225} {
        edge $stream $start 0 1.8
        edge $stream [expr {$start + $width}] 1.8 0
    }
    puts $stream "250e-6 0"
    close $stream
}

# Runs period by period, with CK and EQ columns. Each entry of a run is the list of pulses
# {delay width} of that period (us), an empty list for none. A pulse starts 10 ns plus its delay
# after the CK fall. EQ is high for 1.5 us after the CK rise of each period in the last argument.
proc run {name periods {equalised {}}} {
    set stream [open $name.txt w]
    puts $stream "time v(out) v(ck) v(xdut.eq)"
    puts $stream "0 0 0 0"
    set k 0
    foreach period $periods {
        set rise [expr {50.0 * $k}]
        set fall [expr {$rise + 25.0}]
        set eq [expr {$k in $equalised ? 1.8 : 0}]
        puts $stream [format "%.6fe-6 0 0 0" $rise]
        puts $stream [format "%.6fe-6 0 1.8 %s" [expr {$rise + 0.005}] $eq]
        puts $stream [format "%.6fe-6 0 1.8 %s" [expr {$rise + 1.5}] $eq]
        puts $stream [format "%.6fe-6 0 1.8 0" [expr {$rise + 1.505}]]
        puts $stream [format "%.6fe-6 0 1.8 0" $fall]
        puts $stream [format "%.6fe-6 0 0 0" [expr {$fall + 0.005}]]
        foreach pulse $period {
            lassign $pulse offset width
            set start [expr {$fall + 0.01 + $offset}]
            puts $stream [format "%.6fe-6 0 0 0" $start]
            puts $stream [format "%.6fe-6 1.8 0 0" [expr {$start + 0.005}]]
            puts $stream [format "%.6fe-6 1.8 0 0" [expr {$start + $width}]]
            puts $stream [format "%.6fe-6 0 0 0" [expr {$start + $width + 0.005}]]
        }
        incr k
    }
    puts $stream [format "%.6fe-6 0 0 0" [expr {50.0 * $k}]]
    close $stream
}

# settling loops: 8 ns and 12 ns between the last two pairs, falling and rising
run settled   {{{0 6.2}} {{0 5.6}} {{0 5.310}} {{0 5.306}} {{0 5.302}} {{0 5.298}}}
run unsettled {{{0 6.2}} {{0 5.6}} {{0 5.312}} {{0 5.312}} {{0 5.302}} {{0 5.298}}}
run rising    {{{0 4.2}} {{0 4.9}} {{0 5.288}} {{0 5.288}} {{0 5.298}} {{0 5.302}}}
run three     {{} {} {} {{0 5.3}} {{0 5.3}} {{0 5.3}}}

# the narrowest width, clean; the period-4 limit cycle of short pulses; two pulses in one period;
# steady pulses while EQ still fires
run narrow    {{{0 0.9}} {{0 0.82}} {{0 0.801}} {{0 0.8}} {{0 0.8}} {{0 0.8}} {{0 0.8}}}
run cycle     {{{0 3.0}} {{0 3.0}} {{0 3.0}} {} {{0 14.0}} {{0 3.0}} {{0 3.0}} {}} {4}
run double    {{{0 0.8}} {{0 0.8}} {{0 0.8}} {{0 0.8} {1.5 0.3}} {{0 0.8}} {{0 0.8}} {{0 0.8}}}
run equalised {{{0 0.8}} {{0 0.8}} {{0 0.8}} {{0 0.8}} {{0 0.8}} {{0 0.8}} {{0 0.8}}} {5}
