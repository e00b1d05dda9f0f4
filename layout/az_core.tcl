# ---------------------------------------------------------------------------
# az_core.tcl  layout of the telescopic input stage
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set top_cell    az_core
set schematic   design/az_core.spice
set mag_folder  build/mag
set gds_folder  build/gds
set ground      VSS
set supply      VDD

# Device rows, bottom row first. A row "*" takes every unit of the area's
# devices that no other row names, in schematic order.
set nmos_rows {
    {XMTA XMT XMB XMT XMTA}
    {XM3  XM4 XM4 XM3}
    {XM1  XM2 XM2 XM1}
    {XM5  XM6}
    {*}
}
set pmos_rows {
    {XM9  XM10}
    {XM7  XM8}
    {*}
}

# spine order
set centred_nets  {TAILP TAILA}
set mirrored_nets {{XL XR} {YL OUT} {PL PR}}
set probed_nets   {XL XR YL VBN VBP TAILP TAILA}

# lengths in grid steps of 5 nm
set device_gap     100
set channel_edge   100
set track_pitch    120
set track_width     60
set min_track      200
set via_size        40
set pad_size        60
set stack_pad       80
set spine_pitch    160
set spine_width     60
set ring_inset_x   200
set ring_inset_y   160
set ring_gap       400
set ring_metal      16
set tap_half        30
set tap_contact     80
set label_room     200

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

