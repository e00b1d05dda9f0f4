# ---------------------------------------------------------------------------
# az_core.tcl  layout of the telescopic input stage
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Settings (lengths in Magic internal units of 5 nm)
# ---------------------------------------------------------------------------

set top_cell     az_core
set schematic    design/az_core.spice
set mag_folder   build/mag
set gds_folder   build/gds
set ground       VSS
set supply       VDD

# Device rows, bottom row first. A row of "*" takes every unit of the
# area's devices that no other row names, in schematic order.
set nmos_rows {
    {XMTA XMT  XMB  XMT XMTA}
    {XM3  XM4  XM4  XM3}
    {XM1  XM2  XM2  XM1}
    {XM5  XM6}
    {*}
}
set pmos_rows {
    {XM9  XM10}
    {XM7  XM8}
    {*}
}

# spines placed first: tail nets on the axis, pairs mirror-symmetric
set centred_nets  {TAILP TAILA}
set mirrored_nets {{XL XR} {YL OUT} {PL PR}}

set device_gap    100
set track_pitch   120
set track_width    60
set channel_edge  100
set via_size       40
set pad_size       60
set stack_pad      80
set spine_pitch   160
set spine_width    60
set ring_inset_x  200
set ring_inset_y  160
set ring_gap      400
set min_track     200
set label_room    200

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

# Value of a SPICE number in micrometres
proc spice_microns {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "cannot read the value '$text'"
    }
    set scale 1.0
    set suffix [string tolower $suffix]
    foreach {unit factor} $scales {
        if {[string first $unit $suffix] == 0} {
            set scale $factor
            break
        }
    }
    set microns [format %.4f [expr {$number * $scale * 1e6}]]
    return [string trimright [string trimright $microns 0] .]
}

proc read_schematic {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n[ \t]*\+} $text " " text

    set inside 0
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$].*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$key eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        set model [string tolower [lindex $words 5]]
        if {![regexp {^[xm]} $key] || $model ni {sg13_lv_nmos sg13_lv_pmos}} {
            error "$path: only sg13_lv_nmos and sg13_lv_pmos are drawn, not '$line'"
        }
        set device [dict create model $model \
            drain [lindex $words 1] gate [lindex $words 2] \
            source [lindex $words 3] bulk [lindex $words 4] \
            w "" l "" ng 1 m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> name value]} continue
            set name [string tolower $name]
            switch -- $name {
                w - l   {dict set device $name [spice_microns $value]}
                ng - nf {dict set device ng $value}
                m       {dict set device m $value}
            }
        }
        if {[dict get $device w] eq "" || [dict get $device l] eq ""} {
            error "$path: no w or l in '$line'"
        }
        dict set devices [lindex $words 0] $device
    }
    if {$ports eq ""} {
        error "$path holds no .subckt $cell"
    }
    return [list $ports $devices]
}

# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------

# Shapes are collected first and painted metal before vias, because
# painting a metal over a via in Magic would erase the via.
set shapes {}

proc add_rect {layer x1 y1 x2 y2} {
    global shapes
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

proc add_square {layer x y size} {
    set half [expr {$size / 2}]
    add_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# via between metal n and n+1, with pads on both metals
proc add_via {level x y {pad 0}} {
    global via_size pad_size
    if {$pad == 0} {set pad $pad_size}
    add_square m$level $x $y $pad
    add_square m[expr {$level + 1}] $x $y $pad
    add_square via$level $x $y $via_size
}

proc paint_shapes {} {
    global shapes
    foreach order {m1 m2 m3 m4 via1 via2 via3} {
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer ne $order} continue
            box values ${x1}i ${y1}i ${x2}i ${y2}i
            paint $layer
        }
    }
    set shapes {}
}

