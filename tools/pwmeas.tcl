# ------------------------------------------------------------------------------------------------
# pwmeas.tcl  pulse widths of the whole-circuit benches
# ------------------------------------------------------------------------------------------------

namespace eval pwmeas {
    variable fs_us 17.5
    variable steady_ns 10.0
    variable usage {
    widths FILE ?COLUMN?             start and width of every whole pulse (us)
    width  FILE ?COLUMN?             settled width_us, settle_ns
    clean  FILE ?EQCOLUMN?           clean (1 or 0) over the last four CK periods, width_us
    nl     F0 F1 F2 F3 F4            pedestal_us, span_us, nl_pct_fs, settle_ns
    change NAME REF F ?F ...?        NAME = largest |w(F) - w(REF)| in % FS
    pairs  NAME A1 B1 ?A2 B2 ...?    NAME = largest |w(A) - w(B)| in % FS}
}

# A fault in the input, or a width not yet steady, fails the bench rather than report a number.
proc pwmeas::fail {message} {
    puts "Error: pwmeas: $message"
    exit 1
}

# The rows of a wrdata file (wr_singlescale, wr_vecnames) as {names rows}; rows are lists of doubles.
proc pwmeas::read_table {file} {
    if {![file exists $file]} { fail "no file $file" }
    set stream [open $file r]
    set text [read $stream]
    close $stream
    set lines [lmap line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} { fail "$file holds [llength $lines] lines: a header and two rows at least" }
    set names [string tolower [lindex $lines 0]]
    if {[string is double -strict [lindex $names 0]]} { fail "$file has no header line of vector names" }
    set rows {}
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            fail "$file line $number has [llength $line] fields, the header [llength $names]"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                fail "$file line $number: '$field' is not a number"
            }
        }
        set time [lindex $line 0]
        if {$time < $last} { fail "$file line $number: time runs backwards ($time after $last)" }
        set last $time
        lappend rows $line
    }
    return [list $names $rows]
}

# Times and values of one column.
proc pwmeas::trace {file {column v(out)}} {
    lassign [read_table $file] names rows
    set index [lsearch -exact $names [string tolower $column]]
    if {$index < 1} { fail "$file has no column $column (it has: [lrange $names 1 end])" }
    set times [lmap row $rows {lindex $row 0}]
    set values [lmap row $rows {lindex $row $index}]
    return [list $times $values]
}

# Each whole pulse {start width} in seconds: a rising crossing of the threshold followed by a
# falling one, both interpolated. A trace that starts high has its first fall ignored; a pulse
# still high at the end is not whole and is dropped.
proc pwmeas::pulses {times values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.1} { fail "the trace never switches (it spans [format %.3g [expr {$high - $low}]] V)" }
    set threshold [expr {($low + $high) / 2.0}]
    set found {}
    set start ""
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($v0 < $threshold) == ($v1 < $threshold)} continue
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set at [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$v1 >= $threshold} {
            set start $at
        } elseif {$start ne ""} {
            lappend found [list $start [expr {$at - $start}]]
            set start ""
        }
    }
    return $found
}

# Settled width in us and its last change in ns. The width is the mean of the last two whole
# pulses, which averages the servo's two-period dither. A run is steady only when that mean is
# within steady_ns of the mean of the two pulses before.
proc pwmeas::settled {file {column v(out)}} {
    variable steady_ns
    set found [pulses {*}[trace $file $column]]
    if {[llength $found] < 4} { fail "$file has [llength $found] whole pulses in $column: four are needed to show it settled" }
    set widths [lmap pulse [lrange $found end-3 end] {lindex $pulse 1}]
    lassign $widths w1 w2 w3 w4
    set before [expr {($w1 + $w2) / 2.0}]
    set last [expr {($w3 + $w4) / 2.0}]
    set change [expr {abs($last - $before) * 1e9}]
    if {$change > $steady_ns} {
        fail [format "%s has not settled: the width moved %.1f ns (%.4f to %.4f us) over two periods, more than %g ns" \
            $file $change [expr {$before * 1e6}] [expr {$last * 1e6}] $steady_ns]
    }
    return [list [expr {$last * 1e6}] $change]
}

