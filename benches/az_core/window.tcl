# ---------------------------------------------------------------------------
# window.tcl  auxiliary-level window of the core bench
# ---------------------------------------------------------------------------

# Sweeps one level onto OUT, AUXP and AUXN together with signoff sim, finds
# the window in which aux_gain_db holds the limit, its centre, and then the
# four corners of the box of OUT and AUXN around that centre with AUXP at
# the centre. Runs are sequential, because every signoff sim call empties
# the same run folder. Copies of the tree may each run part of the list
# with --write, and --merge joins their part files into one centres file.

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
        tt                   tt          {temp 27  vdd 1.2  vin 0.6}
        ss_hot               ss_hot      {temp 85  vdd 1.2  vin 0.6}
        ff_cold              ff_cold     {temp -40 vdd 1.2  vin 0.6}
        sf                   sf          {temp 27  vdd 1.2  vin 0.6}
        fs                   fs          {temp 27  vdd 1.2  vin 0.6}
        tt_cold_low          tt          {temp -40 vdd 1.14 vin 0.6}
        tt_cold_high         tt          {temp -40 vdd 1.26 vin 0.6}
        tt_hot_low           tt          {temp 85  vdd 1.14 vin 0.6}
        tt_hot_high          tt          {temp 85  vdd 1.26 vin 0.6}
        ss_cold_low          ss_hot      {temp -40 vdd 1.14 vin 0.6}
        ss_cold_high         ss_hot      {temp -40 vdd 1.26 vin 0.6}
        ss_hot_low           ss_hot      {temp 85  vdd 1.14 vin 0.6}
        ss_hot_high          ss_hot      {temp 85  vdd 1.26 vin 0.6}
        ff_cold_low          ff_cold     {temp -40 vdd 1.14 vin 0.6}
        ff_cold_high         ff_cold     {temp -40 vdd 1.26 vin 0.6}
        ff_hot_low           ff_cold     {temp 85  vdd 1.14 vin 0.6}
        ff_hot_high          ff_cold     {temp 85  vdd 1.26 vin 0.6}
        sf_cold_low          sf          {temp -40 vdd 1.14 vin 0.6}
        sf_cold_high         sf          {temp -40 vdd 1.26 vin 0.6}
        sf_hot_low           sf          {temp 85  vdd 1.14 vin 0.6}
        sf_hot_high          sf          {temp 85  vdd 1.26 vin 0.6}
        fs_cold_low          fs          {temp -40 vdd 1.14 vin 0.6}
        fs_cold_high         fs          {temp -40 vdd 1.26 vin 0.6}
        fs_hot_low           fs          {temp 85  vdd 1.14 vin 0.6}
        fs_hot_high          fs          {temp 85  vdd 1.26 vin 0.6}
        ss_cap_bcs           ss_cap_bcs  {temp 27  vdd 1.2  vin 0.6}
        ff_cap_wcs           ff_cap_wcs  {temp 27  vdd 1.2  vin 0.6}
        tt_hot_low_vin_low   tt          {temp 85  vdd 1.14 vin 0.58}
        tt_hot_low_vin_high  tt          {temp 85  vdd 1.14 vin 0.62}
        ss_hot_low_vin_low   ss_hot      {temp 85  vdd 1.14 vin 0.58}
        ss_hot_low_vin_high  ss_hot      {temp 85  vdd 1.14 vin 0.62}
        ff_hot_low_vin_low   ff_cold     {temp 85  vdd 1.14 vin 0.58}
        ff_hot_low_vin_high  ff_cold     {temp 85  vdd 1.14 vin 0.62}
        sf_hot_low_vin_low   sf          {temp 85  vdd 1.14 vin 0.58}
        sf_hot_low_vin_high  sf          {temp 85  vdd 1.14 vin 0.62}
        fs_hot_low_vin_low   fs          {temp 85  vdd 1.14 vin 0.58}
        fs_hot_low_vin_high  fs          {temp 85  vdd 1.14 vin 0.62}
    }

    variable columns {condition corner temp vdd vin lower upper centre box_min_db}
}

# ---------------------------------------------------------------------------
# One signoff sim call
# ---------------------------------------------------------------------------

# Gives a list of {at-dict figures-dict}, one for each run the call made.
# A call that prints no run line, or a run without the needed figure
# (aux_gain_db of the core bench unless told), fails.
proc window::parse {text {bench core} {needed aux_gain_db}} {
    set runs {}
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+)((?: \\w+=\\S+)*): (.*)\$" $line -> corner keys figures]} continue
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
        if {![dict exists $values $needed]} { error "window: no $needed in: $line" }
        lappend runs [list $at $values]
    }
    if {![llength $runs]} { error "window: signoff sim printed no run:\n$text" }
    return $runs
}

