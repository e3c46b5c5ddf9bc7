# ==============================================================================================
# results.tcl -- README results table from the last signoff runs
# ==============================================================================================
#
#   tclsh tools/results.tcl ?README?
#
# Reads build/signoff/NAME/report.json for each configuration signoff/NAME.toml and writes one
# table between the README's lines "<!-- results: begin -->" and "<!-- results: end -->". A missing
# or unreadable report is an error, not an empty table.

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

# ---- configurations and pending rows ----
set readme [expr {[llength $argv] ? [lindex $argv 0] : "README.md"}]
set configs [lsort [lmap path [glob -nocomplain signoff/*.toml] {
    if {[string match *.limits.toml $path]} continue
    file rootname [file tail $path]
}]]
if {![llength $configs]} { fail "no configuration in signoff/" }

set pending {}
if {[file readable signoff/pending]} {
    foreach line [split [slurp signoff/pending] "\n"] {
        if {[regexp {^\s*(#|$)} $line]} continue
        # the key is the first word; the reason is free text, not a Tcl list
        regexp {^\s*(\S+)} $line -> key
        dict set pending $key 1
    }
}

# ---- one row a spec item ----
set table {}
lappend table "| configuration | row | result | status |"
lappend table "|---|---|---|---|"
set verdicts {}
set newest 0
foreach name $configs {
    set path build/signoff/$name/report.json
    set report [json::json2dict [slurp $path]]
    foreach key {verdict checks} {
        if {![dict exists $report $key]} { fail "$path has no $key" }
    }
    if {![dict exists $report checks spec items]} { fail "$path has no spec check" }
    lappend verdicts "$name SIGNOFF [dict get $report verdict]"
    set newest [expr {max($newest, [file mtime $path])}]
    foreach item [dict get $report checks spec items] {
        set row [dict get $item name]
        if {$row eq "corners"} continue
        set status [dict get $item status]
        set text [string map [list | / "[pwd]/" ""] [dict get $item text]]
        if {[dict exists $pending $name:spec:$row]} { append status " (pending)" }
        lappend table "| $name | $row | $text | $status |"
    }
}

# ---- into the README ----
set stamp [clock format $newest -format "%Y-%m-%d %H:%M UTC" -gmt 1]
if {[catch {exec git rev-parse --short HEAD} commit]} { fail "can't name the commit of the run: $commit" }
set body [list \
    "Made by tools/results.tcl from \`make test\` of $commit ($stamp), the command that CI runs: \`signoff run\` on" \
    "each configuration in signoff/. Verdicts: [join $verdicts {, }]. In capwidth every" \
    "whole-circuit figure simulates the drawn core ca_core as extracted from its layout (capacitance" \
    "only) and every other block as its schematic; benches that open a loop inside ca_core use its" \
    "schematic and say so. A row marked pending is listed in signoff/pending with its reason." \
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
