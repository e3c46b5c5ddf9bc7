#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------------------------
# logic.tcl: logic bench at the model's three parameter sets
# ---------------------------------------------------------------------------------------------

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work $root/build/own/logic_bench
}
file mkdir $work

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ---- build ----
set model  $root/rtl/capwidth_model.sv
set params $root/rtl/capwidth_model_params
if {![file readable $model]} { fail "no model $model" }
set image $work/logic_tb.vvp
if {[catch {exec iverilog -g2012 -o $image $root/rtl/capwidth_seq.sv $model \
        $root/tb/logic_tb.sv >& $work/iverilog.log} message]} {
    fail "iverilog failed (see $work/iverilog.log)"
}

# ---- runs ----
# Every case at typical, and the 4 % window again on each extreme corner's parameters. Without
# tt.txt the model keeps its own typical parameters; a missing slow or fast file is a failure.
set checks   0
set failures 0
foreach corner {tt slow fast} {
    set arguments [list +corner=$corner]
    set file $params/$corner.txt
    if {[file readable $file]} {
        lappend arguments +model_params=$file
    } elseif {$corner ne "tt"} {
        puts "MISS  model parameters at $corner: no $file"
        incr checks
        incr failures
        continue
    }
    if {$corner ne "tt"} { lappend arguments +window_only }
    # A model caught in a zero-time loop grows without bound: cap vvp at 2 GB.
    set log $work/logic_$corner.log
    if {[catch {exec sh -c {ulimit -v 2000000; exec vvp -n "$@"} vvp $image {*}$arguments \
            >& $log} message]} {
        fail "vvp failed at $corner (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    puts -nonewline $text
    if {![regexp -line {^CHECKS (\d+)$} $text -> corner_checks]
            || ![regexp -line {^FAILURES (\d+)$} $text -> corner_failures]} {
        fail "no summary in $log"
    }
    incr checks   $corner_checks
    incr failures $corner_failures
}

puts "failures = $failures"
puts "checks = $checks"
