# ---------------------------------------------------------------------------
# shifts.tcl  main bench vshift that puts OUT at the range ends
# ---------------------------------------------------------------------------

# OUT settles at INP + vshift plus the input difference that the
# auxiliary inputs and IBIAS set, about 13 mV with AUXP 60 mV off AUXN, so
# each case is searched with signoff sim: a first call at the plain shift,
# then one call a pass with the shift moved by the distance OUT missed.

source [file join [file dirname [info script]] .. az_core window.tcl]
source [file join [file dirname [info script]] .. .. signoff rows.tcl]

namespace eval shifts {
    variable centres benches/az_core/centres.txt
    variable close   0.5
    variable passes  4

    # the block's load on OUT and the hold capacitors on the auxiliary
    # inputs, against the bench's own 2 pF and sources
    variable loads {
        stack {cload 2p    lhold 1p chold 5p}
        load  {cload 3.03p lhold 1G chold 5p}
    }

    # use, condition of the centres file that gives AUXN, input levels
    variable groups {
        stack tt_hot_low_vin_low  {0.58}
        stack tt_hot_low_vin_high {0.62}
        stack ss_hot_low_vin_low  {0.58}
        stack ss_hot_low_vin_high {0.62}
        stack ff_hot_low_vin_low  {0.58}
        stack ff_hot_low_vin_high {0.62}
        stack sf_hot_low_vin_low  {0.58}
        stack sf_hot_low_vin_high {0.62}
        stack fs_hot_low_vin_low  {0.58}
        stack fs_hot_low_vin_high {0.62}
        stack ss_cold_low         {0.58 0.62}
        stack fs_cold_low         {0.58 0.62}
        load  tt_cold_low         {0.6}
        load  ss_cold_low         {0.6}
        load  ff_cold_low         {0.6}
        load  sf_cold_low         {0.6}
        load  fs_cold_low         {0.6}
    }
    variable irefs {0.8u 1.2u}
    variable ends  {low high}

    variable columns {use condition vin iref vauxn vaux end vshift out_v}
}

# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

proc shifts::level {end vdd} {
    if {[catch {rows::end_level $end $vdd} level]} { error "shifts: $level" }
    expr {$level / 1000.0}
}

proc shifts::centre_of {conditions name} {
    foreach condition $conditions {
        if {[dict get $condition condition] eq $name} { return $condition }
    }
    error "shifts: no condition $name in the centres file"
}

# The cases of one group, each a dict of its use, condition and levels.
proc shifts::cases {conditions use name inputs} {
    variable irefs
    variable ends
    set half $rows::half
    set condition [centre_of $conditions $name]
    set centre [rows::millivolts [dict get $condition centre]]
    set cases {}
    foreach vin $inputs {
        foreach iref $irefs {
            foreach aux [list [expr {$centre - $half}] [expr {$centre + $half}]] {
                foreach end $ends {
                    lappend cases [dict create use $use condition $name corner [dict get $condition corner] \
                        temp [dict get $condition temp] vdd [dict get $condition vdd] vin $vin iref $iref \
                        vauxn [rows::volts $centre] vaux [rows::volts $aux] end $end \
                        level [level $end [dict get $condition vdd]]]
                }
            }
        }
    }
    return $cases
}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

proc shifts::at {case shifts} {
    variable loads
    set at [dict create temp [dict get $case temp] vdd [dict get $case vdd] vin [dict get $case vin] \
        iref [dict get $case iref] vauxn [dict get $case vauxn] vaux [dict get $case vaux] vshift $shifts]
    dict merge $at [dict get $loads [dict get $case use]]
}

proc shifts::format_shift {value} {
    format %.5f $value
}

# Levels as signoff sim prints them (0.8 for 0.800) against those asked.
proc shifts::same {printed asked} {
    if {[string is double -strict $printed] && [string is double -strict $asked]} {
        return [expr {$printed == $asked}]
    }
    expr {$printed eq $asked}
}

