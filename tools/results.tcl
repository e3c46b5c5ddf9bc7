# results.tcl -- writes the README's table of results from a signoff run.
#
#   tclsh tools/results.tcl ?RUN_FOLDER? ?README?
#
# RUN_FOLDER (default build/signoff/capwidth) is what `signoff run signoff/capwidth.toml` leaves:
# report.json, with the verdict and each row's item. The table goes between the README's lines "<!-- results: begin -->" and
# "<!-- results: end -->". Every figure comes from the schematic (no block is extracted yet); the
# table says so, and names the run. A missing or unreadable input is an error, not an empty table.

package require json

proc fail {message} {
    puts stderr "Error: results: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "can't read $path" }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

lassign [list {*}$argv build/signoff/capwidth README.md] run readme
set report [json::json2dict [slurp [file join $run report.json]]]
foreach key {verdict checks name} {
    if {![dict exists $report $key]} { fail "$run/report.json has no $key" }
}
if {![dict exists $report checks spec items]} { fail "$run/report.json has no spec check" }

# Each row's item text from signoff: "worst value unit (limits) at corner; spread", or why
# nothing was measured. Rows that signoff/pending lists are marked so.
set pending {}
if {[file readable signoff/pending]} {
    foreach line [split [slurp signoff/pending] "\n"] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set key [lindex $line 0]
        if {[regexp {^[^:]+:spec:(\S+)$} $key -> row]} { dict set pending $row 1 }
    }
}

set table {}
lappend table "| row | result | status |"
lappend table "|---|---|---|"
foreach item [dict get $report checks spec items] {
    set row [dict get $item name]
    set status [dict get $item status]
    set text [string map {| /} [dict get $item text]]
    if {[dict exists $pending $row]} { append status " (pending)" }
    lappend table "| $row | $text | $status |"
}

set stamp [clock format [file mtime [file join $run report.json]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set body [list \
    "Made by tools/results.tcl from the run \`signoff run signoff/capwidth.toml\` ($stamp), the run that" \
    "\`make test\` and CI make. Verdict: SIGNOFF [dict get $report verdict]. Every figure is simulated on the" \
    "schematic (hand-written SPICE with estimated junction areas and wire loads); no block is extracted" \
    "from a layout yet. A row marked pending is listed in signoff/pending with its reason." \
    "" {*}$table]

set text [slurp $readme]
set begin "<!-- results: begin -->"
set end "<!-- results: end -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} { fail "$readme has no results markers" }
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $body \n]\n[string range $text $last end]"
set stream [open $readme w]
puts -nonewline $stream $text
close $stream
puts "results: wrote [expr {[llength $table] - 2}] rows into $readme"
