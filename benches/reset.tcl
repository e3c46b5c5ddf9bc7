#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------------------------
# reset.tcl: Icarus reset test of the sequencer
# ---------------------------------------------------------------------------------------------

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work $root/build/own/logic_reset
}
file mkdir $work

proc fail {message} {
    puts stderr "reset: $message"
    exit 1
}

set image $work/reset_tb.vvp
if {[catch {exec iverilog -g2012 -o $image $root/rtl/capwidth_seq.sv $root/tb/reset_tb.sv \
        >& $work/iverilog.log}]} {
    fail "iverilog failed (see $work/iverilog.log)"
}
if {[catch {exec vvp -n $image >& $work/reset.log}]} {
    fail "vvp failed (see $work/reset.log)"
}

set channel [open $work/reset.log]
set text [read $channel]
close $channel
foreach name {x_outputs cycles} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value($name)]} {
        fail "no $name in $work/reset.log"
    }
}
puts -nonewline [regsub -all -line {^(x_outputs|cycles) = .*\n} $text ""]
puts "x_outputs = $value(x_outputs)"
puts "cycles = $value(cycles)"
