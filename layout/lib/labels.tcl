# ---------------------------------------------------------------------------
# labels.tcl  net labels and ports of the top cell
# ---------------------------------------------------------------------------

proc layout::put_label {name layer x y port} {
    set_box $x $y $x $y
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# Labels go on plain metal, since one over a via moves to the via's
# upper metal: supplies on their ring corners, spine nets between two
# spine vias, other nets between two track vias or past the track's outer
# end, which keeps clear of a mirrored partner on the same level.
proc layout::put_labels {ports ring net_tracks spine_slot spine_ys track_y track_vias track_span} {
    use ground supply probed_nets spine_pitch track_width label_room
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
            lassign [dict get $track_span $key] x1 x2
            if {$x1 + $x2 < 0} {
                set end [expr {$x1 - $label_room}]
            } else {
                set end [expr {$x2 + $label_room}]
            }
            set x [centre $end [expr {$x1 + $x2 < 0 ? $x1 : $x2}]]
            set_box [expr {min($end, $x2)}] [expr {$y - $track_width / 2}] \
                [expr {max($end, $x1)}] [expr {$y + $track_width / 2}]
            paint m3
        }
        put_label $net m3 $x $y $port
    }
}