proc put_label {name layer x y {port 0}} {
    box values ${x}i ${y}i ${x}i ${y}i
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# ---------------------------------------------------------------------------
# Reading written cells
# ---------------------------------------------------------------------------

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# instance -> transform, from the "use" records of a written parent
proc read_uses {path} {
    set uses [dict create]
    set current ""
    foreach line [read_lines $path] {
        if {[regexp {^use\s+(\S+)\s+(\S+)} $line -> def inst]} {
            set current $inst
            dict set uses $inst def $def
        } elseif {$current ne "" && [regexp {^transform\s+(.+)$} $line -> matrix]} {
            dict set uses $current transform $matrix
        }
    }
    return $uses
}

proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Terminal D, S and G of a generated device: the metal2 and via1 shapes
# joined to the terminal's label, as one bounding box in cell coordinates.
proc read_terminals {path} {
    set section ""
    set rects {}
    set labels [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section in {metal2 via1} && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
        if {$section eq "labels" && [regexp {^rlabel\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> x y name]} {
            dict set labels $name [list $x $y $x $y]
        }
    }
    set terminals [dict create]
    foreach name {D S G} {
        if {![dict exists $labels $name]} {
            error "$path has no terminal $name"
        }
        set group {}
        set rest {}
        foreach rect $rects {
            if {[touches $rect [dict get $labels $name]]} {
                lappend group $rect
            } else {
                lappend rest $rect
            }
        }
        if {$group eq ""} {
            error "$path: terminal $name has no via1 to metal2"
        }
        set grown 1
        while {$grown} {
            set grown 0
            set left {}
            foreach rect $rest {
                set joined 0
                foreach member $group {
                    if {[touches $rect $member]} {set joined 1; break}
                }
                if {$joined} {
                    lappend group $rect
                    set grown 1
                } else {
                    lappend left $rect
                }
            }
            set rest $left
        }
        lassign [lindex $group 0] bx1 by1 bx2 by2
        foreach rect $group {
            lassign $rect x1 y1 x2 y2
            set bx1 [expr {min($bx1, $x1)}]
            set by1 [expr {min($by1, $y1)}]
            set bx2 [expr {max($bx2, $x2)}]
            set by2 [expr {max($by2, $y2)}]
        }
        dict set terminals $name [list $bx1 $by1 $bx2 $by2]
    }
    return $terminals
}

proc transform_rect {matrix rect} {
    lassign $matrix a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc centre {a b} {
    expr {($a + $b) / 2}
}

# ---------------------------------------------------------------------------
# Script body
# ---------------------------------------------------------------------------

if {[catch {

    lassign [read_schematic $schematic $top_cell] ports devices

    # -----------------------------------------------------------------------
    # Rows and units
    # -----------------------------------------------------------------------

    # Units right of a row's centre are mirrored, so every row is
    # symmetric about the axis. Each row ends in a dummy at both sides.
    set instances [dict create]
    set rows [dict create]
    set used [dict create]
    foreach area {nmos pmos} area_rows [list $nmos_rows $pmos_rows] {
        set model sg13_lv_$area
        set named {}
        foreach names $area_rows {
            lappend named {*}$names
        }
        set rest {}
        dict for {name device} $devices {
            if {[dict get $device model] eq $model && $name ni $named} {
                lappend rest {*}[lrepeat [dict get $device m] $name]
            }
        }
        set area_rows [lmap names $area_rows {
            expr {$names eq "*" ? $rest : $names}
        }]
        set area_rows [lsearch -all -inline -not -exact $area_rows {}]
        dict set rows $area count [llength $area_rows]
        set row 0
        foreach names $area_rows {
            set count [llength $names]
            set slots {}
            set index 0
            foreach name $names {
                if {![dict exists $devices $name]} {
                    error "$schematic has no device $name"
                }
                set device [dict get $devices $name]
                if {[dict get $device model] ne $model} {
                    error "$name is not a $model"
                }
                if {[dict get $device ng] != 1} {
                    error "$name: only ng=1 is drawn"
                }
                dict incr used $name
                set unit [dict get $used $name]
                set mirror [expr {2 * $index > $count - 1}]
                lappend slots [list ${name}_$unit $name $mirror]
                incr index
            }
            set tag [string index $area 0]
            set first [lindex $slots 0 1]
            set last [lindex $slots end 1]
            set slots [linsert $slots 0 [list dummy_${tag}${row}_left $first 0]]
            lappend slots [list dummy_${tag}${row}_right $last 1]
            set members {}
            foreach slot $slots {
                lassign $slot inst name mirror
                set device [dict get $devices $name]
                set dummy [string match dummy_* $inst]
                dict set instances $inst [dict create area $area row $row \
                    device $name dummy $dummy mirror $mirror model $model \
                    w [dict get $device w] l [dict get $device l]]
                lappend members $inst
            }
            dict set rows $area $row $members
            incr row
        }
    }
    dict for {name device} $devices {
        set units [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        if {$units != [dict get $device m]} {
            error "$name has m=[dict get $device m] in $schematic but $units units in the rows"
        }
    }

    # -----------------------------------------------------------------------
    # Device generation
    # -----------------------------------------------------------------------

    file mkdir $mag_folder $gds_folder
    foreach old [glob -nocomplain -directory $mag_folder *.mag] {
        file delete $old
    }
    cd $mag_folder

    crashbackups stop
    drc off
    units internal
    load $top_cell
    cellname delete (UNNAMED)
    box values 0 0 1 1
    paint m1
    view
    erase m1

    # Devices are made at a parking place first and moved once every size
    # is known.
    set park 0
    dict for {inst record} $instances {
        box values ${park}i -40000i ${park}i -40000i
        magic::gencell sg13g2::[dict get $record model] $inst \
            w [dict get $record w] l [dict get $record l] nf 1 m 1 \
            guard 0 topc 1 botc 0
        select cell $inst
        if {[dict get $record mirror]} {
            sideways
        }
        lassign [box values] x1 y1 x2 y2
        dict set instances $inst width [expr {$x2 - $x1}]
        dict set instances $inst height [expr {$y2 - $y1}]
        set park [expr {$x2 + 2000}]
    }
    select clear

    # -----------------------------------------------------------------------
    # Tracks in the channels
    # -----------------------------------------------------------------------

    # Channel c lies below row c: its lower zone takes the gates of row
    # c-1 and its upper zone the drains and sources of row c.
    set tracks [dict create]
    foreach area {nmos pmos} {
        set count [dict get $rows $area count]
        for {set channel 0} {$channel <= $count} {incr channel} {
            set lists [dict create gate {} sd {}]
            if {$channel > 0} {
                foreach inst [dict get $rows $area [expr {$channel - 1}]] {
                    if {[dict get $instances $inst dummy]} continue
                    set net [dict get $devices [dict get $instances $inst device] gate]
                    if {$net ni [dict get $lists gate]} {dict lappend lists gate $net}
                }
            }
            if {$channel < $count} {
                foreach inst [dict get $rows $area $channel] {
                    if {[dict get $instances $inst dummy]} continue
                    set device [dict get $devices [dict get $instances $inst device]]
                    foreach net [list [dict get $device drain] [dict get $device source]] {
                        if {$net ni [dict get $lists sd]} {dict lappend lists sd $net}
                    }
                }
            }
            set order {}
            foreach zone {gate sd} {
                foreach net [dict get $lists $zone] {
                    lappend order [list $zone $net]
                }
            }
            dict set tracks $area $channel $order
        }
    }

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------

    set track_y [dict create]
    set channel_box [dict create]
    set ring [dict create]
    set base 0
    foreach area {nmos pmos} {
        set count [dict get $rows $area count]
        set half 0
        for {set row 0} {$row < $count} {incr row} {
            set width [expr {-$device_gap}]
            foreach inst [dict get $rows $area $row] {
                incr width [expr {[dict get $instances $inst width] + $device_gap}]
            }
            dict set rows $area width$row $width
            set half [expr {max($half, ($width + 1) / 2)}]
        }
        set ring_bottom $base
        set y [expr {$base + $ring_inset_y}]
        for {set channel 0} {$channel <= $count} {incr channel} {
            set order [dict get $tracks $area $channel]
            set number [llength $order]
            set height [expr {2 * $channel_edge + max(0, $number - 1) * $track_pitch}]
            set index 0
            foreach entry $order {
                dict set track_y $area $channel {*}$entry \
                    [expr {$y + $channel_edge + $index * $track_pitch}]
                incr index
            }
            dict set channel_box $area $channel [list $y [expr {$y + $height}]]
            incr y $height
            if {$channel == $count} break
            set x [expr {-[dict get $rows $area width$channel] / 2}]
            set row_height 0
            foreach inst [dict get $rows $area $channel] {
                select cell $inst
                move to ${x}i ${y}i
                incr x [expr {[dict get $instances $inst width] + $device_gap}]
                set row_height [expr {max($row_height, [dict get $instances $inst height])}]
            }
            dict set rows $area base$channel $y
            incr y $row_height
        }
        set ring_top [expr {$y + $ring_inset_y}]
        incr ring_top [expr {($ring_top - $ring_bottom) % 2}]
        set ring_half [expr {$half + $ring_inset_x}]
        dict set ring $area [list [expr {-$ring_half}] $ring_bottom $ring_half $ring_top]
        set base [expr {$ring_top + $ring_gap}]
    }
    select clear

    # -----------------------------------------------------------------------
    # Terminals
    # -----------------------------------------------------------------------

    writeall force
    set uses [read_uses $top_cell.mag]
    set cell_terminals [dict create]
    set terminals [dict create]
    dict for {inst record} $instances {
        set def [dict get $uses $inst def]
        if {![dict exists $cell_terminals $def]} {
            dict set cell_terminals $def [read_terminals $def.mag]
        }
        foreach name {D S G} {
            dict set terminals $inst $name [transform_rect \
                [dict get $uses $inst transform] \
                [dict get $cell_terminals $def $name]]
        }
    }

    # -----------------------------------------------------------------------
    # Device connections
    # -----------------------------------------------------------------------

    # vias on each track: key area channel zone net -> x list
    set track_vias [dict create]
    dict for {inst record} $instances {
        set area [dict get $record area]
        set row [dict get $record row]
        lassign [dict get $terminals $inst D] dx1 dy1 dx2 dy2
        lassign [dict get $terminals $inst S] sx1 sy1 sx2 sy2
        lassign [dict get $terminals $inst G] gx1 gy1 gx2 gy2

        if {[dict get $record dummy]} {
            # dummy gate, drain and source joined in metal2
            if {$dx1 > $sx1} {
                lassign [list $sx1 $sy1 $sx2 $sy2 $dx1 $dy1 $dx2 $dy2] \
                    dx1 dy1 dx2 dy2 sx1 sy1 sx2 sy2
            }
            add_rect m2 $dx1 $gy1 $sx2 $gy2
            add_rect m2 $dx1 $dy1 $dx2 $gy2
            add_rect m2 $sx1 $sy1 $sx2 $gy2

            # Tie to the guard ring in metal1 from the outer stripe.
            lassign [dict get $ring $area] rx1 - rx2 -
            if {[string match *_left $inst]} {
                set x [centre $dx1 $dx2]
                set y [centre $dy1 $dy2]
                set half [expr {max(16, min(50, ($dy2 - $dy1) / 2 - 20))}]
                add_rect m1 [expr {$rx1 + 16}] [expr {$y - $half}] $x [expr {$y + $half}]
            } else {
                set x [centre $sx1 $sx2]
                set y [centre $sy1 $sy2]
                set half [expr {max(16, min(50, ($sy2 - $sy1) / 2 - 20))}]
                add_rect m1 $x [expr {$y - $half}] [expr {$rx2 - 16}] [expr {$y + $half}]
            }
            continue
        }

        set device [dict get $devices [dict get $record device]]
        foreach name {D S} net [list [dict get $device drain] [dict get $device source]] {
            lassign [dict get $terminals $inst $name] x1 y1 x2 y2
            set y [dict get $track_y $area $row sd $net]
            set x [centre $x1 $x2]
            add_rect m2 $x1 [expr {$y - $pad_size / 2}] $x2 $y1
            add_via 2 $x $y
            dict lappend track_vias [list $area $row sd $net] $x
        }
        set net [dict get $device gate]
        set channel [expr {$row + 1}]
        set y [dict get $track_y $area $channel gate $net]
        set x [centre $gx1 $gx2]
        add_rect m2 [expr {$x - $via_size / 2}] $gy1 [expr {$x + $via_size / 2}] \
            [expr {$y + $pad_size / 2}]
        add_via 2 $x $y
        dict lappend track_vias [list $area $channel gate $net] $x
    }

    # -----------------------------------------------------------------------
    # Spines
    # -----------------------------------------------------------------------

    # A net on more than one track, or a supply, gets a metal4 spine.
    set net_tracks [dict create]
    dict for {key xs} $track_vias {
        dict lappend net_tracks [lindex $key 3] $key
    }
    set spine_nets {}
    set wanted [dict create]
    dict for {net keys} $net_tracks {
        if {[llength $keys] > 1 || $net in [list $ground $supply]} {
            lappend spine_nets $net
            set sum 0
            set number 0
            foreach key $keys {
                foreach x [dict get $track_vias $key] {
                    incr sum $x
                    incr number
                }
            }
            dict set wanted $net [expr {round(double($sum) / $number / $spine_pitch)}]
        }
    }

    # A spine keeps clear of its own net's vias on every track it meets.
    proc slot_free {slot net} {
        global spine_slot spine_pitch net_tracks track_vias pad_size
        if {$slot in [dict values $spine_slot]} {return 0}
        set x [expr {$slot * $spine_pitch}]
        foreach key [dict get $net_tracks $net] {
            foreach via [dict get $track_vias $key] {
                if {abs($via - $x) < $pad_size} {return 0}
            }
        }
        return 1
    }

    proc place_spine {net start} {
        global spine_slot
        for {set step 0} {$step < 200} {incr step} {
            foreach slot [list [expr {$start + $step}] [expr {$start - $step}]] {
                if {[slot_free $slot $net]} {
                    dict set spine_slot $net $slot
                    return
                }
            }
        }
        error "no room for the spine of $net"
    }

    set spine_slot [dict create]
    foreach net $centred_nets {
        if {$net in $spine_nets} {
            place_spine $net 0
        }
    }
    foreach pair $mirrored_nets {
        lassign $pair left right
        if {$left ni $spine_nets || $right ni $spine_nets} continue
        set start [expr {max(1, (abs([dict get $wanted $left]) + abs([dict get $wanted $right])) / 2)}]
        for {set step 0} {$step < 200} {incr step} {
            foreach slot [list [expr {$start + $step}] [expr {$start - $step}]] {
                if {$slot < 1} continue
                if {[slot_free [expr {-$slot}] $left] && [slot_free $slot $right]} {
                    dict set spine_slot $left [expr {-$slot}]
                    dict set spine_slot $right $slot
                    break
                }
            }
            if {[dict exists $spine_slot $left]} break
        }
    }
    foreach net $spine_nets {
        if {![dict exists $spine_slot $net]} {
            place_spine $net [dict get $wanted $net]
        }
    }

    set spine_vias [dict create]
    dict for {net slot} $spine_slot {
        set x [expr {$slot * $spine_pitch}]
        set ys {}
        foreach key [dict get $net_tracks $net] {
            lassign $key area channel zone
            set y [dict get $track_y $area $channel $zone $net]
            add_via 3 $x $y
            dict lappend track_vias $key $x
            lappend ys $y
        }

        # supply spines end in a via stack on their own guard ring
        if {$net in [list $ground $supply]} {
            set area [expr {$net eq $ground ? "nmos" : "pmos"}]
            lassign [dict get $ring $area] rx1 ry1 rx2 ry2
            if {$x - $stack_pad < $rx1 || $x + $stack_pad > $rx2} {
                error "the $net spine misses its guard ring"
            }
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {$low - $ry1 <= $ry2 - $high} {
                set y [expr {$ry1 + 16 + $stack_pad / 2}]
            } else {
                set y [expr {$ry2 - 16 - $stack_pad / 2}]
            }
            add_via 1 $x $y $stack_pad
            add_via 2 $x $y $stack_pad
            add_via 3 $x $y $stack_pad
            lappend ys $y
        }
        set ys [lsort -integer $ys]
        dict set spine_vias $net $ys
        set half [expr {$spine_width / 2}]
        add_rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] \
            [expr {$x + $half}] [expr {[lindex $ys end] + $half}]
    }

    # -----------------------------------------------------------------------
    # Metal3 tracks
    # -----------------------------------------------------------------------

    set track_span [dict create]
    dict for {key xs} $track_vias {
        lassign $key area channel zone net
        set y [dict get $track_y $area $channel $zone $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_width / 2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_width / 2}]
        if {$x2 - $x1 < $min_track} {
            set grow [expr {($min_track - ($x2 - $x1) + 1) / 2}]
            incr x1 -$grow
            incr x2 $grow
        }
        dict set track_span $key [list $x1 $x2]
        add_rect m3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
    }

    # -----------------------------------------------------------------------
    # Guard rings
    # -----------------------------------------------------------------------

    dict for {area bounds} $ring {
        lassign $bounds rx1 ry1 rx2 ry2
        set cx [centre $rx1 $rx2]
        set cy [centre $ry1 $ry2]
        set width [expr {($rx2 - $rx1) * 0.005}]
        set height [expr {($ry2 - $ry1) * 0.005}]
        if {$area eq "nmos"} {
            set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
        } else {
            set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        }
        box values ${cx}i ${cy}i ${cx}i ${cy}i
        sg13g2::guard_ring $width $height [dict merge $sg13g2::ruleset $kind]
    }
    property FIXED_BBOX ""

    paint_shapes

    # -----------------------------------------------------------------------
    # Labels and ports
    # -----------------------------------------------------------------------

    # Labels sit on metal with no via, between two vias where there is room.
    set probes {XL XR YL VBN VBP TAILP TAILA}
    set named [dict create]
    foreach net $ports {
        dict set named $net [expr {[lsearch -exact $ports $net] + 1}]
    }
    foreach net $probes {
        if {![dict exists $named $net]} {dict set named $net 0}
    }
    dict for {net port} $named {
        if {$net eq $ground || $net eq $supply} {
            lassign [dict get $ring [expr {$net eq $ground ? "nmos" : "pmos"}]] rx1 ry1
            put_label $net m1 $rx1 $ry1 $port
            continue
        }
        if {[dict exists $spine_slot $net]} {
            set x [expr {[dict get $spine_slot $net] * $spine_pitch}]
            set ys [dict get $spine_vias $net]
            set best 0
            foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
                if {$high - $low > $best} {
                    set best [expr {$high - $low}]
                    set y [centre $low $high]
                }
            }
            if {$best < $label_room} {
                error "no room for the label $net on its spine"
            }
            put_label $net m4 $x $y $port
            continue
        }
        if {![dict exists $net_tracks $net]} {
            error "net $net is not drawn"
        }
        set key [lindex [dict get $net_tracks $net] 0]
        lassign $key area channel zone
        set y [dict get $track_y $area $channel $zone $net]
        set xs [lsort -integer [dict get $track_vias $key]]
        set best 0
        foreach low [lrange $xs 0 end-1] high [lrange $xs 1 end] {
            if {$high - $low > $best} {
                set best [expr {$high - $low}]
                set x [centre $low $high]
            }
        }
        if {$best < $label_room} {
            lassign [dict get $track_span $key] x1 x2
            set x [expr {$x2 + $label_room / 2}]
            box values ${x2}i [expr {$y - $track_width / 2}]i \
                [expr {$x2 + $label_room}]i [expr {$y + $track_width / 2}]i
            paint m3
        }
        put_label $net m3 $x $y $port
    }

    # -----------------------------------------------------------------------
    # Output
    # -----------------------------------------------------------------------

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f um x %.2f um" $top_cell \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    writeall force
    gds write ../../$gds_folder/$top_cell.gds

} problem]} {
    puts stderr "az_core.tcl: $problem"
    puts stderr $::errorInfo
    exit 1
}
exit 0