# SPICE number to micrometres
proc spice_microns {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "cannot read the value '$text'"
    }
    set scale 1.0
    foreach {unit factor} $scales {
        if {[string first $unit [string tolower $suffix]] == 0} {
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
        regsub {[;$].*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq "" || [string index $key 0] eq "*"} continue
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
            switch -- [string tolower $name] {
                w       {dict set device w [spice_microns $value]}
                l       {dict set device l [spice_microns $value]}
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
# Drawing
# ---------------------------------------------------------------------------

# Magic is given and asked for microns only, because it may refine its
# internal grid while cells are generated.
proc um {steps} {
    return [format %.3fum [expr {$steps * 0.005}]]
}

proc steps {microns} {
    return [expr {round($microns / 0.005)}]
}

proc set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc get_box {} {
    return [lmap value [box values] {steps $value}]
}

proc centre {a b} {
    expr {($a + $b) / 2}
}

# Shapes are collected and painted in layer order at the end, because
# Magic replaces a via or contact that a metal is painted over.
set shapes {}

proc add_rect {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc add_square {layer x y size} {
    set half [expr {$size / 2}]
    add_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc add_via {level x y {pad 0}} {
    global via_size pad_size
    if {$pad == 0} {
        set pad $pad_size
    }
    add_square m$level $x $y $pad
    add_square m[expr {$level + 1}] $x $y $pad
    add_square via$level $x $y $via_size
}

proc paint_shapes {} {
    global shapes
    foreach layer {psd nsd m1 m2 m3 m4 psc nsc via1 via2 via3} {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            set_box {*}[lrange $shape 1 end]
            paint $layer
        }
    }
    set shapes {}
}

proc put_label {name layer x y port} {
    set_box $x $y $x $y
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# ---------------------------------------------------------------------------
# Written cells
# ---------------------------------------------------------------------------

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Magic writes each cell at the coarsest scale that holds it, so every
# file's coordinates are scaled by its own magscale line.
proc mag_scale {lines} {
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            return [expr {2.0 * $numerator / $denominator}]
        }
    }
    return 2.0
}

proc read_uses {path} {
    set lines [read_lines $path]
    set scale [mag_scale $lines]
    set uses [dict create]
    set current ""
    foreach line $lines {
        if {[regexp {^use\s+(\S+)\s+(\S+)} $line -> def inst]} {
            set current $inst
            dict set uses $inst def $def
        } elseif {$current ne "" && [regexp {^transform\s+(.+)$} $line -> matrix]} {
            lassign $matrix a b c d e f
            dict set uses $current transform \
                [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        }
    }
    return $uses
}

proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Terminals D, S and G of a generated device, each the outline of the
# metal2 and via1 shapes joined to its label.
proc read_terminals {path} {
    set lines [read_lines $path]
    set scale [mag_scale $lines]
    set section ""
    set rects {}
    set labels [dict create]
    foreach line $lines {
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
        set group [list [dict get $labels $name]]
        set rest $rects
        set grown 1
        while {$grown} {
            set grown 0
            set left {}
            foreach rect $rest {
                set joined 0
                foreach member $group {
                    if {[touches $rect $member]} {
                        set joined 1
                        break
                    }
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
        if {[llength $group] == 1} {
            error "$path: terminal $name has no via1 to metal2"
        }
        set xs {}
        set ys {}
        foreach rect [lrange $group 1 end] {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        dict set terminals $name [lmap value [list \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {
            expr {$value * $scale}
        }]
    }
    return $terminals
}

# Boxes are rounded inwards, so that shapes drawn to them stay on the
# terminal when the device sits on a finer grid.
proc transform_rect {matrix rect} {
    lassign $matrix a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list \
        [expr {int(ceil([tcl::mathfunc::min {*}$xs] - 1e-6))}] \
        [expr {int(ceil([tcl::mathfunc::min {*}$ys] - 1e-6))}] \
        [expr {int(floor([tcl::mathfunc::max {*}$xs] + 1e-6))}] \
        [expr {int(floor([tcl::mathfunc::max {*}$ys] + 1e-6))}]]
}

# ---------------------------------------------------------------------------
# Spine slots
# ---------------------------------------------------------------------------

# Slot k lies at x = k * spine_pitch. A spine keeps a pad's width away
# from the vias of its own net, so via2 and via3 never partly overlap.
proc slot_free {slot taken vias} {
    global spine_pitch pad_size
    if {$slot in $taken} {
        return 0
    }
    set x [expr {$slot * $spine_pitch}]
    foreach via $vias {
        if {abs($via - $x) < $pad_size} {
            return 0
        }
    }
    return 1
}

proc nearest_slot {start taken vias} {
    for {set step 0} {$step < 500} {incr step} {
        foreach slot [list [expr {$start + $step}] [expr {$start - $step}]] {
            if {[slot_free $slot $taken $vias]} {
                return $slot
            }
        }
    }
    error "no slot for a spine near $start"
}

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

if {[catch {

    lassign [read_schematic $schematic $top_cell] ports devices

    # -----------------------------------------------------------------------
    # Rows and units
    # -----------------------------------------------------------------------

    # Units right of a row's centre are mirrored, so each row is symmetric
    # about the axis x = 0.
    set instances [dict create]
    set rows [dict create]
    set used [dict create]
    foreach area {nmos pmos} area_rows [list $nmos_rows $pmos_rows] {
        set model sg13_lv_$area
        set tie [expr {$area eq "nmos" ? $ground : $supply}]
        set rest {}
        dict for {name device} $devices {
            if {[dict get $device model] eq $model && $name ni [concat {*}$area_rows]} {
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
            foreach name $names index [lsearch -all $names *] {
                if {![dict exists $devices $name]} {
                    error "$schematic has no device $name"
                }
                set device [dict get $devices $name]
                if {[dict get $device model] ne $model} {
                    error "$name is not a $model"
                }
                if {[dict get $device ng] != 1} {
                    error "$name has ng=[dict get $device ng], only ng=1 is drawn"
                }
                if {[dict get $device bulk] ne $tie} {
                    error "$name has its bulk on [dict get $device bulk], the guard ring is $tie"
                }
                dict incr used $name
                lappend slots [list ${name}_[dict get $used $name] $name \
                    [expr {2 * $index > $count - 1}]]
            }
            set tag [string index $area 0]$row
            set slots [linsert $slots 0 [list dummy_${tag}_left [lindex $slots 0 1] 0]]
            lappend slots [list dummy_${tag}_right [lindex $slots end 1] 1]

            set members {}
            foreach slot $slots {
                lassign $slot inst name mirror
                dict set instances $inst [dict create area $area row $row \
                    device $name dummy [string match dummy_* $inst] \
                    mirror $mirror model $model \
                    w [dict get $devices $name w] l [dict get $devices $name l]]
                lappend members $inst
            }
            dict set rows $area $row $members
            incr row
        }
    }
    dict for {name device} $devices {
        set units [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        if {$units != [dict get $device m]} {
            error "$name has m=[dict get $device m] but $units units in the rows"
        }
    }

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------

    file mkdir $mag_folder $gds_folder
    foreach old [glob -nocomplain -directory $mag_folder *.mag] {
        file delete $old
    }
    cd $mag_folder

    crashbackups stop
    drc off
    units microns
    load $top_cell
    cellname delete (UNNAMED)
    box values 0 0 1 1
    paint m1
    view
    erase m1

    # Every device is made at a parking place and moved once all sizes are
    # known. The gate is contacted at the top only.
    set park 0
    dict for {inst record} $instances {
        set_box $park -40000 $park -40000
        magic::gencell sg13g2::[dict get $record model] $inst \
            w [dict get $record w] l [dict get $record l] nf 1 m 1 \
            guard 0 topc 1 botc 0
        select cell $inst
        if {[dict get $record mirror]} {
            sideways
        }
        lassign [get_box] x1 y1 x2 y2
        dict set instances $inst width [expr {$x2 - $x1}]
        dict set instances $inst height [expr {$y2 - $y1}]
        set park [expr {$x2 + 2000}]
    }
    select clear

    # -----------------------------------------------------------------------
    # Channels
    # -----------------------------------------------------------------------

    # Channel c lies below row c. Its lower zone holds a track for each
    # gate net of row c-1, its upper zone one for each drain and source
    # net of row c, so gate risers and drain stripes never meet.
    set tracks [dict create]
    foreach area {nmos pmos} {
        set count [dict get $rows $area count]
        for {set channel 0} {$channel <= $count} {incr channel} {
            set order {}
            if {$channel > 0} {
                foreach inst [dict get $rows $area [expr {$channel - 1}]] {
                    if {[dict get $instances $inst dummy]} continue
                    set entry [list gate [dict get $devices [dict get $instances $inst device] gate]]
                    if {$entry ni $order} {
                        lappend order $entry
                    }
                }
            }
            if {$channel < $count} {
                foreach inst [dict get $rows $area $channel] {
                    if {[dict get $instances $inst dummy]} continue
                    set device [dict get $devices [dict get $instances $inst device]]
                    foreach net [list [dict get $device drain] [dict get $device source]] {
                        if {[list sd $net] ni $order} {
                            lappend order [list sd $net]
                        }
                    }
                }
            }
            dict set tracks $area $channel $order
        }
    }

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------

    set track_y [dict create]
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

        set y [expr {$base + $ring_inset_y}]
        for {set channel 0} {$channel <= $count} {incr channel} {
            set order [dict get $tracks $area $channel]
            foreach entry $order index [lsearch -all $order *] {
                dict set track_y $area $channel {*}$entry \
                    [expr {$y + $channel_edge + $index * $track_pitch}]
            }
            incr y [expr {2 * $channel_edge + max(0, [llength $order] - 1) * $track_pitch}]
            if {$channel == $count} break

            set x [expr {-[dict get $rows $area width$channel] / 2}]
            set height 0
            foreach inst [dict get $rows $area $channel] {
                select cell $inst
                move to [um $x] [um $y]
                incr x [expr {[dict get $instances $inst width] + $device_gap}]
                set height [expr {max($height, [dict get $instances $inst height])}]
            }
            incr y $height
        }

        # an even ring height keeps the ring's centre on the grid
        set top [expr {$y + $ring_inset_y}]
        incr top [expr {($top - $base) % 2}]
        set side [expr {$half + $ring_inset_x}]
        dict set ring $area [list [expr {-$side}] $base $side $top]
        set base [expr {$top + $ring_gap}]
    }
    select clear

    # -----------------------------------------------------------------------
    # Terminals
    # -----------------------------------------------------------------------

    # Terminal positions are read from the written cells, because findlabel
    # does not work inside a placed subcell in batch mode.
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
                [dict get $uses $inst transform] [dict get $cell_terminals $def $name]]
        }
    }

    # -----------------------------------------------------------------------
    # Device wiring
    # -----------------------------------------------------------------------

    # via x positions: {area channel zone net} -> list
    set track_vias [dict create]
    dict for {inst record} $instances {
        set area [dict get $record area]
        set row [dict get $record row]
        lassign [dict get $ring $area] rx1 - rx2 -

        # Narrow devices get their drain and source metal1 lengthened
        # downwards, away from the gate contact, to meet M1.d (0.09 um2).
        foreach name {D S} {
            lassign [dict get $terminals $inst $name] x1 y1 x2 y2
            if {$y2 - $y1 < 80} {
                set y [centre $y1 $y2]
                add_rect m1 [expr {$x1 - 10}] [expr {$y - 50}] [expr {$x2 + 10}] $y
            }
        }

        if {[dict get $record dummy]} {
            lassign [lsort -integer -index 0 [list \
                [dict get $terminals $inst D] [dict get $terminals $inst S]]] left right
            lassign $left lx1 ly1 lx2 ly2
            lassign $right sx1 sy1 sx2 sy2
            lassign [dict get $terminals $inst G] gx1 gy1 gx2 gy2

            # gate, drain and source
            add_rect m2 $lx1 $gy1 $sx2 $gy2
            add_rect m2 $lx1 $ly1 $lx2 $gy2
            add_rect m2 $sx1 $sy1 $sx2 $gy2

            # outer stripe to guard ring
            if {[string match *_left $inst]} {
                lassign [list $rx1 [centre $lx1 $lx2] $ly1 $ly2] x1 x2 y1 y2
                incr x1 $ring_metal
            } else {
                lassign [list [centre $sx1 $sx2] $rx2 $sy1 $sy2] x1 x2 y1 y2
                incr x2 -$ring_metal
            }
            set y [centre $y1 $y2]
            set half [expr {max(16, min(50, ($y2 - $y1) / 2 - 20))}]
            add_rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            continue
        }

        set device [dict get $devices [dict get $record device]]
        foreach name {D S} net [list [dict get $device drain] [dict get $device source]] {
            lassign [dict get $terminals $inst $name] x1 y1 x2 y2
            set x [centre $x1 $x2]
            set y [dict get $track_y $area $row sd $net]
            add_rect m2 $x1 [expr {$y - $pad_size / 2}] $x2 $y1
            add_via 2 $x $y
            dict lappend track_vias [list $area $row sd $net] $x
        }

        lassign [dict get $terminals $inst G] x1 y1 x2 y2
        set net [dict get $device gate]
        set channel [expr {$row + 1}]
        set x [centre $x1 $x2]
        set y [dict get $track_y $area $channel gate $net]
        add_rect m2 [expr {$x - $via_size / 2}] $y1 [expr {$x + $via_size / 2}] \
            [expr {$y + $pad_size / 2}]
        add_via 2 $x $y
        dict lappend track_vias [list $area $channel gate $net] $x
    }

    # -----------------------------------------------------------------------
    # Spines
    # -----------------------------------------------------------------------

    # A net on more than one track, and each supply, gets a metal4 spine.
    set net_tracks [dict create]
    dict for {key xs} $track_vias {
        dict lappend net_tracks [lindex $key 3] $key
    }
    set net_vias [dict create]
    set wanted [dict create]
    dict for {net keys} $net_tracks {
        if {[llength $keys] < 2 && $net ni [list $ground $supply]} continue
        set xs {}
        foreach key $keys {
            lappend xs {*}[dict get $track_vias $key]
        }
        dict set net_vias $net $xs
        dict set wanted $net [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]) / $spine_pitch)}]
    }

    set spine_slot [dict create]
    foreach net $centred_nets {
        if {[dict exists $net_vias $net]} {
            dict set spine_slot $net [nearest_slot 0 [dict values $spine_slot] \
                [dict get $net_vias $net]]
        }
    }
    foreach pair $mirrored_nets {
        lassign $pair left right
        if {![dict exists $net_vias $left] || ![dict exists $net_vias $right]} continue
        set slot [expr {max(1, (abs([dict get $wanted $left]) + abs([dict get $wanted $right])) / 2)}]
        while {![slot_free [expr {-$slot}] [dict values $spine_slot] [dict get $net_vias $left]]
               || ![slot_free $slot [dict values $spine_slot] [dict get $net_vias $right]]} {
            incr slot
        }
        dict set spine_slot $left [expr {-$slot}]
        dict set spine_slot $right $slot
    }
    dict for {net xs} $net_vias {
        if {![dict exists $spine_slot $net]} {
            dict set spine_slot $net [nearest_slot [dict get $wanted $net] \
                [dict values $spine_slot] $xs]
        }
    }

    set spine_ys [dict create]
    dict for {net slot} $spine_slot {
        set x [expr {$slot * $spine_pitch}]
        set ys {}
        foreach key [dict get $net_tracks $net] {
            set y [dict get $track_y {*}$key]
            add_via 3 $x $y
            dict lappend track_vias $key $x
            lappend ys $y
        }

        # A supply spine ends in a via stack on the inner edge of its
        # guard ring, at the side nearer to its tracks.
        if {$net in [list $ground $supply]} {
            lassign [dict get $ring [expr {$net eq $ground ? "nmos" : "pmos"}]] rx1 ry1 rx2 ry2
            if {$x - $stack_pad < $rx1 || $x + $stack_pad > $rx2} {
                error "the $net spine misses its guard ring"
            }
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {$low - $ry1 <= $ry2 - $high} {
                set y [expr {$ry1 + $ring_metal + $stack_pad / 2}]
            } else {
                set y [expr {$ry2 - $ring_metal - $stack_pad / 2}]
            }
            foreach level {1 2 3} {
                add_via $level $x $y $stack_pad
            }
            lappend ys $y
        }

        set ys [lsort -integer $ys]
        dict set spine_ys $net $ys
        add_rect m4 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - $spine_width / 2}] \
            [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + $spine_width / 2}]
    }

    # -----------------------------------------------------------------------
    # Tracks
    # -----------------------------------------------------------------------

    set track_span [dict create]
    dict for {key xs} $track_vias {
        set y [dict get $track_y {*}$key]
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
    # Guard rings and tap strips
    # -----------------------------------------------------------------------

    dict for {area bounds} $ring {
        lassign $bounds rx1 ry1 rx2 ry2
        if {$area eq "nmos"} {
            set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
        } else {
            set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        }
        set_box [centre $rx1 $rx2] [centre $ry1 $ry2] [centre $rx1 $rx2] [centre $ry1 $ry2]
        sg13g2::guard_ring [expr {($rx2 - $rx1) * 0.005}] [expr {($ry2 - $ry1) * 0.005}] \
            [dict merge $sg13g2::ruleset $kind]
    }
    property FIXED_BBOX ""

    # A tap strip crosses each ring between the two zones of every inner
    # channel, so that no diffusion is further than the 20 um of LU.a and
    # LU.b from a tap when devices grow. It meets only metal2 and up.
    dict for {area bounds} $ring {
        lassign $bounds rx1 ry1 rx2 ry2
        lassign [expr {$area eq "nmos" ? {psd psc} : {nsd nsc}}] diffusion contact
        for {set channel 1} {$channel < [dict get $rows $area count]} {incr channel} {
            set gates {}
            set drains {}
            foreach entry [dict get $tracks $area $channel] {
                set y [dict get $track_y $area $channel {*}$entry]
                if {[lindex $entry 0] eq "gate"} {
                    lappend gates $y
                } else {
                    lappend drains $y
                }
            }
            set y [centre [tcl::mathfunc::max {*}$gates] [tcl::mathfunc::min {*}$drains]]
            set x1 [expr {$rx1 + $ring_metal}]
            set x2 [expr {$rx2 - $ring_metal}]
            set cx1 [expr {$rx1 + $tap_contact}]
            set cx2 [expr {$rx2 - $tap_contact}]
            add_rect $diffusion $x1 [expr {$y - $tap_half}] $x2 [expr {$y + $tap_half}]
            add_rect $contact $cx1 [expr {$y - $ring_metal}] $cx2 [expr {$y + $ring_metal}]
            add_rect m1 $x1 [expr {$y - $ring_metal}] $cx1 [expr {$y + $ring_metal}]
            add_rect m1 $cx2 [expr {$y - $ring_metal}] $x2 [expr {$y + $ring_metal}]
        }
    }

    paint_shapes

    # -----------------------------------------------------------------------
    # Labels and ports
    # -----------------------------------------------------------------------

    # Labels go on plain metal, since one over a via moves to the via's
    # upper metal: supplies on their ring corners, spine nets between two
    # spine vias, other nets between two track vias or past a track's end.
    set named [dict create]
    foreach net $ports index [lsearch -all $ports *] {
        dict set named $net [expr {$index + 1}]
    }
    foreach net $probed_nets {
        if {![dict exists $named $net]} {
            dict set named $net 0
        }
    }
    dict for {net port} $named {
        if {$net in [list $ground $supply]} {
            lassign [dict get $ring [expr {$net eq $ground ? "nmos" : "pmos"}]] x y
            put_label $net m1 $x $y $port
            continue
        }
        if {[dict exists $spine_slot $net]} {
            set gap 0
            set ys [dict get $spine_ys $net]
            foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
                if {$high - $low > $gap} {
                    set gap [expr {$high - $low}]
                    set y [centre $low $high]
                }
            }
            if {$gap < $label_room} {
                error "no room for the label $net on its spine"
            }
            put_label $net m4 [expr {[dict get $spine_slot $net] * $spine_pitch}] $y $port
            continue
        }
        if {![dict exists $net_tracks $net]} {
            error "the net $net is not drawn"
        }
        set key [lindex [dict get $net_tracks $net] 0]
        set y [dict get $track_y {*}$key]
        set xs [lsort -integer [dict get $track_vias $key]]
        set gap 0
        foreach low [lrange $xs 0 end-1] high [lrange $xs 1 end] {
            if {$high - $low > $gap} {
                set gap [expr {$high - $low}]
                set x [centre $low $high]
            }
        }
        if {$gap < $label_room} {
            set x2 [lindex [dict get $track_span $key] 1]
            set x [expr {$x2 + $label_room / 2}]
            set_box $x2 [expr {$y - $track_width / 2}] \
                [expr {$x2 + $label_room}] [expr {$y + $track_width / 2}]
            paint m3
        }
        put_label $net m3 $x $y $port
    }

    # -----------------------------------------------------------------------
    # Output
    # -----------------------------------------------------------------------

    select top cell
    lassign [get_box] x1 y1 x2 y2
    puts [format "%s: %.2f um x %.2f um" $top_cell \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    writeall force
    gds write [file join ../.. $gds_folder $top_cell.gds]

} problem]} {
    puts stderr "az_core.tcl: $problem"
    puts stderr $::errorInfo
    exit 1
}
exit 0
