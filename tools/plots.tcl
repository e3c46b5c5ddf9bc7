# ------------------------------------------------------------------------------------------------
# plots.tcl  datasheet curves from recorded runs
# ------------------------------------------------------------------------------------------------

#   tclsh tools/plots.tcl -spec DIR -commit HASH -trim DIR -trimcommit HASH
#
# -spec is a signoff spec folder (nl, temp and supply, one folder a corner) and -trim the trim
# bench's folder of a `signoff sim` run. A corner folder holds the wrdata files, or the pulse
# lists that `pwmeas.tcl widths` made of them (NAME.widths), and cells.spice or a one-line file
# named source that says how ca_core was simulated. Writes build/plots/*.dat and *.gp and doc/*.png.

source [file join [file dirname [info script]] pwmeas.tcl]

set corners {tt slow fast}
set colors  {tt "#1f4e9a" slow "#2a8a3e" fast "#c0392b"}
set fs_us   17.5
set cr_pf   0.19

proc fail {message} {
    puts stderr "Error: plots: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "can't read $path" }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# ---- recorded runs ----

# Every whole pulse {start width} in us, from a wrdata file or from its pulse list.
proc pulses_of {folder name} {
    set wave [file join $folder $name.txt]
    set list [file join $folder $name.widths]
    if {[file exists $wave]} {
        return [lmap pulse [pwmeas::pulses {*}[pwmeas::trace $wave]] {
            lmap value $pulse {expr {$value * 1e6}}
        }]
    }
    if {![file exists $list]} { fail "no $name.txt or $name.widths in $folder" }
    set found {}
    set number 0
    foreach line [split [slurp $list] "\n"] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            fail "$list line $number is not a start and a width: '$line'"
        }
        lappend found $line
    }
    return $found
}

# Settled width in us by the benches' own rule: the mean of the last two pulses, within 10 ns of
# the mean of the two before.
proc settled {folder name} {
    set found [pulses_of $folder $name]
    if {[llength $found] < 4} { fail "$folder/$name holds [llength $found] whole pulses, four are needed" }
    lassign [lmap pulse [lrange $found end-3 end] {lindex $pulse 1}] w1 w2 w3 w4
    set last [expr {($w3 + $w4) / 2.0}]
    set change [expr {abs($last - ($w1 + $w2) / 2.0) * 1e3}]
    if {$change > $pwmeas::steady_ns} {
        fail [format "%s/%s has not settled (%.1f ns over two periods)" $folder $name $change]
    }
    return $last
}

# How ca_core was simulated in a corner folder.
proc netlist_of {folder} {
    set cells [file join $folder cells.spice]
    set note [file join $folder source]
    if {[file exists $cells]} {
        set text [slurp $cells]
    } elseif {[file exists $note]} {
        set text [slurp $note]
    } else {
        fail "$folder has neither cells.spice nor source, so the netlist of the run is unknown"
    }
    if {[string match "*ca_core, extracted by Magic*" $text]} { return "ca_core extracted (C), other blocks schematic" }
    return "schematic"
}

# One netlist for a bench over its corners, or an error.
proc bench_netlist {folders} {
    set kinds [lsort -unique [lmap folder $folders {netlist_of $folder}]]
    if {[llength $kinds] != 1} { fail "the corners of [lindex $folders 0] differ in netlist: $kinds" }
    return [lindex $kinds 0]
}

