# ---------------------------------------------------------------------------
# route.tcl  device wiring, spines and channel tracks
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Spine slots
# ---------------------------------------------------------------------------

# Slot k lies at x = k * spine_pitch. A spine keeps a pad's width away
# from the vias of its own net, so via2 and via3 never partly overlap.
proc layout::slot_free {slot taken vias} {
    use spine_pitch pad_size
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

proc layout::nearest_slot {start taken vias} {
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
# Device wiring
# ---------------------------------------------------------------------------

# via x positions: {area channel zone net} -> list
proc layout::wire_devices {instances devices terminals track_y ring} {
    use pad_size via_size ring_metal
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
    return $track_vias
}

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------

# A net on more than one track, and each supply, gets a metal4 spine.
proc layout::draw_spines {track_vias track_y ring} {
    use ground supply centred_nets mirrored_nets \
        spine_pitch spine_width stack_pad ring_metal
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

    # centred, mirrored, then the rest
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
    return [list $track_vias $net_tracks $spine_slot $spine_ys]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# metal3 from the first via of a track to its last
proc layout::draw_tracks {track_vias track_y} {
    use track_width min_track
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
    return $track_span
}
