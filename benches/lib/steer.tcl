# ---------------------------------------------------------------------------
# steer.tcl  steering limit of the auxiliary pairs against I_tail,aux/G
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] handcheck.tcl]
source [file join [file dirname [info script]] .. .. signoff rows.tcl]

namespace eval steer {
    variable threshold 0.10
    variable tolerance 0.15
    variable held      1e-3
    variable vin       0.6

    variable cells {
        main_amp {deck benches/main_amp/steer.sp netlist design/main_amp.spice levels {vauxn vin}}
        az_core  {deck benches/az_core/steer.sp  netlist design/az_core.spice  levels {vout vauxn vin}}
    }

    variable values  {itail gp gn gaux}
    variable columns {cell corner temp vdd vauxn itail_ua g_us limit_mv corr0_mv
                      vaux_low_mv steer_low_mv vaux_high_mv steer_high_mv steer_mv ratio}
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

proc steer::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "steer: $name has a value that is not a number: $value"
    }
}

# Lines "name = V" and "point VAUX CORR [HELD]" between the markers. Any
# other line there, and any error line of ngspice, is refused, so a
# changed output never reads as a plateau.
proc steer::parse {text} {
    variable values
    set op     [dict create]
    set points {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line]} { error "steer: ngspice reported: $line" }
        if {$line eq "steer-begin"} { set inside 1; continue }
        if {$line eq "steer-end"}   { set inside 0; continue }
        if {!$inside || $line eq ""} continue
        if {[regexp {^point (\S+) (\S+)(?: (\S+))?$} $line -> vaux corr out]} {
            number vaux $vaux
            number correction $corr
            set point [list $vaux $corr]
            if {$out ne ""} {
                number "distance from the hold level" $out
                lappend point $out
            }
            lappend points $point
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            number $name $value
            dict set op $name $value
        } else {
            error "steer: unparsed line: $line"
        }
    }
    foreach name $values {
        if {![dict exists $op $name]} { error "steer: no value of $name" }
    }
    if {[llength $points] < 5} { error "steer: [llength $points] points of the sweep, not enough" }
    set widths [lsort -unique [lmap point $points { llength $point }]]
    if {[llength $widths] > 1} { error "steer: some points of the sweep lack the hold level" }
    list $op $points
}

# OUT must stay at the hold level over the whole sweep, or the servo has
# run out of range.
proc steer::check_held {points} {
    variable held
    set worst 0.0
    foreach point $points {
        if {[llength $point] < 3} return
        set worst [expr {max($worst, abs([lindex $point 2]))}]
    }
    if {$worst > $held} {
        error [format "steer: OUT left the hold level by %.2f mV in the sweep" [expr {1e3 * $worst}]]
    }
}

# ---------------------------------------------------------------------------
# Plateau
# ---------------------------------------------------------------------------

# The slope of each step of the sweep stands at the step's midpoint. The
# slope at zero is interpolated between the two midpoints around it.
proc steer::segments {points} {
    set result {}
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $this x0 y0
        lassign $next x1 y1
        if {$x1 <= $x0} { error "steer: the sweep does not rise at $x1 V" }
        lappend result [list [expr {0.5 * ($x0 + $x1)}] [expr {($y1 - $y0) / ($x1 - $x0)}]]
    }
    return $result
}