# The run of RUNS that belongs to CASE at SHIFT, by its levels.
proc shifts::pick {runs case shift} {
    set found {}
    foreach run $runs {
        lassign $run at figures
        set matches [same [dict get $at vshift] $shift]
        foreach key {vin iref vauxn vaux} {
            if {![same [dict get $at $key] [dict get $case $key]]} { set matches 0 }
        }
        if {$matches} { lappend found $figures }
    }
    if {[llength $found] != 1} {
        error "shifts: [llength $found] runs for [dict get $case condition] at vshift $shift, not 1"
    }
    dict get [lindex $found 0] out_v
}

# The next shift moves OUT by the distance it missed its level, since OUT
# follows vshift one for one in the follower.
proc shifts::next {shift out level} {
    format_shift [expr {$shift + $level - $out}]
}

proc shifts::settle {case shift out simulate} {
    variable close
    variable passes
    set level [dict get $case level]
    for {set pass 1} {abs($out - $level) * 1000.0 > $close} {incr pass} {
        if {$pass >= $passes} {
            error "shifts: OUT of [dict get $case condition] at [dict get $case iref], AUXP\
                    [dict get $case vaux] is [format %.5f $out] V after $passes passes, not within\
                    $close mV of $level V"
        }
        set shift [next $shift $out $level]
        set out [pick [{*}$simulate [dict get $case corner] [at $case $shift]] $case $shift]
    }
    dict merge $case [dict create vshift $shift out_v [format %.5f $out]]
}

proc shifts::simulate {corner at} {
    window::simulate $corner $at {--schematic} main out_v
}

# All cases of one group: the first call runs every case at its plain
# shift, then each case settles on its own.
proc shifts::group {conditions use name inputs {simulate shifts::simulate}} {
    set cases [cases $conditions $use $name $inputs]
    set results {}
    foreach vin $inputs {
        set own [lmap case $cases { if {[dict get $case vin] ne $vin} continue; set case }]
        set first [lindex $own 0]
        set plain {}
        foreach case $own {
            dict set plain [dict get $case end] [format_shift [expr {[dict get $case level] - $vin}]]
        }
        set at [dict merge [at $first [lsort -unique [dict values $plain]]] \
            [dict create iref [lsort -unique [lmap case $own { dict get $case iref }]] \
                vaux [lsort -unique [lmap case $own { dict get $case vaux }]]]]
        set runs [{*}$simulate [dict get $first corner] $at]
        foreach case $own {
            set shift [dict get $plain [dict get $case end]]
            lappend results [settle $case $shift [pick $runs $case $shift] $simulate]
        }
    }
    return $results
}

# ---------------------------------------------------------------------------
# Shifts file
# ---------------------------------------------------------------------------

proc shifts::line {result} {
    format "%-6s %-20s %-5s %-5s %-6s %-6s %-5s %-9s %s" {*}[lmap column {use condition vin iref vauxn vaux end vshift out_v} {
        dict get $result $column
    }]
}

proc shifts::file_text {filename command lines} {
    set rule "# [string repeat - 75]"
    set text "$rule\n# [file tail $filename]  main bench vshift at the ends of the output range\n$rule\n\n"
    append text "# Generated by benches/main_amp/shifts.tcl, not edited by hand, with\n"
    append text "#   $command\n\n"
    append text [format "# %-4s %-20s %-5s %-5s %-6s %-6s %-5s %-9s %s\n" \
        use condition vin iref vauxn vaux end vshift out_v]
    foreach line $lines { append text $line\n }
    return $text
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh benches/main_amp/shifts.tcl [--write FILE]
proc shifts::main {arguments} {
    variable centres
    variable groups
    set command [join [concat tclsh benches/main_amp/shifts.tcl $arguments]]
    set target ""
    foreach {key value} $arguments {
        switch -- $key {
            --write { set target $value }
            default { error "shifts: unknown option $key" }
        }
    }
    if {[llength $arguments] % 2} { error "shifts: --write needs a file" }

    set conditions [rows::read_centres $centres]
    set lines {}
    foreach {use name inputs} $groups {
        foreach result [group $conditions $use $name $inputs] {
            set line [line $result]
            puts $line
            flush stdout
            lappend lines $line
        }
    }
    if {$target ne ""} {
        window::write_file $target [file_text $target $command $lines]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {shifts::main $argv} problem]} {
        puts stderr $problem
        exit 2
    }
    exit 0
}
