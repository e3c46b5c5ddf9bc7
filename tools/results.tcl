# ==============================================================================================
# results.tcl -- README and datasheet results tables from signoff runs
# ==============================================================================================
#
#   tclsh tools/results.tcl ?-build DIR? ?-commit HASH? ?README? ?DATASHEET?
#
# Reads build/signoff/NAME/report.json for each configuration signoff/NAME.toml and writes one
# table between the lines "<!-- results: begin -->" and "<!-- results: end -->" of the README and
# another, with limits, corners and netlists, between the same lines of the datasheet. A missing
# or unreadable report is an error, not an empty table. -build reads a CI run's build folder and
# -commit names its commit (default: HEAD).

package require json

proc fail {message} {
    puts stderr "Error: results: $message"
    exit 1
}

source [file join [file dirname [info script]] textfile.tcl]

# Text between a file's results markers, replaced.
proc splice {path body} {
    set text [slurp $path]
    set begin "<!-- results: begin -->"
    set end "<!-- results: end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { fail "$path has no results markers" }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $body \n]\n[string range $text $last end]"
    spit $path $text
}

# ---- arguments ----
set build build
set commit ""
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -build  { set build $value }
        -commit { set commit $value }
        default { fail "unknown option $option" }
    }
    if {$value eq ""} { fail "$option needs a value" }
}
if {[llength $argv] > 2} { fail "usage: results.tcl ?-build DIR? ?-commit HASH? ?README? ?DATASHEET?" }
set readme [expr {[llength $argv] > 0 ? [lindex $argv 0] : "README.md"}]
set datasheet [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/datasheet.md"}]

# ---- configurations and pending rows ----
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
set reports {}
set newest 0
foreach name $configs {
    set path $build/signoff/$name/report.json
    set report [json::json2dict [slurp $path]]
    dict set reports $name $report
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
if {$commit eq "" && [catch {exec git rev-parse --short HEAD} commit]} { fail "can't name the commit of the run: $commit" }
set body [list \
    "Made by tools/results.tcl from \`make test\` of $commit ($stamp), the command that CI runs: \`signoff run\` on" \
    "each configuration in signoff/. Verdicts: [join $verdicts {, }]. In capwidth every" \
    "whole-circuit figure simulates the drawn core ca_core as extracted from its layout (capacitance" \
    "only) and every other block as its schematic; benches that open a loop inside ca_core use its" \
    "schematic and say so. A row marked pending is listed in signoff/pending with its reason." \
    "" {*}$table]
splice $readme $body
puts "results: wrote [expr {[llength $table] - 2}] rows into $readme"

# ---- rows of the configurations' spec tables ----

# name, figure, min, max and unit of each [[spec]] of a configuration and the files it includes
proc spec_rows {path} {
    set rows {}
    set inside 0
    set block {}
    # a last header closes the file's last block
    foreach line [concat [split [slurp $path] "\n"] {{[end]}}] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set rows [dict merge $rows [spec_rows $included]]
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                if {![dict exists $block name]} { fail "$path has a \[\[spec\]\] without a name" }
                dict set rows [dict get $block name] $block
            }
            set inside [expr {$line eq {[[spec]]}}]
            set block {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            dict set block $key [string trim $value \"]
        }
    }
    return $rows
}

proc limit_of {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [format %g [dict get $row min]]" }
    if {[dict exists $row max]} { lappend parts "at most [format %g [dict get $row max]]" }
    if {![llength $parts]} { fail "row [dict get $row name] has no limit" }
    return [join $parts ", "]
}

# The netlist that a bench simulated, from the cells.spice of its first run folder. Command
# benches write none, so they are named here.
set commands {
    model "model and transistors"
    logic "model and RTL (Icarus)"
    reset "RTL (Icarus)"
    flow  "routed sequencer (OpenROAD)"
}
proc source_of {config bench} {
    global build commands
    set folder $build/signoff/$config/spec/$bench
    if {![file isdirectory $folder]} { return "not run" }
    set runs [lsort -dictionary [glob -nocomplain -type d $folder/*]]
    if {![llength $runs]} { fail "$folder holds no run" }
    set cells [lindex $runs 0]/cells.spice
    if {![file exists $cells]} {
        if {[dict exists $commands $bench]} { return [dict get $commands $bench] }
        fail "$folder has no cells.spice and $bench is not a known command bench"
    }
    if {[string match "*ca_core, extracted by Magic*" [slurp $cells]]} { return "ca_core extracted" }
    return "schematic"
}

# value, unit and where of a measured item's text: "VALUE UNIT (LIMIT) at WHERE; ..."
proc measured {text} {
    if {![regexp {^(\S+) ?([^(]*?) \(at (?:least|most) [^)]*\) at ([^;]+)(;.*)?$} $text -> value unit where]} {
        return {}
    }
    return [list $value $unit $where]
}

set sheet {}
lappend sheet "| configuration | row | limit | worst | unit | corner | netlist | status |"
lappend sheet "|---|---|---|---|---|---|---|---|"
foreach name $configs {
    set rows [spec_rows signoff/$name.toml]
    set report [dict get $reports $name]
    set stretch {}
    foreach note [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}] {
        if {[regexp {^stretch row (\w+), ([^:]+): (.*)$} $note -> row verdict text]} {
            dict set stretch $row [list $verdict $text]
        }
    }
    set items [dict get $report checks spec items]
    foreach {row entry} $stretch {
        lappend items [dict create name $row status stretch verdict [lindex $entry 0] text [lindex $entry 1]]
    }
    foreach item $items {
        set row [dict get $item name]
        if {$row eq "corners"} continue
        if {![dict exists $rows $row]} { fail "signoff/$name.toml has no \[\[spec\]\] named $row" }
        set spec [dict get $rows $row]
        if {![dict exists $spec figure]} { fail "row $row has no figure" }
        set bench [lindex [split [dict get $spec figure] .] 0]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set text [string map [list | / "[pwd]/" ""] [dict get $item text]]
        set status [dict get $item status]
        set found [measured $text]
        if {[llength $found]} {
            lassign $found worst unit where
        } elseif {$status eq "pass"} {
            fail "$name row $row passed with a text that is not read: $text"
        } else {
            set worst "not measured: [string map {{there is no [[bench]] named} {no bench named}} $text]"
            set where "-"
        }
        switch -- $status {
            pass    { set status met }
            stretch { set status "stretch row, [lindex [dict get $item verdict] 0]" }
            default {
                set status [expr {[dict exists $pending $name:spec:$row] ? "open item" : "failed"}]
            }
        }
        lappend sheet "| $name | $row | [limit_of $spec] | $worst | $unit | $where | [source_of $name $bench] | $status |"
    }
}
set body [list \
    "The table below was made by tools/results.tcl from \`make test\` of $commit ($stamp)." \
    "It gives every row of both configurations with its limit, the worst value over the corners and" \
    "mismatch samples, where that value occurred, and the netlist that the bench simulated (ca_core" \
    "extracted from its layout, capacitance only, with every other block schematic, or schematic" \
    "throughout). Verdicts: [join $verdicts {, }]." \
    "" {*}$sheet]
splice $datasheet $body
puts "results: wrote [expr {[llength $sheet] - 2}] rows into $datasheet"
