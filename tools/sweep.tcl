# ------------------------------------------------------------------------------------------------
# sweep.tcl  model transfer over pressure and trim ends
# ------------------------------------------------------------------------------------------------

# The real-number model with the committed parameters of each corner, over 0 to 1.6 atm in
# 0.05 atm steps through the sensor model, at typical codes and at each trim code's ends. Writes
# build/sweep/model_CORNER.txt (one line a point) and build/sweep/table.md. A point whose last
# periods hold an EQ pulse is over-range (the clip detector acts) and is marked so. Any other point
# that has not settled is listed and makes the script exit 1 after the files are written.

namespace eval sweep {
    variable out build/sweep
    variable corners {tt slow fast}
    variable codes {{16 8} {0 8} {31 8} {16 0} {16 15}}
    variable cr_pf 0.19
    variable fs_us 17.5
}

proc sweep::fail {message} {
    puts "Error: sweep: $message"
    exit 1
}

# Clamped plate: CX = CR artanh(sqrt(u)) / sqrt(u), u = p / 1.6444 atm.
proc sweep::cx_pf {pressure} {
    variable cr_pf
    if {$pressure <= 0.0} { return $cr_pf }
    set root [expr {sqrt($pressure / 1.6444)}]
    return [expr {$cr_pf * 0.5 * log((1.0 + $root) / (1.0 - $root)) / $root}]
}

proc sweep::pressures {} {
    set list {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend list [format %.2f [expr {$k * 0.05}]]
    }
    return $list
}

# One Icarus run a corner and code pair, every pressure in turn.
proc sweep::run {vvp corner ot gt} {
    variable out
    variable cr_pf
    set params rtl/capwidth_model_params/$corner.txt
    if {![file exists $params]} { fail "no $params: run make model_params" }
    set points [file join $out points_${corner}_${ot}_${gt}.txt]
    set stream [open $points w]
    foreach pressure [pressures] {
        puts $stream [format "%.6f %d %d" [expr {[cx_pf $pressure] - $cr_pf}] $ot $gt]
    }
    close $stream
    if {[catch {exec vvp -n $vvp +model_params=$params +points=$points +steady_ns=1 +least=8 +most=100} text]} {
        fail "vvp at $corner, OT $ot, GT $gt: $text"
    }
    set rows {}
    foreach line [split $text "\n"] {
        if {[regexp {^point dc_pf (\S+) ot \d+ gt \d+ width_us (\S+) settle_ns (\S+) periods (\d+) eq (\d+)} $line -> dc width settle periods equalised]} {
            lappend rows [list $dc $width $settle $periods $equalised]
        }
    }
    if {[llength $rows] != [llength [pressures]]} {
        fail "vvp at $corner, OT $ot, GT $gt gave [llength $rows] points, not [llength [pressures]]"
    }
    return $rows
}

proc sweep::main {} {
    variable out
    variable corners
    variable codes
    variable fs_us
    file mkdir $out
    set vvp [file join $out model_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp rtl/capwidth_model.sv tb/model_tb.sv} message]} { fail "iverilog: $message" }

    set unsettled {}
    array set width {}
    foreach corner $corners {
        set stream [open [file join $out model_$corner.txt] w]
        puts $stream "# capwidth_model at $corner parameters (rtl/capwidth_model_params/$corner.txt), tools/sweep.tcl"
        puts $stream "# pressure_atm cx_pf dc_pf ot gt width_us settle_ns periods eq_pulses_in_last_four_periods"
        foreach pair $codes {
            lassign $pair ot gt
            foreach pressure [pressures] row [run $vvp $corner $ot $gt] {
                lassign $row dc w settle periods equalised
                puts $stream [format "%.2f %.5f %.5f %2d %2d %.5f %.3f %3d %d" $pressure [expr {$dc + 0.19}] $dc $ot $gt $w $settle $periods $equalised]
                if {$equalised > 0} {
                    set width($corner,$ot,$gt,$pressure) "over-range"
                } else {
                    set width($corner,$ot,$gt,$pressure) [format %.3f $w]
                    if {$settle > 1.0} { lappend unsettled "$corner OT $ot GT $gt at $pressure atm ([format %.1f $settle] ns)" }
                }
            }
        }
        close $stream
    }

    # ---- tables ----
    set stream [open [file join $out table.md] w]
    puts $stream "| pressure (atm) | CX (pF) | tt (us) | slow (us) | fast (us) |"
    puts $stream "|---|---|---|---|---|"
    foreach pressure [pressures] {
        puts $stream [format "| %.2f | %.4f | %s | %s | %s |" $pressure [cx_pf $pressure] \
            $width(tt,16,8,$pressure) $width(slow,16,8,$pressure) $width(fast,16,8,$pressure)]
    }
    puts $stream ""
    puts $stream "| OT | GT | corner | width at 0 atm (us) | width at 1.6 atm (us) |"
    puts $stream "|---|---|---|---|---|"
    foreach pair $codes {
        lassign $pair ot gt
        foreach corner $corners {
            puts $stream [format "| %d | %d | %s | %s | %s |" $ot $gt $corner $width($corner,$ot,$gt,0.00) $width($corner,$ot,$gt,1.60)]
        }
    }
    close $stream
    puts "wrote [file join $out table.md] and model_{[join $corners ,]}.txt"
    if {[llength $unsettled]} {
        puts "Error: sweep: unsettled points: [join $unsettled {; }]"
        exit 1
    }
}

sweep::main
