# ------------------------------------------------------------------------------------------------
# pwmeas_test.tcl  tests of the pulse-width measurement
# ------------------------------------------------------------------------------------------------

# tool and cases, run as the benches run the tool
set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools pwmeas.tcl]
set cases [file join $root tests cases pwmeas]
set passed 0
set failed 0

# Runs the tool; returns {exit-code output}.
proc run {args} {
    global tool cases
    set words [lmap word $args {
        if {[string match *.txt $word]} { file join $cases $word } else { set word }
    }]
    set code [catch {exec tclsh $tool {*}$words 2>@1} output]
    return [list [expr {$code ? 1 : 0}] $output]
}

# The value printed as "name = number", or "" if none.
proc figure {output name} {
    foreach line [split $output "\n"] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} { return $value }
    }
    return ""
}

proc check {title ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $title"
    } else {
        incr failed
        puts "FAIL: $title $detail"
    }
}

proc near {value expected tolerance} {
    expr {$value ne "" && [string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# A known answer: five 11.034 us pulses. A tolerance of 1 ns catches a factor of 2, a swapped edge
# (50 - 11.034 us) and a lost interpolation (5 ns edges).
lassign [run width ideal.txt] code output
check "ideal PWM width is 11.034 us" [expr {$code == 0 && [near [figure $output width_us] 11.034 0.001]}] $output
check "ideal PWM is settled" [near [figure $output settle_ns] 0 0.01] $output
lassign [run widths ideal.txt] code output
check "ideal PWM has five whole pulses" [expr {$code == 0 && [llength [split [string trim $output] "\n"]] == 5}] $output
check "pulses start at the CK falls" [expr {[near [lindex [split $output "\n"] 1 0] 75.0025 0.001]}] $output

# Edges in the other order: the trace starts high, so its first edge is a fall.
lassign [run width swapped.txt] code output
check "a leading fall is not a pulse (7 us, not 23 us or 43 us)" [expr {$code == 0 && [near [figure $output width_us] 7.0 0.001]}] $output

# Missing and garbled inputs fail with an error line and exit 1.
foreach {case why} {
    nothere.txt "missing file" garbled.txt "non-numeric field" shortrow.txt "short row"
    backwards.txt "time running backwards" flat.txt "trace that never switches"
    noheader.txt "no header of vector names" single.txt "only one whole pulse"
} {
    lassign [run width $case] code output
    check "$why fails" [expr {$code == 1 && [string match "Error: pwmeas:*" $output]}] $output
}
lassign [run width ideal.txt v(nothere)] code output
check "a missing trace (column) fails" [expr {$code == 1 && [string match "Error: pwmeas:*" $output]}] $output
lassign [run nl pwm_5.0.txt pwm_9.375.txt] code output
check "nl with two files fails" [expr {$code == 1}] $output
lassign [run bogus ideal.txt] code output
check "an unknown command fails" [expr {$code == 1}] $output

# Nonlinearity: a straight line gives 0; a middle point 175 ns (1 % FS) off gives 1.0, above or below.
lassign [run nl pwm_5.0.txt pwm_9.375.txt pwm_13.75.txt pwm_18.125.txt pwm_22.5.txt] code output
check "straight line: pedestal 5 us" [near [figure $output pedestal_us] 5.0 0.001] $output
check "straight line: span 17.5 us" [near [figure $output span_us] 17.5 0.001] $output
check "straight line: nl 0" [near [figure $output nl_pct_fs] 0.0 0.001] $output
foreach middle {pwm_13.925.txt pwm_13.575.txt} {
    lassign [run nl pwm_5.0.txt pwm_9.375.txt $middle pwm_18.125.txt pwm_22.5.txt] code output
    check "bowed line ($middle): nl 1 % FS" [near [figure $output nl_pct_fs] 1.0 0.001] $output
}
lassign [run nl pwm_22.5.txt pwm_18.125.txt pwm_13.75.txt pwm_9.375.txt pwm_5.0.txt] code output
check "a falling line (swapped dC order) fails" [expr {$code == 1}] $output

# The worst change, with unequal values in both orders: +1 % and -0.571 % FS against 10 us.
lassign [run change drift_pct_fs pwm_10.0.txt pwm_10.175.txt pwm_9.9.txt] code output
check "change picks the larger (+1 % first)" [near [figure $output drift_pct_fs] 1.0 0.001] $output
lassign [run change drift_pct_fs pwm_10.0.txt pwm_9.9.txt pwm_10.175.txt] code output
check "change picks the larger (+1 % last)" [near [figure $output drift_pct_fs] 1.0 0.001] $output
lassign [run change drift_pct_fs pwm_10.175.txt pwm_10.0.txt pwm_9.9.txt] code output
check "change is a magnitude (reference above)" [near [figure $output drift_pct_fs] 1.571429 0.001] $output
lassign [run pairs supply_pct_fs pwm_10.0.txt pwm_9.9.txt pwm_10.0.txt pwm_10.175.txt] code output
check "pairs picks the larger pair (second)" [near [figure $output supply_pct_fs] 1.0 0.001] $output
lassign [run pairs supply_pct_fs pwm_10.0.txt pwm_10.175.txt pwm_10.0.txt pwm_9.9.txt] code output
check "pairs picks the larger pair (first)" [near [figure $output supply_pct_fs] 1.0 0.001] $output
lassign [run pairs supply_pct_fs pwm_10.0.txt] code output
check "pairs with an odd count fails" [expr {$code == 1}] $output

# Settling: the mean of the last two pulses against the two before. 8 ns passes with the known
# width 5.300 us; 12 ns fails, falling or rising, and so do three pulses, too few to tell.
lassign [run width settled.txt] code output
check "settled run: width 5.300 us" [expr {$code == 0 && [near [figure $output width_us] 5.300 0.001]}] $output
check "settled run: moved 8 ns" [near [figure $output settle_ns] 8.0 0.05] $output
foreach {case why} {unsettled.txt "falling by 12 ns" rising.txt "rising by 12 ns" three.txt "three pulses only"} {
    lassign [run width $case] code output
    check "unsettled run ($why) fails" [expr {$code == 1 && [string match "Error: pwmeas:*" $output]}] $output
}
lassign [run nl pwm_5.0.txt pwm_9.375.txt unsettled.txt pwm_18.125.txt pwm_22.5.txt] code output
check "nl with one unsettled point fails" [expr {$code == 1 && [string match "*Error: pwmeas:*" $output]}] $output
lassign [run change drift_pct_fs pwm_10.0.txt pwm_9.9.txt rising.txt] code output
check "change with one unsettled run fails" [expr {$code == 1}] $output

# One clean pulse a period at the narrowest width, against the limit cycle of short pulses, a
# second pulse in one period and EQ still firing.
lassign [run clean narrow.txt v(xdut.eq)] code output
check "narrow clean pulses: clean 1" [expr {$code == 0 && [figure $output clean] == 1}] $output
check "narrow clean pulses: width 0.800 us" [near [figure $output width_us] 0.800 0.001] $output
foreach {case why} {cycle.txt "limit cycle" double.txt "two pulses in a period" equalised.txt "EQ fires"} {
    lassign [run clean $case v(xdut.eq)] code output
    check "$why: clean 0" [expr {$code == 0 && [figure $output clean] eq "0"}] $output
}
lassign [run clean equalised.txt] code output
check "without an EQ column, steady pulses are clean" [expr {$code == 0 && [figure $output clean] == 1}] $output
lassign [run clean pwm_5.0.txt] code output
check "clean without a CK column fails" [expr {$code == 1 && [string match "Error: pwmeas:*" $output]}] $output
lassign [run clean narrow.txt v(nothere)] code output
check "clean with a missing EQ column fails" [expr {$code == 1}] $output

puts "pwmeas: $passed passed, $failed failed"
exit [expr {$failed > 0}]