proc window::simulate {corner at extra {bench core} {needed aux_gain_db}} {
    variable config
    set command [list signoff sim $config $bench --corner $corner {*}$extra]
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
    asked [parse $text $bench $needed] $at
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

# IBIAS is given at its nominal 1 uA, because rows at IBIAS +-20 % set
# iref and signoff sim would otherwise add their levels to every call.
proc window::condition {name corner crossing extra} {
    variable half
    set crossing [dict merge $crossing {iref 1u}]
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
# Centres file
# ---------------------------------------------------------------------------

proc window::names {} {
    variable conditions
    lmap {name corner crossing} $conditions { set name }
}

proc window::crossing {name} {
    variable conditions
    set index [lsearch -exact [names] $name]
    if {$index < 0} { error "window: no condition $name" }
    lrange $conditions [expr {3 * $index + 1}] [expr {3 * $index + 2}]
}

proc window::figure {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# One line of the centres file. A condition without a window has a dash
# for its levels and its box figure.
proc window::centre_line {result} {
    set name [dict get $result name]
    lassign [crossing $name] corner crossing
    set levels [list [dict get $result lower] [dict get $result upper] [dict get $result centre]]
    if {$levels eq {{} {} {}}} {
        set fields {- - - -}
    } else {
        set box [dict get $result box]
        if {[llength $box] != 4} { error "window: $name has [llength $box] box figures, not 4" }
        set gains [lmap entry $box { lindex $entry 2 }]
        foreach value [concat $levels $gains] {
            if {![figure $value]} { error "window: $name has the figure '$value'" }
        }
        set fields [list {*}$levels [format %.2f [tcl::mathfunc::min {*}$gains]]]
    }
    format "%-20s %-11s %-5s %-5s %-5s %-6s %-6s %-7s %s" $name $corner \
        [dict get $crossing temp] [dict get $crossing vdd] [dict get $crossing vin] {*}$fields
}

proc window::header {} {
    variable columns
    format "# %-18s %-11s %-5s %-5s %-5s %-6s %-6s %-7s %s" {*}$columns
}

# A centres or part file gives {commands lines}: the commands that its
# head names and a dict of condition name to line. Every line must be a
# known condition at its own corner, temperature, supply and input level,
# given once, with numbers or four dashes.
proc window::read_centres {text source} {
    variable columns
    set commands {}
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^#\s+(tclsh \S*window\.tcl\s.*)$} $line -> command]} {
            lappend commands [string trim $command]
            continue
        }
        set body [string trim [regsub {#.*$} $line ""]]
        if {$body eq ""} continue
        set where "window: $source line $number"
        set fields [regexp -all -inline {\S+} $body]
        if {[llength $fields] != [llength $columns]} {
            error "$where: [llength $fields] columns, not [llength $columns]: $line"
        }
        lassign $fields name corner temp vdd vin
        if {[catch {crossing $name} found]} { error "$where: unknown condition '$name'" }
        lassign $found own_corner crossing
        if {[list $corner $temp $vdd $vin] ne [list $own_corner {*}[dict values $crossing]]} {
            error "$where: $name is not at its corner, temperature, supply and input level: $line"
        }
        set window [lrange $fields 5 end]
        if {$window ne {- - - -}} {
            foreach value $window {
                if {![figure $value]} { error "$where: '$value' is not a number: $line" }
            }
        }
        if {[dict exists $lines $name]} { error "$where: $name given twice" }
        dict set lines $name [format "%-20s %-11s %-5s %-5s %-5s %-6s %-6s %-7s %s" {*}$fields]
    }
    if {![dict size $lines]} { error "window: $source holds no condition" }
    list $commands $lines
}

proc window::file_text {filename commands lines} {
    set text "# [string repeat - 75]\n"
    append text "# [file tail $filename]  window centres and boxes of az_core\n"
    append text "# [string repeat - 75]\n\n"
    append text "# Generated by benches/az_core/window.tcl, not edited by hand, with\n"
    foreach command $commands {
        append text "#   $command\n"
    }
    append text "\n[header]\n"
    foreach line $lines {
        append text $line\n
    }
    return $text
}

proc window::write_file {filename text} {
    file mkdir [file dirname $filename]
    set handle [open $filename.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $filename.new $filename
}

# Parts are read whole before anything is written, and together they must
# hold every condition exactly once.
proc window::merge {target parts command} {
    variable conditions
    set commands {}
    set lines [dict create]
    foreach part $parts {
        if {![file exists $part]} { error "window: no part file $part" }
        set handle [open $part]
        lassign [read_centres [read $handle] $part] part_commands part_lines
        close $handle
        if {![llength $part_commands]} { error "window: $part names no command" }
        lappend commands {*}$part_commands
        dict for {name line} $part_lines {
            if {[dict exists $lines $name]} { error "window: $name is in more than one part" }
            dict set lines $name $line
        }
    }
    set missing [lmap name [names] {
        if {[dict exists $lines $name]} continue
        set name
    }]
    if {[llength $missing]} { error "window: the parts lack [join $missing {, }]" }
    set ordered [lmap name [names] { dict get $lines $name }]
    write_file $target [file_text $target [concat $commands [list $command]] $ordered]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh benches/az_core/window.tcl [--schematic] [--write FILE] [NAME ...]
# tclsh benches/az_core/window.tcl --merge FILE PART ...
proc window::main {arguments} {
    variable conditions
    set command [join [concat tclsh benches/az_core/window.tcl $arguments]]
    if {[lindex $arguments 0] eq "--merge"} {
        if {[llength $arguments] < 3} { error "window: --merge needs a file and at least one part" }
        merge [lindex $arguments 1] [lrange $arguments 2 end] $command
        return
    }

    set extra {}
    set names {}
    set target ""
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -- $argument {
            --schematic { lappend extra --schematic }
            --write {
                set target [lindex $arguments [incr index]]
                if {$target eq ""} { error "window: --write needs a file" }
            }
            default {
                if {$argument ni [names]} { error "window: no condition $argument" }
                lappend names $argument
            }
        }
    }

    puts [format "%-20s %6s %6s %7s %6s %8s  %s" condition lower upper centre peak peak_dB "box: vout/vauxn aux_gain_db"]
    set lines {}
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
        lappend lines [centre_line $result]
    }
    if {$target ne ""} {
        write_file $target [file_text $target [list $command] $lines]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $argv} problem]} {
        puts stderr $problem
        exit 2
    }
    exit 0
}
