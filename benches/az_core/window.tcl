# ---------------------------------------------------------------------------
# window.tcl  auxiliary-level window of the core bench
# ---------------------------------------------------------------------------

# Sweeps one level onto OUT, AUXP and AUXN together with signoff sim, finds
# the window in which aux_gain_db holds the limit, its centre, and then the
# four corners of the box of OUT and AUXN around that centre with AUXP at
# the centre. Runs are sequential, because every signoff sim call empties
# the same run folder.

namespace eval window {
    variable config  signoff/ctaz_amp.toml
    variable limit   40.0
    variable low     0.40
    variable high    1.10
    variable step    0.01
    variable half    0.06

    # name, corner, then its temperature, supply and input level; all three
    # are always given, because signoff sim otherwise adds the conditions
    # of every row that sets them to each call
    variable conditions {
        tt                   tt       {temp 27  vdd 1.2  vin 0.6}
        ss_hot               ss_hot   {temp 85  vdd 1.2  vin 0.6}
        ff_cold              ff_cold  {temp -40 vdd 1.2  vin 0.6}
        sf                   sf       {temp 27  vdd 1.2  vin 0.6}
        fs                   fs       {temp 27  vdd 1.2  vin 0.6}
        ss_cold_low          ss_hot   {temp -40 vdd 1.14 vin 0.6}
        ss_cold_high         ss_hot   {temp -40 vdd 1.26 vin 0.6}
        ff_hot_low           ff_cold  {temp 85  vdd 1.14 vin 0.6}
        ff_hot_high          ff_cold  {temp 85  vdd 1.26 vin 0.6}
        ff_hot_low_vin_low   ff_cold  {temp 85  vdd 1.14 vin 0.58}
        ff_hot_low_vin_high  ff_cold  {temp 85  vdd 1.14 vin 0.62}
    }
}

# ---------------------------------------------------------------------------
# One signoff sim call
# ---------------------------------------------------------------------------

# Gives a list of {at-dict figures-dict}, one for each run the call made.
# A call that prints no run line, or a run without aux_gain_db, fails.
proc window::parse {text} {
    set runs {}
    foreach line [split $text \n] {
        if {![regexp {^core (\S+)((?: \w+=\S+)*): (.*)$} $line -> corner keys figures]} continue
        set at [dict create corner $corner]
        foreach pair [regexp -all -inline {\w+=\S+} $keys] {
            lassign [split $pair =] key value
            dict set at $key $value
        }
        set values [dict create]
        foreach pair [split $figures ,] {
            if {![regexp {^\s*(\w+)=(\S+)$} $pair -> key value] || ![string is double -strict $value]
                    || [regexp -nocase {nan|inf} $value]} {
                error "window: unparsed figure '$pair' in: $line"
            }
            dict set values $key $value
        }
        if {![dict exists $values aux_gain_db]} { error "window: no aux_gain_db in: $line" }
        lappend runs [list $at $values]
    }
    if {![llength $runs]} { error "window: signoff sim printed no run:\n$text" }
    return $runs
}

proc window::simulate {corner at extra} {
    variable config
    set command [list signoff sim $config core --corner $corner {*}$extra]
    dict for {key value} $at {
        lappend command --at $key=[join $value ,]
    }
    # signoff sim exits 1 when a row is missed, which a sweep expects, so
    # only a call that printed no run or an error line fails here
    if {[catch {exec {*}$command 2>@1} text options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [regexp -line {^SIGNOFF (ERROR|FAIL)} $text]} {
            error "window: [join $command] failed:\n$text"
        }
        regsub {\nchild process exited abnormally$} $text "" text
    }
    asked [parse $text] $at
}

# Every run must carry exactly the keys that were asked for.
proc window::asked {runs at} {
    foreach run $runs {
        set keys [lsort [dict keys [dict remove [lindex $run 0] corner]]]
        if {$keys ne [lsort [dict keys $at]]} {
            error "window: a run at [lindex $run 0] that was not asked for"
        }
    }
    return $runs
}

# ---------------------------------------------------------------------------
# Window and box of one condition
# ---------------------------------------------------------------------------

proc window::levels {} {
    variable low
    variable high
    variable step
    set levels {}
    for {set index 0} {$low + $index * $step <= $high + 1e-9} {incr index} {
        lappend levels [format %.3f [expr {$low + $index * $step}]]
    }
    return $levels
}

# The window is the run of levels around the highest gain that hold the
# limit; its centre is the middle of its two end levels.
proc window::window {gains} {
    variable limit
    set levels [dict keys $gains]
    set peak [lindex $levels 0]
    foreach level $levels {
        if {[dict get $gains $level] > [dict get $gains $peak]} { set peak $level }
    }
    if {[dict get $gains $peak] < $limit} {
        return [list {} {} {} $peak]
    }
    set index [lsearch -exact $levels $peak]
    set first $index
    while {$first > 0 && [dict get $gains [lindex $levels [expr {$first - 1}]]] >= $limit} { incr first -1 }
    set last $index
    while {$last < [llength $levels] - 1 && [dict get $gains [lindex $levels [expr {$last + 1}]]] >= $limit} { incr last }
    set lower [lindex $levels $first]
    set upper [lindex $levels $last]
    list $lower $upper [format %.3f [expr {($lower + $upper) / 2.0}]] $peak
}

proc window::condition {name corner crossing extra} {
    variable half
    set gains [dict create]
    foreach level [levels] {
        set at [dict merge $crossing [dict create vout $level vauxp $level vauxn $level]]
        lassign [lindex [simulate $corner $at $extra] 0] run figures
        dict set gains $level [dict get $figures aux_gain_db]
    }
    lassign [window $gains] lower upper centre peak
    set result [dict create name $name lower $lower upper $upper centre $centre \
        peak $peak peak_db [dict get $gains $peak] box {}]
    if {$centre eq ""} { return $result }

    set edges [list [format %.3f [expr {$centre - $half}]] [format %.3f [expr {$centre + $half}]]]
    set at [dict merge $crossing [dict create vout $edges vauxn $edges vauxp $centre]]
    set box {}
    foreach run [simulate $corner $at $extra] {
        lassign $run run_at figures
        lappend box [list [dict get $run_at vout] [dict get $run_at vauxn] [dict get $figures aux_gain_db]]
    }
    if {[llength $box] != 4} { error "window: $name box gave [llength $box] runs, not 4" }
    dict set result box $box
    return $result
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh benches/az_core/window.tcl [--schematic] [NAME ...]
proc window::main {arguments} {
    variable conditions
    set extra {}
    set names {}
    foreach argument $arguments {
        if {$argument eq "--schematic"} { lappend extra --schematic } else { lappend names $argument }
    }
    puts [format "%-20s %6s %6s %7s %6s %8s  %s" condition lower upper centre peak peak_dB "box: vout/vauxn aux_gain_db"]
    foreach {name corner crossing} $conditions {
        if {[llength $names] && $name ni $names} continue
        set result [condition $name $corner $crossing $extra]
        set corners [lmap entry [dict get $result box] {
            format "%s/%s %.2f" {*}$entry
        }]
        puts [format "%-20s %6s %6s %7s %6s %8.2f  %s" $name [dict get $result lower] \
            [dict get $result upper] [dict get $result centre] [dict get $result peak] \
            [dict get $result peak_db] [join $corners ", "]]
        flush stdout
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $argv} problem]} {
        puts stderr $problem
        exit 2
    }
    exit 0
}
