# ============================================================================
# ca_core.tcl -- netlist-driven layout of the integrating core
# ============================================================================

# Run by Magic in batch from the project root (make layout); writes
# build/layout/ca_core.gds. Only the tables below (matched groups, the
# switches beside them, commutated nets and pairs) follow the netlist by hand.

set top  ca_core
set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout]
file mkdir [file join $out cells]

# ----------------------------------------------------------------------------
# Matched groups
# ----------------------------------------------------------------------------
# One row each, in common-centroid order, with a dummy at both ends. Each
# entry is a group name and its classes; a class is a glob on the flattened
# instance path, and every class should hold the same number of devices.

set matched {
    mirror  {XCA/XMP1* XCA/XMP2* XCA/XMP3* XCA/XMP4*}
    sink    {XCA/XMS1*  XCA/XMS2*}
    inbias  {XCA/XINX/XIS* XCA/XINR/XIS*}
    cgate   {XCA/XINX/XCG  XCA/XINR/XCG}
    inret   {XCA/XINX/XIR* XCA/XINR/XIR*}
    boost   {XCA/XINX/XBI  XCA/XINR/XBI}
    bload   {XCA/XINX/XBL  XCA/XINR/XBL}
}

# Devices placed outside a group's dummies, left and right
# Every switch that commutates a drain stands beside the devices it serves,
# and the return sources' row follows the common-gate row. The commutated
# drains then stay short, and the long wires belong to DP, DN and the
# cascode sources, which hold their voltage across a CK edge.
set beside {
    mirror  {{XCA/XWP4D XCA/XWP4O XCA/XWP3O XCA/XWP3D XCA/XWP2D XCA/XWP2O XCA/XWP1O XCA/XWP1D} {}}
    sink    {{XCA/XWS2P XCA/XWS2N XCA/XWS1N XCA/XWS1P} {}}
    cgate   {{XCA/XMXP XCA/XMXN} {XCA/XMRN XCA/XMRP}}
}

# Commutated nets: nearest tracks, and joined on metal3 beside their devices
set local {XCA/dx XCA/dr XCA/mp1 XCA/mp2 XCA/mp3 XCA/mp4 XCA/ms1 XCA/ms2}

# Capacitor pairs that share a row, without dummies
set paired {
    ci      {XCI1 XCI2}
    comp    {XCA/XINX/XCC XCA/XINR/XCC}
    cmcomp  {XCM/XCCP XCM/XCCN}
}

# ----------------------------------------------------------------------------
# Dimensions (internal units of 5 nm)
# ----------------------------------------------------------------------------

set grid_um     0.005
set pitch       320 ;# track and spine pitch, 1.6 um
set track_w     64
set strap_w     40
set cap_strap_w 80
set margin      200 ;# channel edge to first track
set row_gap     400 ;# row to channel
set dev_gap     300 ;# device to device, clears nwell spacing
set row_max     40000 ;# 200 um before a free row wraps

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

proc read_subckts {files} {
    set subckts [dict create]
    foreach file $files {
        set handle [open $file]
        set lines {}
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            regsub {[;$].*$} $line {} line
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+" && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle

        set name ""
        foreach line $lines {
            set words [regexp -inline -all {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                set name [string tolower [lindex $words 1]]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0 && [string tolower $word] ne "params:"} {
                        lappend ports $word
                    }
                }
                dict set subckts $name ports $ports
                dict set subckts $name instances {}
            } elseif {$head eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index $head 0] eq "x"} {
                set nodes {}
                set params [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                        dict set params [string tolower $key] $value
                    } else {
                        lappend nodes $word
                    }
                }
                set model [string tolower [lindex $nodes end]]
                set instance [list [lindex $words 0] [lrange $nodes 0 end-1] $model $params]
                dict with subckts $name { lappend instances $instance }
            } elseif {$name ne "" && [string index $head 0] ne "."} {
                dict with subckts $name { lappend instances [list [lindex $words 0] {} "" {}] }
            }
        }
    }
    return $subckts
}

proc flatten {subckts name prefix netmap} {
    set devices {}
    foreach instance [dict get $subckts $name instances] {
        lassign $instance inst nodes model params
        if {$model eq ""} { error "ca_core.tcl: only X elements are drawn, found $inst in $name" }
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict create]
            foreach port [dict get $subckts $model ports] net $nets {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subckts $model $prefix$inst/ $inner]
        } elseif {[dict exists $params m] && [dict get $params m] > 1} {
            # a kit device with m: one drawn copy a unit, merged again by LVS
            for {set unit 1} {$unit <= [dict get $params m]} {incr unit} {
                lappend devices [list $prefix${inst}_m$unit $model $nets [dict remove $params m]]
            }
        } else {
            lappend devices [list $prefix$inst $model $nets $params]
        }
    }
    return $devices
}

