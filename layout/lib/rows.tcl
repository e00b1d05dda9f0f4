# ---------------------------------------------------------------------------
# rows.tcl  device rows with dummies, channels and placement
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Rows and units
# ---------------------------------------------------------------------------

# Width of one finger, on the 5 nm grid. The schematic's w is the total
# width of a unit, which the generator splits into nf fingers of w/nf.
proc layout::finger_width {name device} {
    set fingers [dict get $device ng]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$name has ng=$fingers"
    }
    set steps [expr {[steps [dict get $device w]] / double($fingers)}]
    if {$steps != round($steps)} {
        error "$name: w=[dict get $device w]u does not split into $fingers fingers on the 5 nm grid"
    }
    return [string trimright [string trimright [format %.3f [expr {round($steps) * 0.005}]] 0] .]
}

# Each row is symmetric about the axis x = 0, and neighbouring units face
# each other with like terminals: the two units at the centre share their
# sources, the next ones out their drains, and so on. In an ABBA row the
# drains of A and B then sit side by side, so both see the same neighbour.
# Dummies are single fingers as wide as one finger of their neighbour.
proc layout::build_rows {devices} {
    use schematic ground supply nmos_rows pmos_rows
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
                if {[dict get $device bulk] ne $tie} {
                    error "$name has its bulk on [dict get $device bulk], the guard ring is $tie"
                }
                dict incr used $name
                set outward [expr {min($index, $count - 1 - $index)}]
                set mirror [expr {(($count - 1) / 2 - $outward) % 2}]
                if {2 * $index > $count - 1} {
                    set mirror [expr {1 - $mirror}]
                } elseif {2 * $index == $count - 1} {
                    set mirror 0
                }
                lappend slots [list ${name}_[dict get $used $name] $name $mirror]
            }
            set tag [string index $area 0]$row
            set slots [linsert $slots 0 [list dummy_${tag}_left [lindex $slots 0 1] 0]]
            lappend slots [list dummy_${tag}_right [lindex $slots end 1] 1]

            set members {}
            foreach slot $slots {
                lassign $slot inst name mirror
                set device [dict get $devices $name]
                set dummy [string match dummy_* $inst]
                dict set instances $inst [dict create area $area row $row \
                    device $name dummy $dummy mirror $mirror model $model \
                    w [finger_width $name $device] l [dict get $device l] \
                    ng [expr {$dummy ? 1 : [dict get $device ng]}]]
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
    return [list $instances $rows]
}

# Left edge of every unit, and the outline in x of every row. The middle
# of each row, a unit's centre or the gap between two units, is placed on
# x = 0, so the two halves of a row mirror each other even when their
# widths differ.
proc layout::unit_positions {rows instances} {
    use device_gap
    set positions [dict create]
    foreach area {nmos pmos} {
        for {set row 0} {$row < [dict get $rows $area count]} {incr row} {
            set members [dict get $rows $area $row]
            set count [llength $members]
            set x 0
            set edges {}
            foreach inst $members {
                set width [dict get $instances $inst width]
                lappend edges $x [expr {$x + $width}]
                incr x [expr {$width + $device_gap}]
            }
            set middle [expr {[lindex $edges [expr {$count - 1}]] + [lindex $edges $count]}]
            set shift [expr {-$middle / 2}]
            foreach inst $members {left right} $edges {
                dict set positions $inst [expr {$left + $shift}]
            }
            dict set positions $area outline$row \
                [list $shift [expr {[lindex $edges end] + $shift}]]
        }
    }
    return $positions
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

# Channel c lies below row c. Its lower zone holds a track for each
# gate net of row c-1, its upper zone one for each drain and source
# net of row c, so gate risers and drain stripes never meet. A channel
# is a list of levels from the bottom, and a level holds one track or
# the two tracks of a mirrored pair.
proc layout::assign_tracks {rows instances devices positions} {
    set tracks [dict create]
    set splits [dict create]
    foreach area {nmos pmos} {
        set count [dict get $rows $area count]
        for {set channel 0} {$channel <= $count} {incr channel} {
            set levels {}
            if {$channel > 0} {
                set spans [net_spans [dict get $rows $area [expr {$channel - 1}]] \
                    $instances $devices $positions {gate}]
                lappend levels {*}[zone_levels gate $spans splits]
            }
            if {$channel < $count} {
                set spans [net_spans [dict get $rows $area $channel] \
                    $instances $devices $positions {drain source}]
                lappend levels {*}[zone_levels sd $spans splits]
            }
            dict set tracks $area $channel $levels
        }
    }
    return $tracks
}

# outline in x of the units that each net of a row meets, in order of
# first appearance
proc layout::net_spans {members instances devices positions terminals} {
    set spans [dict create]
    foreach inst $members {
        set record [dict get $instances $inst]
        if {[dict get $record dummy]} continue
        set device [dict get $devices [dict get $record device]]
        set left [dict get $positions $inst]
        set right [expr {$left + [dict get $record width]}]
        foreach terminal $terminals {
            set net [dict get $device $terminal]
            set span [list $left $right]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                set span [list [expr {min($left, $low)}] [expr {max($right, $high)}]]
            }
            dict set spans $net $span
        }
    }
    return $spans
}