# Rising crossings of a column's mid level, interpolated.
proc pwmeas::rises {times values} {
    set threshold [expr {([tcl::mathfunc::min {*}$values] + [tcl::mathfunc::max {*}$values]) / 2.0}]
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set t0 [lindex $times [expr {$i - 1}]]
            lappend found [expr {$t0 + ($threshold - $v0) * ([lindex $times $i] - $t0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# One clean pulse a period: each of the last four CK periods, from a CK fall to the next, holds
# exactly one whole pulse and no rise of EQ. CK falls are the rises of the inverted trace.
proc pwmeas::clean {file {eq ""}} {
    lassign [trace $file v(ck)] times clock
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    if {$high - $low < 0.1} { fail "$file: v(ck) never switches" }
    set falls [rises $times [lmap v $clock {expr {-$v}}]]
    if {[llength $falls] < 5} { fail "$file holds [llength $falls] CK falls: five are needed for four periods" }
    set falls [lrange $falls end-4 end]
    set found [pulses {*}[trace $file v(out)]]
    set equalised {}
    if {$eq ne ""} {
        lassign [trace $file $eq] eqtimes eqvalues
        if {[tcl::mathfunc::max {*}$eqvalues] - [tcl::mathfunc::min {*}$eqvalues] >= 0.1} {
            set equalised [rises $eqtimes $eqvalues]
        }
    }
    set counts {}
    set ok 1
    foreach from [lrange $falls 0 end-1] to [lrange $falls 1 end] {
        set count 0
        foreach pulse $found {
            lassign $pulse start width
            if {$start >= $from - 1e-7 && $start + $width < $to - 1e-7} { incr count }
        }
        foreach rise $equalised {
            if {$rise >= $from && $rise < $to} { set ok 0 }
        }
        if {$count != 1} { set ok 0 }
        lappend counts $count
    }
    return [list $ok $counts [llength $equalised]]
}
# Largest absolute value of a list, with its index: the worst whichever order the values come in.
proc pwmeas::worst {numbers} {
    set best 0.0
    set where -1
    set i 0
    foreach number $numbers {
        if {$where < 0 || abs($number) > $best} {
            set best [expr {abs($number)}]
            set where $i
        }
        incr i
    }
    return [list $best $where]
}

# End-point nonlinearity of widths taken at dC = 0, FS/4, FS/2, 3FS/4, FS.
proc pwmeas::nonlinearity {widths} {
    variable fs_us
    if {[llength $widths] != 5} { fail "nl takes five widths, not [llength $widths]" }
    set w0 [lindex $widths 0]
    set span [expr {[lindex $widths 4] - $w0}]
    if {$span <= 0} { fail "the width does not grow with dC (span [format %.4g $span] us)" }
    set errors {}
    set i 0
    foreach w $widths {
        lappend errors [expr {($w - ($w0 + $span * $i / 4.0)) / $fs_us * 100.0}]
        incr i
    }
    return [list $w0 $span [lindex [worst $errors] 0]]
}

proc pwmeas::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc pwmeas::main {argv} {
    variable fs_us
    variable usage
    set rest [lassign $argv command]
    switch -- $command {
        widths {
            if {[llength $rest] < 1 || [llength $rest] > 2} { fail "usage: widths FILE ?COLUMN?" }
            foreach pulse [pulses {*}[trace {*}$rest]] {
                lassign $pulse start width
                puts [format "%.6f %.6f" [expr {$start * 1e6}] [expr {$width * 1e6}]]
            }
        }
        width {
            if {[llength $rest] < 1 || [llength $rest] > 2} { fail "usage: width FILE ?COLUMN?" }
            lassign [settled {*}$rest] width settle
            say width_us $width
            say settle_ns $settle
        }
        clean {
            if {[llength $rest] < 1 || [llength $rest] > 2} { fail "usage: clean FILE ?EQCOLUMN?" }
            lassign [clean {*}$rest] ok counts equalised
            if {!$ok} {
                puts "pulses in the last four periods: $counts, EQ rises in the run: $equalised"
                say clean 0
                return
            }
            lassign [settled [lindex $rest 0]] width settle
            say clean 1
            say width_us $width
            say settle_ns $settle
        }
        nl {
            if {[llength $rest] != 5} { fail "usage: nl F0 F1 F2 F3 F4" }
            set widths {}
            set settle 0.0
            foreach file $rest {
                lassign [settled $file] width late
                lappend widths $width
                set settle [expr {max($settle, $late)}]
            }
            lassign [nonlinearity $widths] pedestal span nl
            say pedestal_us $pedestal
            say span_us $span
            say nl_pct_fs $nl
            say settle_ns $settle
        }
        change {
            if {[llength $rest] < 3} { fail "usage: change NAME REF F ?F ...?" }
            set rest [lassign $rest name reference]
            set base [lindex [settled $reference] 0]
            set changes [lmap file $rest {expr {([lindex [settled $file] 0] - $base) / $fs_us * 100.0}}]
            say $name [lindex [worst $changes] 0]
        }
        pairs {
            set rest [lassign $rest name]
            if {$name eq "" || [llength $rest] < 2 || [llength $rest] % 2} { fail "usage: pairs NAME A1 B1 ?A2 B2 ...?" }
            set changes [lmap {a b} $rest {expr {([lindex [settled $a] 0] - [lindex [settled $b] 0]) / $fs_us * 100.0}}]
            say $name [lindex [worst $changes] 0]
        }
        default { fail "unknown command '$command', usage:$usage" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "pwmeas.tcl"} {
    pwmeas::main $argv
}