proc device_kind {model} {
    switch -glob -- $model {
        *__nfet_*   { return nmos }
        *__pfet_*   { return pmos }
        *cap_mim_*  { return cap }
        *res_high_po* { return res }
    }
    error "ca_core.tcl: no generator for model $model"
}

# ----------------------------------------------------------------------------
# Device generators
# ----------------------------------------------------------------------------

proc spice_value {text} {
    if {[regexp -nocase {^([-+0-9.eE]+)u$} $text -> number]} { return $number }
    return $text
}

# Generator call of a device: cell name and parameter list
proc generator {model params} {
    set w [spice_value [dict get $params w]]
    set l [spice_value [dict get $params l]]
    switch [device_kind $model] {
        nmos - pmos {
            set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            return [list $model [list w $w l $l nf $nf m 1 guard 1 topc 0 botc 1 \
                viasrc 0 viadrn 0 viagate 0]]
        }
        cap {
            return [list $model [list w $w l $l nx 1 ny 1]]
        }
        res {
            # the kit names high-po resistors by width
            set suffix [string map {. p} [format %.2f $w]]
            return [list ${model}_$suffix [list l $l guard 1]]
        }
    }
}

proc read_mag {file} {
    set rects [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set rects FIXED_BBOX [list [list $x1 $y1 $x2 $y2]]
        }
    }
    close $handle
    return $rects
}

proc rects_of {rects layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} { lappend found {*}[dict get $rects $layer] }
    }
    return $found
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Terminals of a generated cell, in the cell's own coordinates: a list of
# {role x y direction layer}. Roles are d, g, s, b (MOS), top, bottom (MIM)
# and a, b, sub (resistor).
proc terminals {kind rects} {
    set found {}
    switch $kind {
        nmos - pmos {
            set index 0
            foreach rect [lsort -integer -index 0 [rects_of $rects {ndiffc pdiffc}]] {
                lassign $rect x1 y1 x2 y2
                set role [expr {$index % 2 ? "d" : "s"}]
                lappend found [list $role [expr {($x1 + $x2) / 2}] [expr {$y2 - 17}] up li]
                incr index
            }
            foreach rect [rects_of $rects polycont] {
                lassign [centre $rect] x y
                lappend found [list g $x $y down li]
            }
            lappend found [ring_corner $rects b]
        }
        cap {
            lassign [lindex [rects_of $rects mimcapcontact] 0] x1 y1 x2 y2
            lappend found [list top [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] up m4]
            lassign [lindex [rects_of $rects via3] 0] x1 y1 x2 y2
            lappend found [list bottom [expr {($x1 + $x2) / 2}] $y2 up m4]
        }
        res {
            set contacts [lsort -integer -index 1 [rects_of $rects viali]]
            lassign [lindex $contacts end] x1 y1 x2 y2
            lappend found [list a [expr {($x1 + $x2) / 2}] $y2 up m1]
            lassign [lindex $contacts 0] x1 y1 x2 y2
            lappend found [list b [expr {($x1 + $x2) / 2}] $y1 down m1]
            lappend found [ring_corner $rects sub]
        }
    }
    return $found
}

# Top-left corner of a guard ring, where a contact fits on its local interconnect
proc ring_corner {rects role} {
    set ring [rects_of $rects {psubdiffcont nsubdiffcont}]
    set left [lindex [lsort -integer -index 0 $ring] 0]
    set upper [lindex [lsort -integer -index 3 $ring] end]
    return [list $role [lindex [centre $left] 0] [lindex [centre $upper] 1] up li]
}

# Generates each distinct device once and keeps its geometry
proc prototype {model params} {
    global out prototypes
    lassign [generator $model $params] gencell genparams
    set key [list $gencell $genparams]
    if {[dict exists $prototypes $key]} { return [dict get $prototypes $key] }

    set before [cellname list children $::top]
    box values -400000 -400000 -400000 -400000
    magic::gencell sky130::$gencell scratch {*}$genparams
    set cell ""
    foreach child [cellname list children $::top] {
        if {[lsearch -exact $before $child] < 0} { set cell $child }
    }
    select cell scratch
    delete
    select clear

    # save by bare name, since a path in save would rename the cell
    set here [pwd]
    cd [file join $out cells]
    load $cell
    save $cell
    load $::top
    cd $here

    set rects [read_mag [file join $out cells $cell.mag]]
    set xs {}
    set ys {}
    dict for {layer list} $rects {
        if {$layer in {checkpaint FIXED_BBOX properties}} continue
        foreach rect $list {
            lappend xs [lindex $rect 0] [lindex $rect 2]
            lappend ys [lindex $rect 1] [lindex $rect 3]
        }
    }
    set extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                     [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    set proto [dict create cell $cell extent $extent \
        fixed [lindex [dict get $rects FIXED_BBOX] 0] \
        terminals [terminals [device_kind $model] $rects]]
    dict set prototypes $key $proto
    return $proto
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
               [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x - $half + $size}] [expr {$y - $half + $size}]
}

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

