# ------------------------------------------------------------------------------------------------
# plots.tcl  datasheet curves from recorded runs
# ------------------------------------------------------------------------------------------------

#   tclsh tools/plots.tcl -spec DIR -commit HASH -trim DIR -trimcommit HASH \
#       [-sweep DIR -sweepcommit HASH]
#
# -spec is a signoff spec folder (nl, temp and supply, one folder a corner) and -trim the trim
# bench's folder of a `signoff sim` run. A corner folder holds the wrdata files, or the pulse
# lists that `pwmeas.tcl widths` made of them (NAME.widths), and cells.spice or a one-line file
# named source that says how ca_core was simulated. -sweep is the folder that `make sweep` writes
# (model_CORNER.txt), and the model's plots are drawn only when it is given. Writes
# build/plots/*.dat and *.gp and doc/*.png.

source [file join [file dirname [info script]] pwmeas.tcl]
source [file join [file dirname [info script]] textfile.tcl]

set corners {tt slow fast}
set colors  {tt "#1f4e9a" slow "#2a8a3e" fast "#c0392b"}
set fs_us   17.5
set cr_pf   0.19

proc fail {message} {
    puts stderr "Error: plots: $message"
    exit 1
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

set options {-spec "" -commit "" -trim "" -trimcommit "" -sweep "" -sweepcommit ""}
set usage "plots.tcl -spec DIR -commit HASH -trim DIR -trimcommit HASH \[-sweep DIR -sweepcommit HASH\]"
if {[llength $argv] % 2} { fail "usage: $usage" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { fail "unknown option $key" }
    dict set options $key $value
}
dict for {key value} $options {
    if {$value eq "" && $key ni {-sweep -sweepcommit}} { fail "$key is missing" }
}
set spec [dict get $options -spec]
set commit [dict get $options -commit]
set trim [dict get $options -trim]
set trimcommit [dict get $options -trimcommit]
set sweep [dict get $options -sweep]
set sweepcommit [dict get $options -sweepcommit]
if {($sweep eq "") != ($sweepcommit eq "")} { fail "-sweep and -sweepcommit must be given together" }
foreach folder [list $spec $trim] {
    if {![file isdirectory $folder]} { fail "no folder $folder" }
}
if {$sweep ne "" && ![file isdirectory $sweep]} { fail "no folder $sweep" }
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

# ---- model sweep (make sweep) ----

set clip_us 25.0

# Pressure at which the clamped-plate sensor model gives dC, by bisection.
proc pressure_at {dc} {
    global cr_pf
    set low 0.0
    set high 1.6443
    for {set k 0} {$k < 60} {incr k} {
        set p [expr {($low + $high) / 2.0}]
        set r [expr {sqrt($p / 1.6444)}]
        if {$cr_pf * (0.5 * log((1 + $r) / (1 - $r)) / $r - 1) < $dc} { set low $p } else { set high $p }
    }
    return [expr {($low + $high) / 2.0}]
}

# Points of one corner's model_CORNER.txt as a dict {OT GT} -> pressure -> width in us, or
# over-range where an EQ pulse fell in the last four periods. Every pair the plots use must cover
# the whole grid, and every other point must have settled within 1 ns, as the sweep requires.
proc sweep_points {folder corner pairs grid} {
    set path [file join $folder model_$corner.txt]
    set lines [split [slurp $path] "\n"]
    if {![string match "# capwidth_model at $corner parameters *" [lindex $lines 0]]} {
        fail "$path does not begin with the sweep's header for $corner"
    }
    set points {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} { fail "$path line $number does not hold nine fields: '$line'" }
        foreach value $fields {
            if {![string is double -strict $value]} { fail "$path line $number is not numeric: '$line'" }
        }
        lassign $fields pressure cx dc ot gt width settle periods equalised
        foreach value [list $ot $gt $periods $equalised] {
            if {![string is integer -strict $value]} { fail "$path line $number has a fractional count: '$line'" }
        }
        set pair [list $ot $gt]
        set key [format %.2f $pressure]
        if {[dict exists $points $pair $key]} { fail "$path line $number repeats OT $ot, GT $gt at $key atm" }
        if {$equalised > 0} {
            dict set points $pair $key over-range
        } elseif {$settle > 1.0} {
            fail "$path line $number has not settled ($settle ns over two periods)"
        } else {
            dict set points $pair $key $width
        }
    }
    foreach pair $pairs {
        foreach pressure $grid {
            if {![dict exists $points $pair $pressure]} {
                fail "$path has no point at OT [lindex $pair 0], GT [lindex $pair 1] and $pressure atm"
            }
        }
    }
    return $points
}

# One block a curve, with the settled width in the second column and, at an over-range point, the
# clip in the third. The second flag is 1 where the curve has an over-range point.
proc sweep_block {points pair grid title} {
    global clip_us
    set block "# $title: pressure (atm), settled width (us), over-range mark at the clip (us)\n"
    set clipped 0
    foreach pressure $grid {
        set width [dict get $points $pair $pressure]
        if {$width eq "over-range"} {
            append block "$pressure NaN $clip_us\n"
            set clipped 1
        } else {
            append block "$pressure [format %.4f $width] NaN\n"
        }
    }
    return [list "$block\n\n" $clipped]
}

