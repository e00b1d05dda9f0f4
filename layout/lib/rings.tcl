# ---------------------------------------------------------------------------
# rings.tcl  guard rings and tap strips of each area
# ---------------------------------------------------------------------------

proc layout::draw_rings {ring} {
    dict for {area bounds} $ring {
        lassign $bounds rx1 ry1 rx2 ry2
        if {$area eq "nmos"} {
            set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
        } else {
            set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        }
        set_box [centre $rx1 $rx2] [centre $ry1 $ry2] [centre $rx1 $rx2] [centre $ry1 $ry2]
        ::sg13g2::guard_ring [expr {($rx2 - $rx1) * 0.005}] [expr {($ry2 - $ry1) * 0.005}] \
            [dict merge $::sg13g2::ruleset $kind]
    }
    property FIXED_BBOX ""
}

# A tap strip crosses each ring between the two zones of every inner
# channel, so that no diffusion is further than the 20 um of LU.a and
# LU.b from a tap when devices grow. It meets only metal2 and up.
proc layout::draw_taps {ring rows tracks track_y} {
    use ring_metal tap_half tap_contact
    dict for {area bounds} $ring {
        lassign $bounds rx1 ry1 rx2 ry2
        lassign [expr {$area eq "nmos" ? {psd psc} : {nsd nsc}}] diffusion contact
        for {set channel 1} {$channel < [dict get $rows $area count]} {incr channel} {
            set gates {}
            set drains {}
            foreach entry [concat {*}[dict get $tracks $area $channel]] {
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
}
