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

# Spines that run beside a spine at slot k and within two slots of it, as
# a dict of offset and net
proc layout::spine_neighbours {slot range spine_slot spine_range} {
    set found [dict create]
    dict for {net taken} $spine_slot {
        set offset [expr {$taken - $slot}]
        if {$offset != 0 && abs($offset) <= 2
            && [overlaps $range [dict get $spine_range $net]]} {
            dict set found $offset $net
        }
    }
    return $found
}

proc layout::overlaps {first second} {
    lassign $first low high
    lassign $second other_low other_high
    expr {$low <= $other_high && $other_low <= $high}
}

proc layout::mirror_net {net} {
    use mirrored_nets
    foreach pair $mirrored_nets {
        lassign $pair left right
        if {$net eq $left} {
            return $right
        }
        if {$net eq $right} {
            return $left
        }
    }
    return $net
}

# The spines of a mirrored pair at slots -k and k must see mirrored
# neighbours: none, one shared centre spine, or another mirrored pair.
proc layout::mirrored_neighbours {slot left right spine_slot spine_range} {
    lassign [dict get $spine_range $left] left_low left_high
    lassign [dict get $spine_range $right] right_low right_high
    set range [list [expr {min($left_low, $right_low)}] [expr {max($left_high, $right_high)}]]
    dict set spine_slot $left [expr {-$slot}]
    dict set spine_slot $right $slot
    set left_side [spine_neighbours [expr {-$slot}] $range $spine_slot $spine_range]
    set right_side [spine_neighbours $slot $range $spine_slot $spine_range]
    if {[dict size $left_side] != [dict size $right_side]} {
        return 0
    }
    dict for {offset net} $left_side {
        set mirror_offset [expr {-$offset}]
        if {![dict exists $right_side $mirror_offset]
            || [dict get $right_side $mirror_offset] ne [mirror_net $net]} {
            return 0
        }
    }
    return 1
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
            foreach rect [dict get $terminals $inst $name] {
                lassign $rect x1 y1 x2 y2
                if {$y2 - $y1 < 80} {
                    set y [centre $y1 $y2]
                    add_rect m1 [expr {$x1 - 10}] [expr {$y - 50}] [expr {$x2 + 10}] $y
                }
            }
        }

        if {[dict get $record dummy]} {
            lassign [lsort -integer -index 0 [list \
                [lindex [dict get $terminals $inst D] 0] \
                [lindex [dict get $terminals $inst S] 0]]] left right
            lassign $left lx1 ly1 lx2 ly2
            lassign $right sx1 sy1 sx2 sy2
            lassign [lindex [dict get $terminals $inst G] 0] gx1 gy1 gx2 gy2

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

        # every strip down to its track
        set device [dict get $devices [dict get $record device]]
        foreach name {D S} net [list [dict get $device drain] [dict get $device source]] {
            set y [dict get $track_y $area $row sd $net]
            foreach rect [dict get $terminals $inst $name] {
                lassign $rect x1 y1 x2 y2
                set x [centre $x1 $x2]
                add_rect m2 $x1 [expr {$y - $pad_size / 2}] $x2 $y1
                add_via 2 $x $y
                dict lappend track_vias [list $area $row sd $net] $x
            }
        }

        # every gate contact up to its track
        set net [dict get $device gate]
        set channel [expr {$row + 1}]
        set y [dict get $track_y $area $channel gate $net]
        foreach rect [dict get $terminals $inst G] {
            lassign $rect x1 y1 x2 y2
            set x [centre $x1 $x2]
            add_rect m2 [expr {$x - $via_size / 2}] $y1 [expr {$x + $via_size / 2}] \
                [expr {$y + $pad_size / 2}]
            add_via 2 $x $y
            dict lappend track_vias [list $area $channel gate $net] $x
        }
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
    set spine_range [dict create]
    dict for {net keys} $net_tracks {
        if {[llength $keys] < 2 && $net ni [list $ground $supply]} continue
        set xs {}
        set ys {}
        foreach key $keys {
            lappend xs {*}[dict get $track_vias $key]
            lappend ys [dict get $track_y {*}$key]
        }
        if {$net in [list $ground $supply]} {
            lassign [dict get $ring [expr {$net eq $ground ? "nmos" : "pmos"}]] - ry1 - ry2
            lappend ys $ry1 $ry2
        }
        dict set net_vias $net $xs
        dict set wanted $net [expr {round([tcl::mathop::+ {*}$xs] / double([llength $xs]) / $spine_pitch)}]
        dict set spine_range $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }

    # centred, mirrored, then the rest
    set spine_slot [dict create]
    foreach net $centred_nets {
        if {[dict exists $net_vias $net]} {
            dict set spine_slot $net [nearest_slot 0 [dict values $spine_slot] \
                [dict get $net_vias $net]]
        }
    }
    set mirrored {}
    foreach pair $mirrored_nets {
        lassign $pair left right
        if {![dict exists $net_vias $left] || ![dict exists $net_vias $right]} continue
        set slot [expr {max(1, (abs([dict get $wanted $left]) + abs([dict get $wanted $right])) / 2)}]
        while {![slot_free [expr {-$slot}] [dict values $spine_slot] [dict get $net_vias $left]]
               || ![slot_free $slot [dict values $spine_slot] [dict get $net_vias $right]]
               || ![mirrored_neighbours $slot $left $right $spine_slot $spine_range]} {
            incr slot
        }
        dict set spine_slot $left [expr {-$slot}]
        dict set spine_slot $right $slot
        lappend mirrored $left $right
    }

    # Other spines keep two slots away from a mirrored one they run beside.
    dict for {net xs} $net_vias {
        if {[dict exists $spine_slot $net]} continue
        set blocked [dict values $spine_slot]
        foreach other $mirrored {
            if {[overlaps [dict get $spine_range $net] [dict get $spine_range $other]]} {
                set slot [dict get $spine_slot $other]
                lappend blocked {*}[lmap offset {-2 -1 1 2} {expr {$slot + $offset}}]
            }
        }
        dict set spine_slot $net [nearest_slot [dict get $wanted $net] $blocked $xs]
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

# Metal3 runs from the first via of a track to its last. The two tracks
# of a mirrored pair in one zone are then drawn as mirror images, each
# grown to cover the other's reflection.
proc layout::draw_tracks {track_vias track_y} {
    use mirrored_nets track_width min_track
    set track_span [dict create]
    dict for {key xs} $track_vias {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_width / 2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_width / 2}]
        if {$x2 - $x1 < $min_track} {
            set grow [expr {($min_track - ($x2 - $x1) + 1) / 2}]
            incr x1 -$grow
            incr x2 $grow
        }
        dict set track_span $key [list $x1 $x2]
    }

    # mirrored pairs
    dict for {key span} $track_span {
        lassign $key area channel zone net
        foreach pair $mirrored_nets {
            lassign $pair left right
            set other [list $area $channel $zone $right]
            if {$net ne $left || ![dict exists $track_span $other]} continue
            lassign $span lx1 lx2
            lassign [dict get $track_span $other] rx1 rx2
            set x1 [expr {min($lx1, -$rx2)}]
            set x2 [expr {max($lx2, -$rx1)}]
            dict set track_span $key [list $x1 $x2]
            dict set track_span $other [list [expr {-$x2}] [expr {-$x1}]]
        }
    }

    dict for {key span} $track_span {
        lassign $span x1 x2
        set y [dict get $track_y {*}$key]
        add_rect m3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
    }
    return $track_span
}
