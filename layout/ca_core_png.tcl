# ============================================================================
# ca_core_png.tcl -- picture of the drawn core for the layout datasheet
# ============================================================================

#   tclsh layout/ca_core_png.tcl ?GDS? ?PNG? ?WIDTH?

set gds_file [expr {$argc > 0 ? [lindex $argv 0] : "build/layout/ca_core.gds"}]
set png_file [expr {$argc > 1 ? [lindex $argv 1] : "doc/layout_ca_core.png"}]
set width    [expr {$argc > 2 ? [lindex $argv 2] : 900}]
set top      ca_core

# Layers in drawing order: GDS layer/datatype and colour
set layers {
    64/20 {236 232 204}
    65/20 {150 200 150}
    65/44 {170 210 170}
    66/20 {200  70  60}
    68/20 { 60  80 220}
    69/20 {190  60 190}
    70/20 {  0 150 150}
    89/44 {230 130  30}
}
set background {255 255 255}

# ----------------------------------------------------------------------------
# GDS reading
# ----------------------------------------------------------------------------
# Structures hold boundaries {layer points} and references {name strans angle
# x y}; text, paths and arrays are not drawn by the core script.

proc read_gds {file} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle

    set structures [dict create]
    set name ""
    set element ""
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucuc length record type
        if {$length < 4} break
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- $record {
            3 {
                set ::metres_per_unit [real8 [string range $body 8 15]]
            }
            6 {
                set name [string trimright $body "\0"]
                dict set structures $name {}
            }
            8 { set element [dict create kind boundary] }
            10 { set element [dict create kind sref strans 0 angle 0] }
            9 - 12 - 21 - 45 { set element [dict create kind skip] }
            11 { error "ca_core_png.tcl: arrays are not drawn" }
            13 { binary scan $body S layer; dict set element layer $layer }
            14 { binary scan $body S datatype; dict set element datatype $datatype }
            18 { dict set element sname [string trimright $body "\0"] }
            26 { binary scan $body Su strans; dict set element strans $strans }
            28 { dict set element angle [real8 $body] }
            16 {
                binary scan $body I* values
                dict set element xy $values
            }
            17 {
                if {$element ne "" && [dict get $element kind] ne "skip"} {
                    dict lappend structures $name $element
                }
                set element ""
            }
            4 break
        }
    }
    return $structures
}