# The nets of a mirrored pair share one level when the left net lies
# wholly left of the axis and the right net wholly right of it.
# Otherwise the pair takes two levels placed symmetrically about the
# middle of the zone, round the zone's other nets. The lower of the two
# sits next to the gate zone, so the nets take turns there from one split
# to the next.
proc layout::zone_levels {zone spans splits_name} {
    use mirrored_nets
    upvar 1 $splits_name splits
    set middle {}
    set outer {}
    set placed {}
    dict for {net span} $spans {
        if {$net in $placed} continue
        set pair {}
        foreach candidate $mirrored_nets {
            if {$net in $candidate && [dict exists $spans [lindex $candidate 0]]
                && [dict exists $spans [lindex $candidate 1]]} {
                set pair $candidate
                break
            }
        }
        if {$pair eq ""} {
            lappend middle [list [list $zone $net]]
            lappend placed $net
            continue
        }
        lassign $pair left right
        lappend placed $left $right
        if {[lindex [dict get $spans $left] 1] < 0 && [lindex [dict get $spans $right] 0] > 0} {
            lappend middle [list [list $zone $left] [list $zone $right]]
        } else {
            dict incr splits $pair
            if {[dict get $splits $pair] % 2} {
                lappend outer [list $zone $left] [list $zone $right]
            } else {
                lappend outer [list $zone $right] [list $zone $left]
            }
        }
    }

    set levels $middle
    for {set index [expr {[llength $outer] - 2}]} {$index >= 0} {incr index -2} {
        lassign [lrange $outer $index [expr {$index + 1}]] lower upper
        set levels [list [list $lower] {*}$levels [list $upper]]
    }
    return $levels
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# rows upwards, then the guard ring of each area
proc layout::place_rows {rows instances tracks positions} {
    use channel_edge track_pitch zone_gap ring_inset_x ring_inset_y ring_gap
    set track_y [dict create]
    set ring [dict create]
    set base 0
    foreach area {nmos pmos} {
        set count [dict get $rows $area count]
        set half 0
        for {set row 0} {$row < $count} {incr row} {
            lassign [dict get $positions $area outline$row] left right
            set half [expr {max($half, -$left, $right)}]
        }

        set y [expr {$base + $ring_inset_y + $channel_edge}]
        for {set channel 0} {$channel <= $count} {incr channel} {
            set zone ""
            foreach level [dict get $tracks $area $channel] {
                set next [lindex $level 0 0]
                if {$zone eq "gate" && $next eq "sd"} {
                    incr y [expr {$zone_gap - $track_pitch}]
                }
                set zone $next
                foreach entry $level {
                    dict set track_y $area $channel {*}$entry $y
                }
                incr y $track_pitch
            }
            if {$zone ne ""} {
                incr y -$track_pitch
            }
            incr y $channel_edge
            if {$channel == $count} break

            set height 0
            foreach inst [dict get $rows $area $channel] {
                select cell $inst
                move to [um [dict get $positions $inst]] [um $y]
                set height [expr {max($height, [dict get $instances $inst height])}]
            }
            incr y [expr {$height + $channel_edge}]
        }

        # an even ring height keeps the ring's centre on the grid
        set top [expr {$y + $ring_inset_y}]
        incr top [expr {($top - $base) % 2}]
        set side [expr {$half + $ring_inset_x}]
        dict set ring $area [list [expr {-$side}] $base $side $top]
        set base [expr {$top + $ring_gap}]
    }
    select clear
    return [list $track_y $ring]
}