# A curve and, where it has any, its over-range marks.
proc sweep_curve {dat index clipped corner dash title} {
    global colors
    set curve "'$dat' index $index using 1:2 with lines lc rgb '[dict get $colors $corner]' lw 2 dt $dash"
    if {$title eq ""} { append curve " notitle" } else { append curve " title '$title'" }
    if {$clipped} {
        append curve ", '$dat' index $index using 1:3 with points lc rgb '[dict get $colors $corner]' pt 2 ps 1.5 lw 2 notitle"
    }
    return $curve
}

if {$sweep eq ""} {
    puts "plots: no -sweep given, so model_transfer and model_trim are not drawn"
} else {
    set pairs {{16 8} {0 8} {31 8} {16 0} {16 15}}
    set grid {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend grid [format %.2f [expr {$k * 0.05}]]
    }
    set transfer ""
    set trims ""
    set transfer_lines {}
    set left {}
    set right {}
    set any_left 0
    set any_right 0
    set index 0
    foreach corner $corners {
        set points [sweep_points $sweep $corner $pairs $grid]
        lassign [sweep_block $points {16 8} $grid "$corner, OT = 16, GT = 8"] block clipped
        append transfer $block
        lappend transfer_lines [sweep_curve $plots_dir/model_transfer.dat [llength $transfer_lines] $clipped $corner 1 $corner]
        foreach pair [lrange $pairs 1 end] dash {1 2 1 2} {
            lassign $pair ot gt
            lassign [sweep_block $points $pair $grid "$corner, OT = $ot, GT = $gt"] block clipped
            append trims $block
            if {$gt == 8} {
                lappend left [sweep_curve $plots_dir/model_trim.dat $index $clipped $corner $dash ""]
                set any_left [expr {$any_left || $clipped}]
            } else {
                lappend right [sweep_curve $plots_dir/model_trim.dat $index $clipped $corner $dash ""]
                set any_right [expr {$any_right || $clipped}]
            }
            incr index
        }
    }
    spit $plots_dir/model_transfer.dat $transfer
    spit $plots_dir/model_trim.dat $trims

    # The key names the corners by colour and the codes by dash.
    foreach corner $corners {
        lappend left "keyentry with lines lc rgb '[dict get $colors $corner]' lw 2 title '$corner'"
        lappend right "keyentry with lines lc rgb '[dict get $colors $corner]' lw 2 title '$corner'"
    }
    foreach code {0 31} dash {1 2} {
        lappend left "keyentry with lines lc rgb '#000000' lw 2 dt $dash title 'OT = $code'"
    }
    foreach code {0 15} dash {1 2} {
        lappend right "keyentry with lines lc rgb '#000000' lw 2 dt $dash title 'GT = $code'"
    }
    set mark "keyentry with points lc rgb '#000000' pt 2 ps 1.5 lw 2 title 'over-range'"
    if {$any_left} { lappend left $mark }
    if {$any_right} { lappend right $mark }

    set ticks {}
    foreach dc {0 0.05 0.1 0.15 0.2 0.29} {
        lappend ticks "\"$dc\" [format %.4f [pressure_at $dc]]"
    }
    set row_atm [format %.4f [pressure_at 0.15]]
    set model "capwidth_model with the block benches' parameters"

    plot model_transfer [join [list \
        "set xlabel 'pressure (atm), clamped-plate sensor model'" \
        "set ylabel 'pulse width (us)'" \
        "set x2label 'dC = CX - CR (pF)'" \
        "set x2tics ([join $ticks {, }])" \
        "set xtics nomirror" \
        "set xrange \[0:1.6\]" \
        "set x2range \[0:1.6\]" \
        "set yrange \[0:26\]" \
        "set arrow from graph 0, first $clip_us to graph 1, first $clip_us nohead lc rgb '#000000' dt 3" \
        "set label 'clip at the CK rise (T/2)' at graph 0.03, first 24.0" \
        "set arrow from first $row_atm, graph 0 to first $row_atm, graph 1 nohead lc rgb '#808080' dt 3" \
        "set label 'model row, dC = 0.15 pF' at first $row_atm, graph 0.06 right offset -0.5, 0 tc rgb '#808080'" \
        "set key at graph 0.03, graph 0.85 left top box opaque" \
        [footnote "make sweep on $sweepcommit at OT = 16, GT = 8; $model (model)"] \
        "plot [join $transfer_lines {, }]"] \n]

    plot model_trim [join [list \
        "set multiplot layout 1, 2" \
        "set key top left box opaque font ',8'" \
        "set xlabel 'pressure (atm)'" \
        "set ylabel 'pulse width (us)'" \
        "set xrange \[0:1.6\]" \
        "set yrange \[0:27\]" \
        "set xtics 0, 0.4, 1.6" \
        "set arrow from graph 0, first $clip_us to graph 1, first $clip_us nohead lc rgb '#000000' dt 3" \
        "set title 'offset trim ends, GT = 8'" \
        [footnote "make sweep on $sweepcommit; $model (model, not transistors)"] \
        "plot [join $left {, }]" \
        "unset label 99" \
        "set title 'gain trim ends, OT = 16'" \
        "plot [join $right {, }]" \
        "unset multiplot"] \n]
}

# ---- drawing ----

foreach {name script} $queue {
    draw $name $script
}
