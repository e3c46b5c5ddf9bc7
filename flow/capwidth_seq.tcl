#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------------------------
# capwidth_seq.tcl: sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------------------------

# ---- per-corner reports inside the flow ----
# The flow's own reports give the worst slack over both corners only. Its final report step
# sources this script again (POST_FINAL_REPORT_TCL), with the routed block's parasitics read,
# to report each corner on its own.
if {[info commands report_worst_slack] ne ""} {
    foreach corner $::env(CORNERS) {
        set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
        set channel [open $report w]
        puts $channel "worst slack max [format %.4f [worst_slack -corner $corner -max]]"
        puts $channel "worst slack min [format %.4f [worst_slack -corner $corner -min]]"
        close $channel
        report_checks -path_delay min_max -corner $corner -format full_clock_expanded >> $report
    }
    return
}

# ---- paths ----
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)/orfs]
} else {
    set work $root/build/own/logic_flow
}
set reports $work/reports/sky130hd/capwidth_seq/base
set logs    $work/logs/sky130hd/capwidth_seq/base
set results $work/results/sky130hd/capwidth_seq/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "no report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---- run ----
# Yosys's abc hangs where TERM is unset and TMPDIR is long.
set env(TMPDIR) /tmp
if {![info exists env(TERM)]} { set env(TERM) dumb }
set env(CAPWIDTH_ROOT) $root
file delete -force $work
file mkdir $work
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
        finish >& $work/flow.log}]} {
    fail "make finish failed (see $work/flow.log)"
}

# ---- routing and antenna violations ----
# The router's report lists one 'violation type' a violation and is empty when clean, so its
# count must agree with the router's last summary line.
set drc [regexp -all -line {^\s*violation type:} [slurp $reports/5_route_drc.rpt]]
set route_log [slurp $logs/5_2_route.log]
set summaries [regexp -all -inline -line {Number of violations = (\d+)} $route_log]
if {[llength $summaries] == 0} { fail "no violation count in $logs/5_2_route.log" }
if {[lindex $summaries end] != $drc} {
    fail "5_route_drc.rpt lists $drc violations, the router's log [lindex $summaries end]"
}
set antennas [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $route_log]
if {[llength $antennas] == 0} { fail "no antenna check in $logs/5_2_route.log" }
puts "routing violations: $drc, antenna nets: [lindex $antennas end]"
puts "violations = [expr {$drc + [lindex $antennas end]}]"

# ---- slack at each corner ----
foreach corner {slow fast} {
    set text [slurp $reports/6_finish_$corner.rpt]
    foreach {check kind} {setup max hold min} {
        if {![regexp -line "^worst slack $kind (\\S+)\$" $text -> slack]
                || ![string is double -strict $slack]} {
            fail "no $kind slack in $reports/6_finish_$corner.rpt"
        }
        puts "${check}_slack_${corner}_ns = $slack"
    }
}

# ---- picture of the routed block ----
# Metal, nwell and the block's outline only, with a caption that names the run.
set image $work/capwidth_seq.png
set render {
import sys
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(sys.argv[2])
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
shown = {(64, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()
view.max_hier()

box = view.active_cellview().cell.dbbox()
caption = lay.Annotation()
caption.p1 = db.DPoint(box.left, box.bottom - 0.06 * box.height())
caption.p2 = db.DPoint(box.right, box.bottom - 0.06 * box.height())
caption.fmt = sys.argv[4] % (box.width(), box.height())
caption.style = lay.Annotation.StyleLine
view.insert_annotation(caption)
view.zoom_box(box.enlarged(0.03 * box.width(), 0.1 * box.height()))
view.save_image(sys.argv[3], 640, 680)
}
set caption "capwidth_seq routed by ORFS, sky130hd, %.0f x %.0f um, make flow"
if {[catch {exec $env(PYTHON_EXE) - $results/6_final.gds \
        $env(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp $image $caption << $render} message]} {
    fail "KLayout could not draw $results/6_final.gds: $message"
}