proc steer::interpolate {points x} {
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $this x0 y0
        lassign $next x1 y1
        if {$x >= $x0 && $x <= $x1} {
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    error "steer: $x V lies outside the sweep"
}

proc steer::slope_at_zero {segments} {
    foreach this [lrange $segments 0 end-1] next [lrange $segments 1 end] {
        lassign $this m0 s0
        lassign $next m1 s1
        if {$m0 <= 0.0 && $m1 >= 0.0} {
            set slope [expr {$s0 + (0.0 - $m0) / ($m1 - $m0) * ($s1 - $s0)}]
            if {$slope == 0.0} { error "steer: no correction grows at zero" }
            return $slope
        }
    }
    error "steer: the sweep does not cross zero"
}

# Walks out from zero on one side (direction 1 or -1) to the first step
# whose slope is below the threshold times the slope at zero, and gives
# the point where the ratio crosses the threshold.
proc steer::crossing {segments slope direction} {
    variable threshold
    if {$direction < 0} { set segments [lreverse $segments] }
    set previous [list 0.0 1.0]
    foreach segment $segments {
        lassign $segment middle value
        if {$direction * $middle <= 0.0} continue
        set ratio [expr {$value / $slope}]
        if {$ratio < $threshold} {
            lassign $previous m0 r0
            return [expr {$m0 + ($r0 - $threshold) / ($r0 - $ratio) * ($middle - $m0)}]
        }
        set previous [list $middle $ratio]
    }
    set side [expr {$direction > 0 ? "positive" : "negative"}]
    error [format "steer: no plateau on the %s side within the sweep, slope still %.1f %% of its value at zero" \
        $side [expr {100.0 * [lindex $previous 1]}]]
}

# Corrections in V at the plateau on each side, signed, and the least
# magnitude.
proc steer::plateau {points} {
    set segments [segments $points]
    set slope [slope_at_zero $segments]
    set low_at  [crossing $segments $slope -1]
    set high_at [crossing $segments $slope 1]
    set low  [interpolate $points $low_at]
    set high [interpolate $points $high_at]
    dict create slope $slope low $low high $high low_at $low_at high_at $high_at \
        least [expr {min(abs($low), abs($high))}] \
        side [expr {abs($low) <= abs($high) ? "low" : "high"}] \
        zero [interpolate $points 0.0]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# G is the mean gm of the two primary devices, each with all its units.
proc steer::limit {op} {
    set g [expr {0.5 * ([dict get $op gp] + [dict get $op gn])}]
    if {$g <= 0.0} { error "steer: primary gm $g is not positive" }
    expr {[dict get $op itail] / $g}
}

proc steer::compare {op plateau} {
    variable tolerance
    handcheck::agrees steer $tolerance [limit $op] [dict get $plateau least]
}

# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

# Window centre of the condition from the centres of az_core, matched on
# the MOS process, temperature, supply and input level.
proc steer::centre {path corner temp vdd} {
    variable vin
    set found {}
    foreach condition [rows::read_centres $path] {
        set process [dict get [dict get $rows::corners [dict get $condition corner]] process]
        if {$process eq $corner && [dict get $condition temp] == $temp
                && [dict get $condition vdd] == $vdd && [dict get $condition vin] == $vin} {
            lappend found [dict get $condition centre]
        }
    }
    set found [lsort -unique -real $found]
    if {[llength $found] != 1} {
        error "steer: [llength $found] window centres for $corner $temp C $vdd V, not one"
    }
    lindex $found 0
}

proc steer::models {} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return $kit/ihp-sg13g2/libs.tech/ngspice
}

proc steer::readable {path} {
    if {![file readable $path]} { error "steer: no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Copy of the cell's deck with the kit's corner, temperature and supply
# after its title line, and its own levels replaced.
proc steer::deck {root cell corner temp vdd levels} {
    variable cells
    if {![dict exists $cells $cell]} { error "steer: unknown cell $cell" }
    set setup [dict get $cells $cell]
    set text [readable $root/[dict get $setup deck]]
    set netlist $root/[dict get $setup netlist]
    readable $netlist
    set models [models]/models
    foreach name {cornerMOSlv.lib cornerCAP.lib} { readable $models/$name }
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]
    foreach name [dict get $setup levels] {
        if {![dict exists $levels $name]} { error "steer: no level $name for $cell" }
        if {![regsub -line "^(\\.param\\s.*\\m$name)=\\S+" $body "\\1=[dict get $levels $name]" body]} {
            error "steer: [dict get $setup deck] sets no .param $name"
        }
    }
    set header [list [lindex $lines 0] \
        ".lib $models/cornerMOSlv.lib mos_$corner" ".lib $models/cornerCAP.lib cap_typ" \
        ".temp $temp" ".param vdd=$vdd" ".include $netlist"]
    return [join $header \n]\n$body
}

# The shared runner, with the kit found at its default place when
# PDK_ROOT is not set.
proc steer::ngspice {folder deck} {
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    readable [models]/.spiceinit
    handcheck::ngspice steer $folder $deck
}

# One cell at one condition, with AUXN (and OUT of az_core) at the window
# centre unless vauxn is given. Gives a dict of the row's figures.
proc steer::measure {root cell corner temp vdd {vauxn {}} {folder {}}} {
    variable vin
    if {$vauxn eq ""} { set vauxn [centre $root/benches/az_core/centres.txt $corner $temp $vdd] }
    set levels [dict create vauxn $vauxn vout $vauxn vin $vin]
    if {$folder eq ""} { set folder $root/build/steer/${cell}_${corner}_${temp}C_${vdd}V }
    set output [ngspice $folder [deck $root $cell $corner $temp $vdd $levels]]
    figures $cell $corner $temp $vdd $vauxn $output
}

proc steer::figures {cell corner temp vdd vauxn output} {
    lassign [parse $output] op points
    check_held $points
    set plateau [plateau $points]
    lassign [compare $op $plateau] pass difference
    set g [expr {0.5 * ([dict get $op gp] + [dict get $op gn])}]
    set limit [limit $op]
    dict create cell $cell corner $corner temp $temp vdd $vdd vauxn $vauxn \
        itail_ua [expr {1e6 * [dict get $op itail]}] g_us [expr {1e6 * $g}] \
        limit_mv [expr {1e3 * $limit}] corr0_mv [expr {1e3 * [dict get $plateau zero]}] \
        steer_low_mv [expr {1e3 * [dict get $plateau low]}] \
        steer_high_mv [expr {1e3 * [dict get $plateau high]}] \
        steer_mv [expr {1e3 * [dict get $plateau least]}] \
        vaux_low_mv [expr {1e3 * [dict get $plateau low_at]}] \
        vaux_high_mv [expr {1e3 * [dict get $plateau high_at]}] \
        ratio [expr {[dict get $plateau least] / $limit}] \
        slope [dict get $plateau slope] slope_op [expr {[dict get $op gaux] / $g}] pass $pass
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

proc steer::line {row} {
    set first [format "%-8s %-3s %4s C %4s V  AUXN %.3f V  I_tail,aux %.3f uA  G %.2f uS  I/G %.1f mV\
            slope at zero %.4f, gm_aux/G %.4f" \
        [dict get $row cell] [dict get $row corner] [dict get $row temp] [dict get $row vdd] \
        [dict get $row vauxn] [dict get $row itail_ua] [dict get $row g_us] [dict get $row limit_mv] \
        [dict get $row slope] [dict get $row slope_op]]
    set second [format "    plateau %+.1f mV at %+.0f mV, %+.1f mV at %+.0f mV, least %.1f mV, ratio %.3f %s" \
        [dict get $row steer_low_mv] [dict get $row vaux_low_mv] \
        [dict get $row steer_high_mv] [dict get $row vaux_high_mv] \
        [dict get $row steer_mv] [dict get $row ratio] \
        [expr {[dict get $row pass] ? "agrees" : "DIFFERS"}]]
    return $first\n$second
}

# The generator's line comes first and the banner after it.
proc steer::csv {rows command name} {
    variable columns
    set rule "# [string repeat - 75]"
    set lines [list "# generated by benches/lib/steer.tcl, not edited by hand, with: $command" \
        $rule "# $name  steering limits of the auxiliary pairs" $rule [join $columns ,]]
    foreach row $rows {
        set cells {}
        foreach column $columns {
            set value [dict get $row $column]
            switch -- $column {
                itail_ua - g_us      { lappend cells [format %.4f $value] }
                vaux_low_mv - vaux_high_mv { lappend cells [format %.0f $value] }
                limit_mv - corr0_mv - steer_low_mv - steer_high_mv - steer_mv {
                    lappend cells [format %.2f $value]
                }
                ratio                { lappend cells [format %.3f $value] }
                default              { lappend cells $value }
            }
        }
        lappend lines [join $cells ,]
    }
    join $lines \n
}

proc steer::write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.partial w]
    puts $handle $text
    close $handle
    file rename -force $path.partial $path
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh benches/lib/steer.tcl [--cell main_amp|az_core] [--vauxn V]
#     [--csv FILE] [CORNER,TEMP,VDD ...]
proc steer::main {argv} {
    variable cells
    set root [file normalize [file join [file dirname [info script]] ../..]]
    set chosen [dict keys $cells]
    set vauxn ""
    set path ""
    set conditions {}
    set words $argv
    while {[llength $words]} {
        set words [lassign $words key]
        switch -glob -- $key {
            --cell  { set words [lassign $words chosen] }
            --vauxn { set words [lassign $words vauxn] }
            --csv   { set words [lassign $words path] }
            --*     { error "steer: unknown option $key" }
            default {
                set fields [split $key ,]
                if {[llength $fields] != 3} { error "steer: condition $key is not CORNER,TEMP,VDD" }
                lappend conditions $fields
            }
        }
    }
    foreach cell $chosen {
        if {![dict exists $cells $cell]} { error "steer: unknown cell $cell" }
    }
    if {![llength $conditions]} { set conditions {{tt 27 1.2}} }

    set rows {}
    set ok 1
    foreach cell $chosen {
        foreach condition $conditions {
            set row [measure $root $cell {*}$condition $vauxn]
            puts [line $row]
            if {![dict get $row pass]} { set ok 0 }
            lappend rows $row
        }
    }
    if {$path ne ""} {
        write $path [csv $rows [join [concat tclsh benches/lib/steer.tcl $argv]] [file tail $path]]
    }
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {steer::main $argv} ok]} {
        puts stderr $ok
        exit 2
    }
    exit [expr {$ok ? 0 : 1}]
}
