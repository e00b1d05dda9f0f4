# ---------------------------------------------------------------------------
# cells.tcl  Magic cells, generated devices and their terminals
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Top cell and devices
# ---------------------------------------------------------------------------

proc layout::open_cell {} {
    use top_cell mag_folder gds_folder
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
}

# Every device is made at a parking place and moved once all sizes are
# known. The gate is contacted at the top only.
proc layout::make_devices {instances} {
    set park 0
    dict for {inst record} $instances {
        set_box $park -40000 $park -40000
        magic::gencell sg13g2::[dict get $record model] $inst \
            w [dict get $record w] l [dict get $record l] nf [dict get $record ng] m 1 \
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
    return $instances
}

proc layout::write_cell {gds_file} {
    use top_cell
    select top cell
    lassign [get_box] x1 y1 x2 y2
    puts [format "%s: %.2f um x %.2f um" $top_cell \
        [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    writeall force
    gds write $gds_file
}

# ---------------------------------------------------------------------------
# Written cells
# ---------------------------------------------------------------------------

proc layout::read_lines {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Magic writes each cell at the coarsest scale that holds it, so every
# file's coordinates are scaled by its own magscale line.
proc layout::mag_scale {lines} {
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            return [expr {2.0 * $numerator / $denominator}]
        }
    }
    return 2.0
}

proc layout::read_uses {path} {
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

# Terminals D, S and G of a generated device, each a list of outlines of
# the metal2 and via1 shapes on one diffusion strip or gate contact.
# Strips are drain and source in turn from the left. The generator leaves
# the last strip of a fingered device unlabelled, so it is named by its
# place and the labelled strips are checked against theirs.
proc layout::read_terminals {path} {
    set lines [read_lines $path]
    set scale [mag_scale $lines]
    set section ""
    set rects {}
    set labels {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section in {metal2 via1} && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
        if {$section eq "labels" && [regexp {^rlabel\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> x y name]} {
            lappend labels $name [list $x $y $x $y]
        }
    }

    # joined shapes
    set groups {}
    foreach rect $rects {
        set merged [list $rect]
        set rest {}
        foreach group $groups {
            set joined 0
            foreach member $group {
                if {[touches $rect $member]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend merged {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end $merged]
    }

    # strips and gate contacts
    set strips {}
    set terminals [dict create D {} S {} G {}]
    foreach group $groups {
        set kind ""
        foreach {name point} $labels {
            foreach member $group {
                if {[touches $point $member]} {
                    set kind [string index $name 0]
                }
            }
        }
        set outline [lmap value [outline $group] {expr {$value * $scale}}]
        if {$kind eq "G"} {
            dict lappend terminals G $outline
        } else {
            lappend strips [list $outline $kind]
        }
    }
    foreach strip [lsort -real -index {0 0} $strips] index [lsearch -all $strips *] {
        lassign $strip outline kind
        set name [expr {$index % 2 ? "S" : "D"}]
        if {$kind ni [list "" $name]} {
            error "$path: strip $index is labelled $kind, not $name"
        }
        dict lappend terminals $name $outline
    }
    foreach name {D S G} {
        if {[llength [dict get $terminals $name]] == 0} {
            error "$path has no terminal $name with via1 to metal2"
        }
    }
    return $terminals
}

proc layout::outline {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Terminal positions are read from the written cells, because findlabel
# does not work inside a placed subcell in batch mode.
proc layout::read_placed_terminals {instances} {
    use top_cell
    writeall force
    set uses [read_uses $top_cell.mag]
    set cell_terminals [dict create]
    set terminals [dict create]
    dict for {inst record} $instances {
        set def [dict get $uses $inst def]
        if {![dict exists $cell_terminals $def]} {
            dict set cell_terminals $def [read_terminals $def.mag]
        }
        set transform [dict get $uses $inst transform]
        foreach name {D S G} {
            dict set terminals $inst $name [lmap rect [dict get $cell_terminals $def $name] {
                transform_rect $transform $rect
            }]
        }
    }
    return $terminals
}
