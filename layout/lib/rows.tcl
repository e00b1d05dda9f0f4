# ---------------------------------------------------------------------------
# rows.tcl  device rows with dummies, channels and placement
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Rows and units
# ---------------------------------------------------------------------------

# Units right of a row's centre are mirrored, so each row is symmetric
# about the axis x = 0.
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
    return [list $instances $rows]
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

# Channel c lies below row c. Its lower zone holds a track for each
# gate net of row c-1, its upper zone one for each drain and source
# net of row c, so gate risers and drain stripes never meet.
proc layout::assign_tracks {rows instances devices} {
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
    return $tracks
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# rows upwards, then the guard ring of each area
proc layout::place_rows {rows instances tracks} {
    use device_gap channel_edge track_pitch ring_inset_x ring_inset_y ring_gap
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
    return [list $track_y $ring]
}
