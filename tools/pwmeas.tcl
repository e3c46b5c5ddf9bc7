# pwmeas.tcl -- pulse-width measurement for capwidth's benches.
#
# Reads the waveform files that the decks write with ngspice's wrdata (set wr_singlescale and
# wr_vecnames: a header line of vector names, then one row a time point: time, then the vectors),
# finds the pulses of one column and prints the figures that the specification's rows name, as
# "name = number" lines. Any fault in the input (a missing file, a garbled or short row, time
# running backwards, no complete pulse) prints "Error: ..." and exits 1, so the bench that called
# it fails instead of reporting a number.
#
#   tclsh tools/pwmeas.tcl widths FILE ?COLUMN?           every whole pulse: start and width, in us
#   tclsh tools/pwmeas.tcl width  FILE ?COLUMN?           width_us of the settled pulse, settle_ns
#   tclsh tools/pwmeas.tcl nl     F0 F1 F2 F3 F4          dC = 0, FS/4, FS/2, 3FS/4, FS: pedestal_us,
#                                                         span_us, nl_pct_fs, settle_ns
#   tclsh tools/pwmeas.tcl change NAME REF F ?F ...?      NAME = largest |w(F) - w(REF)| in % FS
#   tclsh tools/pwmeas.tcl pairs  NAME A1 B1 ?A2 B2 ...?  NAME = largest |w(A) - w(B)| in % FS
#
# COLUMN is a vector name of the header (default v(out)). The threshold is half the column's
# range (min + max) / 2, which for a logic output is VDD/2 whatever the corner. The settled pulse
# is the mean of the last two whole pulses; settle_ns is their difference, which tells whether the
# loop had settled. FS is the specification's: 17.5 us.

namespace eval pwmeas {
    variable fs_us 17.5
}

proc pwmeas::fail {message} {
    puts "Error: pwmeas: $message"
    exit 1
}

# The rows of a wrdata file as {names rows}; rows are lists of doubles.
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

# The settled width in us and the difference of the last two pulses in ns.
proc pwmeas::settled {file {column v(out)}} {
    set found [pulses {*}[trace $file $column]]
    if {[llength $found] < 2} { fail "$file has [llength $found] whole pulses in $column: two are needed" }
    set a [lindex $found end-1 1]
    set b [lindex $found end 1]
    return [list [expr {($a + $b) / 2.0 * 1e6}] [expr {abs($b - $a) * 1e9}]]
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
        default { fail "unknown command '$command': widths, width, nl, change or pairs" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "pwmeas.tcl"} {
    pwmeas::main $argv
}