set subckts [read_subckts [lsort [glob -directory [file join $root spice] *.spice]]]
if {![dict exists $subckts ca_core]} { error "ca_core.tcl: no subcircuit ca_core in spice/" }
set ports [dict get $subckts ca_core ports]
set portmap [dict create]
foreach port $ports { dict set portmap $port $port }
set devices [flatten $subckts ca_core "" $portmap]
puts "ca_core.tcl: [llength $devices] devices from the netlist"

# The body net of each kind, for dummies
foreach device $devices {
    lassign $device path model nets params
    set kind [device_kind $model]
    if {$kind in {nmos pmos}} { set body($kind) [lindex $nets 3] }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A row is a list of placed devices {name model nets params}. Dummies take the
# size of their neighbour and have every terminal on the body net, so LVS drops
# them.

proc centroid_order {classes} {
    set k [llength $classes]
    set n [llength [lindex $classes 0]]
    set half {}
    for {set i 0} {$i < $n / 2} {incr i} {
        set sweep {}
        for {set j 0} {$j < $k} {incr j} { lappend sweep $j }
        if {$i % 2} { set sweep [lreverse $sweep] }
        lappend half {*}$sweep
    }
    set middle {}
    if {$n % 2} {
        for {set j 0} {$j < $k} {incr j} { lappend middle $j }
    }
    set labels [concat $half $middle [lreverse $half]]
    foreach j [lsort -unique $labels] { set next($j) 0 }
    set order {}
    foreach j $labels {
        lappend order [lindex $classes $j $next($j)]
        incr next($j)
    }
    return $order
}

proc dummy_of {device} {
    global body
    lassign $device path model nets params
    set net $body([device_kind $model])
    return [list DUMMY_$path $model [list $net $net $net $net] $params]
}

set rows {}
set used [dict create]

foreach {group patterns} $matched {
    set classes {}
    foreach pattern $patterns {
        set members {}
        foreach device $devices {
            set path [lindex $device 0]
            if {[string match $pattern $path] && ![dict exists $used $path]} {
                lappend members $device
                dict set used $path 1
            }
        }
        if {[llength $members] > 0} { lappend classes [lsort -dictionary -index 0 $members] }
    }
    if {[llength $classes] == 0} continue
    set counts [lsort -unique [lmap class $classes {llength $class}]]
    if {[llength $counts] > 1} {
        puts "ca_core.tcl: group $group has classes of unequal size $counts, interleaved"
        set order {}
        for {set i 0} {$i < [lindex $counts end]} {incr i} {
            foreach class $classes {
                if {$i < [llength $class]} { lappend order [lindex $class $i] }
            }
        }
    } else {
        set order [centroid_order $classes]
    }
    set row [concat [list [dummy_of [lindex $order 0]]] $order [list [dummy_of [lindex $order end]]]]

    if {[dict exists $beside $group]} {
        lassign [dict get $beside $group] left right
        set outer {}
        foreach side {left right} {
            set found {}
            foreach name [set $side] {
                set index [lsearch -exact -index 0 $devices $name]
                if {$index < 0 || [dict exists $used $name]} {
                    error "ca_core.tcl: $name beside $group is not a free device"
                }
                lappend found [lindex $devices $index]
                dict set used $name 1
            }
            lappend outer $found
        }
        set row [concat [lindex $outer 0] $row [lindex $outer 1]]
    }
    lappend rows $row
}

foreach {group names} $paired {
    set row {}
    foreach name $names {
        foreach device $devices {
            if {[lindex $device 0] eq $name && ![dict exists $used $name]} {
                lappend row $device
                dict set used $name 1
            }
        }
    }
    if {[llength $row] > 0} { lappend rows $row }
}

set prototypes [dict create]
addpath [file join $out cells]
load $top -silent
snap internal

# Free devices fill rows by kind, in netlist order
foreach kind {nmos pmos res cap} {
    set row {}
    set width 0
    foreach device $devices {
        lassign $device path model
        if {[dict exists $used $path] || [device_kind $model] ne $kind} continue
        lassign [dict get [prototype $model [lindex $device 3]] extent] x1 y1 x2 y2
        if {$width > 0 && $width + $x2 - $x1 > $row_max} {
            lappend rows $row
            set row {}
            set width 0
        }
        lappend row $device
        incr width [expr {$x2 - $x1 + $dev_gap}]
    }
    if {[llength $row] > 0} { lappend rows $row }
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Row y positions come after the channels are sized, so terminals are first
# collected with x only: {net x y_in_row direction layer}.

proc terminal_net {kind role nets} {
    switch $kind {
        nmos - pmos { return [lindex $nets [lsearch -exact {d g s b} $role]] }
        cap         { return [lindex $nets [lsearch -exact {top bottom} $role]] }
        res         { return [lindex $nets [lsearch -exact {a b sub} $role]] }
    }
}

# Spine x positions: one column per net, left of the rows
set allnets {}
foreach row $rows {
    foreach device $row { lappend allnets {*}[lindex $device 2] }
}
set allnets [lsort -unique $allnets]
set spine_x [dict create]
set index 0
foreach net $allnets {
    if {$net in $local} continue
    dict set spine_x $net [expr {$index * $pitch}]
    incr index
}
set x_start [expr {$index * $pitch + 2000}]

set row_data {}
foreach row $rows {
    puts "ca_core.tcl: row [llength $row_data]: [lmap device $row {lindex $device 0}]"
    set x $x_start
    set height 0
    set bottom 0
    set terms {}
    set items {}
    foreach device $row {
        lassign $device path model nets params
        set proto [prototype $model $params]
        lassign [dict get $proto extent] ex1 ey1 ex2 ey2
        set origin_x [expr {$x - $ex1}]
        lappend items [list $path $proto $origin_x $ey1]
        foreach terminal [dict get $proto terminals] {
            lassign $terminal role tx ty direction layer
            set net [terminal_net [device_kind $model] $role $nets]
            lappend terms [list $net [expr {$origin_x + $tx}] [expr {$ty - $ey1}] $direction $layer]
        }
        set height [expr {max($height, $ey2 - $ey1)}]
        set x [expr {$x + $ex2 - $ex1 + $dev_gap}]
    }
    lappend row_data [list $items $terms $height]
}

# ----------------------------------------------------------------------------
# Channels and devices
# ----------------------------------------------------------------------------
# Each row has a channel below it for gate nets and one above it for source,
# drain, body and capacitor nets, with one metal2 track a net. Terminals reach
# their track on a vertical metal1 strap (metal4 for MIM plates), and a net in
# more than one channel is joined by a metal1 spine left of the rows, or by a
# metal3 joint beside its devices if it is local.

# Local nets take the tracks nearest the row, for short straps and joints
proc track_order {nets} {
    set nets [lsort -unique $nets]
    set first [lmap net $nets { if {$net ni $::local} continue; set net }]
    set rest [lmap net $nets { if {$net in $::local} continue; set net }]
    return [concat $first $rest]
}

set y 0
set channels {}
set straps {}
set cap_rows {}
foreach data $row_data {
    lassign $data items terms height
    set below {}
    set above {}
    foreach term $terms {
        lassign $term net tx ty direction
        if {$direction eq "down"} { lappend below $net } else { lappend above $net }
    }
    set below [track_order $below]
    set above [track_order $above]

    set track_y [dict create]
    foreach net $below {
        dict set track_y $net [expr {$y + $margin + [dict size $track_y] * $pitch}]
    }
    if {[llength $below] > 0} {
        lappend channels $track_y
        set y [expr {$y + 2 * $margin + ([llength $below] - 1) * $pitch}]
    }
    set below_y $track_y

    set row_y [expr {$y + $row_gap}]
    foreach item $items {
        lassign $item path proto origin_x ey1
        lassign [dict get $proto fixed] fx1 fy1
        set origin_y [expr {$row_y - $ey1}]
        box values [expr {$origin_x + $fx1}] [expr {$origin_y + $fy1}] \
                   [expr {$origin_x + $fx1}] [expr {$origin_y + $fy1}]
        getcell [dict get $proto cell]
        identify [string map {/ _} $path]
        select clear
        if {[string match *cap_mim* [dict get $proto cell]]} {
            lappend cap_rows [list $row_y [expr {$row_y + $height}]]
        }
    }
    set y [expr {$row_y + $height + $row_gap}]

    set track_y [dict create]
    foreach net $above {
        dict set track_y $net [expr {$y + $margin + [dict size $track_y] * $pitch}]
    }
    lappend channels $track_y
    set y [expr {$y + 2 * $margin + ([llength $above] - 1) * $pitch + $row_gap}]

    foreach term $terms {
        lassign $term net tx ty direction layer
        set from [expr {$row_y + $ty}]
        if {$direction eq "down"} {
            set to [dict get $below_y $net]
        } else {
            set to [dict get $track_y $net]
        }
        lappend straps [list $net $tx $from $to $layer]
    }
}

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------

foreach strap $straps {
    lassign $strap net x from to layer
    set half [expr {$strap_w / 2}]
    switch $layer {
        li {
            square mcon $x $from 34
            square metal1 $x $from 58
            paint_box metal1 [expr {$x - $half}] $from [expr {$x + $half}] $to
            square via1 $x $to 52
            square metal1 $x $to 64
            square metal2 $x $to 64
        }
        m1 {
            paint_box metal1 [expr {$x - $half}] $from [expr {$x + $half}] $to
            square via1 $x $to 52
            square metal1 $x $to 64
            square metal2 $x $to 64
        }
        m4 {
            set half [expr {$cap_strap_w / 2}]
            paint_box metal4 [expr {$x - $half}] $from [expr {$x + $half}] $to
            square via3 $x $to 64
            square metal4 $x $to 80
            square metal3 $x $to 100
            square via2 $x $to 56
            square metal2 $x $to 80
        }
    }
}

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------

set net_channels [dict create]
foreach track_y $channels {
    dict for {net ty} $track_y { dict lappend net_channels $net $ty }
}

# A local net's joint stands at the median of its straps, clear of their vias
foreach net $local {
    if {![dict exists $net_channels $net] || [llength [dict get $net_channels $net]] < 2} continue
    set xs [lsort -integer [lmap strap $straps {
        if {[lindex $strap 0] ne $net} continue
        lindex $strap 1
    }]]
    set x [lindex $xs [expr {[llength $xs] / 2}]]
    while {[llength [lmap sx $xs { if {abs($sx - $x) >= 150} continue; set sx }]] > 0} {
        incr x 50
    }
    dict set spine_x $net $x
}

set half [expr {$track_w / 2}]
foreach track_y $channels {
    dict for {net ty} $track_y {
        set xs {}
        foreach strap $straps {
            lassign $strap snet sx from to
            if {$snet eq $net && $to == $ty} { lappend xs $sx }
        }
        if {[llength [dict get $net_channels $net]] > 1} {
            lappend xs [dict get $spine_x $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        paint_box metal2 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    }
}

dict for {net levels} $net_channels {
    if {[llength $levels] < 2} continue
    set x [dict get $spine_x $net]
    set y1 [tcl::mathfunc::min {*}$levels]
    set y2 [tcl::mathfunc::max {*}$levels]
    if {$net in $local} {
        # a joint over a MIM row would short to its metal3 plates
        foreach span [lsort -unique $cap_rows] {
            lassign $span r1 r2
            if {$y1 < $r2 && $y2 > $r1} { error "ca_core.tcl: joint of $net crosses a MIM row" }
        }
        paint_box metal3 [expr {$x - 40}] $y1 [expr {$x + 40}] $y2
        foreach ty $levels {
            square metal3 $x $ty 100
            square via2 $x $ty 56
            square metal2 $x $ty 80
        }
        continue
    }
    paint_box metal1 [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
    foreach ty $levels {
        square via1 $x $ty 52
        square metal2 $x $ty 64
    }
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
# Each port is labelled on its first metal2 track, at the track's left end.

set index 1
foreach port $ports {
    if {![dict exists $net_channels $port]} {
        error "ca_core.tcl: port $port has no device"
    }
    set ty [lindex [dict get $net_channels $port] 0]
    set xs {}
    foreach strap $straps {
        lassign $strap snet sx from to
        if {$snet eq $port && $to == $ty} { lappend xs $sx }
    }
    set x [tcl::mathfunc::min {*}$xs]
    if {[llength [dict get $net_channels $port]] > 1} { set x [dict get $spine_x $port] }
    box values [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$ty + $half}]
    label $port c metal2
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ca_core.tcl: %d rows, %.1f x %.1f um" [llength $rows] \
    [expr {($x2 - $x1) * $grid_um}] [expr {($y2 - $y1) * $grid_um}]]
gds write [file join $out $top.gds]
quit -noprompt