# Figures "name = value" of a run.log.
proc figures_of {folder} {
    set figures {}
    foreach line [split [slurp [file join $folder run.log]] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures folder name} {
    if {![dict exists $figures $name]} { fail "$folder/run.log prints no $name" }
    return [dict get $figures $name]
}

# ---- gnuplot ----

# Plots are queued and drawn only after every input has been read, so that a missing file leaves
# the committed PNGs as they were.
set queue {}

proc plot {name script} {
    global queue
    lappend queue $name $script
}

proc draw {name script} {
    global plots_dir doc_dir
    set gp [file join $plots_dir $name.gp]
    set png [file join $doc_dir $name.png]
    set head [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set output '$png'" \
        "set grid lc rgb '#d0d0d0'" \
        "set key top left box opaque" \
        "set bmargin 5"]
    spit $gp "[join $head \n]\n$script\n"
    if {[catch {exec gnuplot $gp} message]} { fail "gnuplot on $gp: $message" }
    if {![file exists $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
    puts "plots: wrote $png ([file size $png] bytes)"
}

proc footnote {text} {
    return "set label 99 \"$text\" at screen 0.01, screen 0.025 font ',8' tc rgb '#404040'"
}

proc style {corner} {
    global colors
    return "lc rgb '[dict get $colors $corner]' lw 2 pt 7 ps 0.8"
}

# ---- arguments ----

set options {-spec "" -commit "" -trim "" -trimcommit ""}
if {[llength $argv] % 2} { fail "usage: plots.tcl -spec DIR -commit HASH -trim DIR -trimcommit HASH" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option $key" }
    dict set options $key $value
}
dict for {key value} $options {
    if {$value eq ""} { fail "$key is missing" }
}
set spec [dict get $options -spec]
set commit [dict get $options -commit]
set trim [dict get $options -trim]
set trimcommit [dict get $options -trimcommit]
foreach folder [list $spec $trim] {
    if {![file isdirectory $folder]} { fail "no folder $folder" }
}
set plots_dir build/plots
set doc_dir doc
file mkdir $plots_dir

# ---- transfer and nonlinearity (nl bench) ----

set dcs {0 0.0725 0.145 0.2175 0.29}
set folders [lmap corner $corners {file join $spec nl $corner}]
set netlist [bench_netlist $folders]
set transfer ""
set residual ""
foreach corner $corners folder $folders {
    set widths [lmap k {0 1 2 3 4} {settled $folder nl_$k}]
    set w0 [lindex $widths 0]
    set span [expr {[lindex $widths 4] - $w0}]
    append transfer "# $corner: dC (pF), settled width (us)\n"
    append residual "# $corner: dC (pF), residual from the end-point line (% FS)\n"
    foreach dc $dcs w $widths k {0 1 2 3 4} {
        append transfer "$dc [format %.4f $w]\n"
        append residual "$dc [format %.5f [expr {($w - $w0 - $span * $k / 4.0) / $fs_us * 100.0}]]\n"
    }
    append transfer "\n\n"
    append residual "\n\n"
}
spit $plots_dir/transfer.dat $transfer
spit $plots_dir/nonlinearity.dat $residual

# Pressure ticks from the clamped-plate sensor model: CX(p) = CR artanh(sqrt(u)) / sqrt(u),
# u = p / 1.6444 atm.
set ticks {}
foreach p {0 0.4 0.8 1.2 1.6} {
    set u [expr {$p / 1.6444}]
    if {$u == 0} {
        set dc 0.0
    } else {
        set r [expr {sqrt($u)}]
        set dc [expr {$cr_pf * (0.5 * log((1 + $r) / (1 - $r)) / $r - 1)}]
    }
    lappend ticks "\"$p\" [format %.4f $dc]"
}

set lines {}
set index 0
foreach corner $corners {
    lappend lines "'$plots_dir/transfer.dat' index $index with linespoints [style $corner] title '$corner'"
    incr index
}
lappend lines "5 + $fs_us * x / 0.29 with lines lc rgb '#808080' dt 2 title 'tau = 5 us + 17.5 us dC / 0.29 pF'"
plot transfer [join [list \
    "set xlabel 'dC = CX - CR (pF)'" \
    "set ylabel 'pulse width (us)'" \
    "set x2label 'pressure (atm), clamped-plate sensor model'" \
    "set x2tics ([join $ticks {, }])" \
    "set xtics nomirror" \
    "set xrange \[-0.01:0.30\]" \
    "set x2range \[-0.01:0.30\]" \
    "set yrange \[0:26\]" \
    [footnote "CI run of $commit, nl bench, five settled points a corner; $netlist"] \
    "plot [join $lines {, }]"] \n]

set lines {}
set index 0
foreach corner $corners {
    lappend lines "'$plots_dir/nonlinearity.dat' index $index with linespoints [style $corner] title '$corner'"
    incr index
}
plot nonlinearity [join [list \
    "set xlabel 'dC (pF)'" \
    "set ylabel 'width less the end-point line (% FS)'" \
    "set xrange \[-0.01:0.30\]" \
    "set yrange \[-1.1:1.1\]" \
    "set arrow from graph 0, first 1 to graph 1, first 1 nohead lc rgb '#000000' dt 3" \
    "set arrow from graph 0, first -1 to graph 1, first -1 nohead lc rgb '#000000' dt 3" \
    "set arrow from graph 0, first 0.3 to graph 1, first 0.3 nohead lc rgb '#808080' dt 3" \
    "set arrow from graph 0, first -0.3 to graph 1, first -0.3 nohead lc rgb '#808080' dt 3" \
    "set label 'limit +-1 % FS' at graph 0.75, first 0.93" \
    "set label 'stretch +-0.3 % FS' at graph 0.75, first 0.23 tc rgb '#808080'" \
    [footnote "CI run of $commit, nl bench; $netlist"] \
    "plot [join $lines {, }]"] \n]

# ---- temperature (temp bench, dC = 0.15 pF) ----

# The ends and 27 C must be there; -10 and 55 C are drawn where the run has them.
set folders [lmap corner $corners {file join $spec temp $corner}]
set netlist [bench_netlist $folders]
set data ""
foreach corner $corners folder $folders {
    set temperatures {}
    foreach path [glob -nocomplain -directory $folder temp_*.txt temp_*.widths] {
        regexp {temp_(-?\d+)\.} [file tail $path] -> t
        lappend temperatures $t
    }
    set temperatures [lsort -integer -unique $temperatures]
    foreach t {-40 27 85} {
        if {$t ni $temperatures} { fail "no temp_$t.txt or temp_$t.widths in $folder" }
    }
    set reference [settled $folder temp_27]
    append data "# $corner: temperature (C), width change against 27 C (% FS); 27 C: [format %.4f $reference] us\n"
    foreach t $temperatures {
        append data "$t [format %.5f [expr {([settled $folder temp_$t] - $reference) / $fs_us * 100.0}]]\n"
    }
    append data "\n\n"
}
spit $plots_dir/temperature.dat $data
set lines {}
set index 0
foreach corner $corners {
    lappend lines "'$plots_dir/temperature.dat' index $index with linespoints [style $corner] title '$corner process and supply'"
    incr index
}
plot temperature [join [list \
    "set xlabel 'temperature (C)'" \
    "set ylabel 'width change against 27 C (% FS)'" \
    "set xrange \[-45:90\]" \
    "set yrange \[-1.7:1.7\]" \
    "set arrow from graph 0, first 1.5 to graph 1, first 1.5 nohead lc rgb '#000000' dt 3" \
    "set arrow from graph 0, first -1.5 to graph 1, first -1.5 nohead lc rgb '#000000' dt 3" \
    "set arrow from graph 0, first 0.5 to graph 1, first 0.5 nohead lc rgb '#808080' dt 3" \
    "set arrow from graph 0, first -0.5 to graph 1, first -0.5 nohead lc rgb '#808080' dt 3" \
    "set label 'limit' at graph 0.9, first 1.4" \
    "set label 'stretch' at graph 0.9, first 0.4 tc rgb '#808080'" \
    [footnote "CI run of $commit, temp bench, dC = 0.15 pF, typical codes; $netlist"] \
    "plot [join $lines {, }]"] \n]

# ---- supply (supply bench, dC = 0 and 0.29 pF) ----

set folders [lmap corner $corners {file join $spec supply $corner}]
set netlist [bench_netlist $folders]
set data ""
set lines {}
set index 0
foreach corner $corners folder $folders {
    foreach dc {0 0.29e-12} label {0 0.29} dash {1 2} {
        set low [settled $folder supply_${dc}_1.62]
        set high [settled $folder supply_${dc}_1.98]
        append data "# $corner, dC = $label pF: VDD (V), width change against 1.62 V (% FS); 1.62 V: [format %.4f $low] us\n"
        append data "1.62 0\n1.98 [format %.5f [expr {($high - $low) / $fs_us * 100.0}]]\n\n\n"
        lappend lines "'$plots_dir/supply.dat' index $index with linespoints [style $corner] dt $dash title '$corner, dC = $label pF'"
        incr index
    }
}
spit $plots_dir/supply.dat $data
plot supply [join [list \
    "set xlabel 'VDD (V)'" \
    "set ylabel 'width change against 1.62 V (% FS)'" \
    "set xrange \[1.60:2.00\]" \
    "set yrange \[-0.6:0.6\]" \
    "set key bottom right box opaque" \
    "set arrow from graph 0, first 0.5 to graph 1, first 0.5 nohead lc rgb '#000000' dt 3" \
    "set arrow from graph 0, first -0.5 to graph 1, first -0.5 nohead lc rgb '#000000' dt 3" \
    "set label 'limit +-0.5 % FS' at graph 0.75, first 0.45" \
    [footnote "CI run of $commit, supply bench at each corner's process and temperature; $netlist"] \
    "plot [join $lines {, }]"] \n]

# ---- trim steps (trim bench) ----

set gains {0 1 7 8 9 14 15}
set offsets {0 1 15 16 17 30 31}
set folders [lmap corner $corners {file join $trim $corner}]
set netlist [bench_netlist $folders]
set gain ""
set offset ""
foreach corner $corners folder $folders {
    set figures [figures_of $folder]
    set im8 [figure $figures $folder im_gt8_na]
    append gain "# $corner: GT, span change against GT = 8 (%), as IM(8)/IM(GT) - 1\n"
    foreach code $gains {
        append gain "$code [format %.4f [expr {100.0 * ($im8 / [figure $figures $folder im_gt${code}_na] - 1)}]]\n"
    }
    append gain "\n\n"

    # IM of the OT sweep comes from Iped(16) and their printed ratio
    set iped16 [figure $figures $folder iped_ot16_na]
    set im [expr {$iped16 / [figure $figures $folder iped_over_im]}]
    append offset "# $corner: OT, pedestal change against OT = 16 (% FS), as 12.5 us (Iped(OT) - Iped(16)) / IM\n"
    foreach code $offsets {
        set step [expr {12.5 * ([figure $figures $folder iped_ot${code}_na] - $iped16) / $im / $fs_us * 100.0}]
        append offset "$code [format %.4f $step]\n"
    }
    append offset "\n\n"
}
spit $plots_dir/trim_gain.dat $gain
spit $plots_dir/trim_offset.dat $offset
set left {}
set right {}
set index 0
foreach corner $corners {
    lappend left "'$plots_dir/trim_gain.dat' index $index with points [style $corner] title '$corner'"
    lappend right "'$plots_dir/trim_offset.dat' index $index with points [style $corner] title '$corner'"
    incr index
}
lappend left "-1.5 * (x - 8) with lines lc rgb '#808080' dt 2 title '-1.5 % a code'"
lappend right "1.5 * (x - 16) with lines lc rgb '#808080' dt 2 title '+1.5 % FS a code'"
plot trim [join [list \
    "set multiplot layout 1, 2" \
    "set key top right box opaque" \
    "set xlabel 'gain trim GT'" \
    "set ylabel 'span change against GT = 8 (%)'" \
    "set xrange \[-0.5:15.5\]" \
    "set yrange \[-14:14\]" \
    "set xtics 0, 2, 15" \
    [footnote "trim bench, $trimcommit (mdac and pdac as in the CI run), summing nodes held at 0.5 V; $netlist"] \
    "plot [join $left {, }]" \
    "unset label 99" \
    "set key top left box opaque" \
    "set xlabel 'offset trim OT'" \
    "set ylabel 'pedestal change against OT = 16 (% FS)'" \
    "set xrange \[-1:32\]" \
    "set yrange \[-28:28\]" \
    "set xtics 0, 4, 31" \
    "plot [join $right {, }]" \
    "unset multiplot"] \n]

# ---- drawing ----

foreach {name script} $queue {
    draw $name $script
}