# GDS eight-byte real: sign, base-16 exponent excess 64, 56-bit mantissa
proc real8 {bytes} {
    binary scan $bytes cuc7 head mantissa
    set value 0.0
    foreach byte [lreverse $mantissa] { set value [expr {($value + $byte) / 256.0}] }
    set value [expr {$value * 16.0 ** (($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------
# A transform is {a b c d e f}: x' = a x + b y + e, y' = c x + d y + f.

proc compose {outer inner} {
    lassign $outer a1 b1 c1 d1 e1 f1
    lassign $inner a2 b2 c2 d2 e2 f2
    return [list [expr {$a1 * $a2 + $b1 * $c2}] [expr {$a1 * $b2 + $b1 * $d2}] \
                 [expr {$c1 * $a2 + $d1 * $c2}] [expr {$c1 * $b2 + $d1 * $d2}] \
                 [expr {$a1 * $e2 + $b1 * $f2 + $e1}] [expr {$c1 * $e2 + $d1 * $f2 + $f1}]]
}

proc flatten {structures name transform} {
    global shapes
    foreach element [dict get $structures $name] {
        set xy [dict get $element xy]
        if {[dict get $element kind] eq "boundary"} {
            set key [dict get $element layer]/[dict get $element datatype]
            lassign $transform a b c d e f
            set points {}
            foreach {x y} [lrange $xy 0 end-2] {
                lappend points [expr {$a * $x + $b * $y + $e}] [expr {$c * $x + $d * $y + $f}]
            }
            dict lappend shapes $key $points
        } else {
            set turns [expr {round([dict get $element angle] / 90.0) % 4}]
            set cos [lindex {1 0 -1 0} $turns]
            set sin [lindex {0 1 0 -1} $turns]
            set flip [expr {[dict get $element strans] & 0x8000 ? -1 : 1}]
            lassign $xy x y
            set local [list $cos [expr {-$sin * $flip}] $sin [expr {$cos * $flip}] $x $y]
            flatten $structures [dict get $element sname] [compose $transform $local]
        }
    }
}

# ----------------------------------------------------------------------------
# Raster
# ----------------------------------------------------------------------------
# Each image row is a byte string; a shape is filled by scanlines through the
# pixel centres, and anything thinner than a pixel still gets one.

proc fill {points colour} {
    global image scale x0 y0 columns lines
    set pixel [binary format c3 $colour]
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs [expr {($x - $x0) * $scale}]
        lappend ys [expr {$lines - ($y - $y0) * $scale}]
    }
    set row1 [expr {max(0, int(floor([tcl::mathfunc::min {*}$ys])))}]
    set row2 [expr {min($lines - 1, int(floor([tcl::mathfunc::max {*}$ys])))}]
    set rectangle [expr {[llength $points] == 8}]
    for {set row $row1} {$row <= $row2} {incr row} {
        set centre [expr {$row + 0.5}]
        if {$rectangle} {
            set spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        } else {
            set cuts {}
            set count [llength $xs]
            for {set i 0} {$i < $count} {incr i} {
                set j [expr {($i + 1) % $count}]
                set ya [lindex $ys $i]
                set yb [lindex $ys $j]
                if {($ya <= $centre) != ($yb <= $centre)} {
                    set xa [lindex $xs $i]
                    set xb [lindex $xs $j]
                    lappend cuts [expr {$xa + ($centre - $ya) * ($xb - $xa) / ($yb - $ya)}]
                }
            }
            set spans [lsort -real $cuts]
        }
        foreach {left right} $spans {
            set column1 [expr {max(0, int(round($left)))}]
            set column2 [expr {min($columns - 1, max($column1, int(round($right)) - 1))}]
            set run [string repeat $pixel [expr {$column2 - $column1 + 1}]]
            lset image $row [string replace [lindex $image $row] \
                [expr {3 * $column1}] [expr {3 * $column2 + 2}] $run]
        }
    }
}

proc write_png {file} {
    global image columns lines
    set raw ""
    foreach row $image { append raw \0 $row }
    set header [binary format IIccccc $columns $lines 8 2 0 0 0]
    set handle [open $file wb]
    puts -nonewline $handle [binary format c8 {137 80 78 71 13 10 26 10}]
    foreach {type body} [list IHDR $header IDAT [zlib compress $raw 9] IEND ""] {
        puts -nonewline $handle [binary format I [string length $body]]
        puts -nonewline $handle $type$body
        puts -nonewline $handle [binary format I [zlib crc32 $type$body]]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

set structures [read_gds $gds_file]
if {![dict exists $structures $top]} { error "ca_core_png.tcl: no cell $top in $gds_file" }
set shapes [dict create]
flatten $structures $top {1 0 0 1 0 0}

set xs {}
set ys {}
dict for {key list} $shapes {
    if {![dict exists $layers $key]} continue
    foreach points $list {
        foreach {x y} $points { lappend xs $x; lappend ys $y }
    }
}
set margin [expr {2e-6 / $metres_per_unit}]
set x0 [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
set y0 [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
set span_x [expr {[tcl::mathfunc::max {*}$xs] + $margin - $x0}]
set span_y [expr {[tcl::mathfunc::max {*}$ys] + $margin - $y0}]
set scale [expr {double($width) / $span_x}]
set columns $width
set lines [expr {int(ceil($span_y * $scale))}]

set blank [string repeat [binary format c3 $background] $columns]
set image [lrepeat $lines $blank]
dict for {key colour} $layers {
    if {![dict exists $shapes $key]} continue
    foreach points [dict get $shapes $key] { fill $points $colour }
}

write_png $png_file
puts [format "ca_core_png.tcl: %s, %d x %d px, %.1f x %.1f um" $png_file $columns $lines \
    [expr {$span_x * $metres_per_unit * 1e6}] [expr {$span_y * $metres_per_unit * 1e6}]]
