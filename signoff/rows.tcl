# ---------------------------------------------------------------------------
# rows.tcl  own rows of az_core and main_amp from window centres
# ---------------------------------------------------------------------------

namespace eval rows {
    variable columns {condition corner temp vdd vin lower upper centre box_min_db}

    # corners of the configuration, with the MOS corner, temperature and
    # supply that each runs at when a row's at leaves them alone
    variable corners {
        tt          {process tt temp 27  vdd 1.2 passives {}}
        ss_hot      {process ss temp 85  vdd 1.2 passives {}}
        ff_cold     {process ff temp -40 vdd 1.2 passives {}}
        sf          {process sf temp 27  vdd 1.2 passives {}}
        fs          {process fs temp 27  vdd 1.2 passives {}}
        ss_cap_bcs  {process ss temp 27  vdd 1.2 passives {cap bcs}}
        ff_cap_wcs  {process ff temp 27  vdd 1.2 passives {cap wcs}}
    }

    # levels in mV
    variable half        60
    variable swing       350
    variable input_level 600
}

# ---------------------------------------------------------------------------
# Reading the centres
# ---------------------------------------------------------------------------

proc rows::number {text} {
    regexp {^-?[0-9]+(\.[0-9]+)?$} $text
}

proc rows::millivolts {text} {
    expr {round($text * 1000.0)}
}

# Gives a list of condition dicts in file order. Any line that is not a
# whole condition stops the reading with the line's number and text.
proc rows::parse {text {source centres}} {
    variable columns
    variable corners
    set conditions {}
    set names [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "rows: $source line $number"
        set body [string trim [regsub {#.*$} $line ""]]
        if {$body eq ""} continue

        set fields [regexp -all -inline {\S+} $body]
        if {[llength $fields] != [llength $columns]} {
            error "$where: [llength $fields] columns, not [llength $columns]: $line"
        }
        set condition [dict create]
        foreach column $columns field $fields { dict set condition $column $field }

        set name [dict get $condition condition]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "$where: condition name '$name' is not a row name: $line" }
        if {[dict exists $names $name]} {
            error "$where: condition $name given twice, first on line [dict get $names $name]: $line"
        }
        if {![dict exists $corners [dict get $condition corner]]} {
            error "$where: unknown corner '[dict get $condition corner]', not one of\
                    [join [dict keys $corners]]: $line"
        }
        foreach column {lower upper centre} {
            if {[dict get $condition $column] eq "-"} {
                error "$where: condition $name has no window, so no box can be centred: $line"
            }
        }
        foreach column {temp vdd vin lower upper centre box_min_db} {
            if {![number [dict get $condition $column]]} {
                error "$where: $column '[dict get $condition $column]' is not a number: $line"
            }
        }
        if {[dict get $condition lower] > [dict get $condition centre]
                || [dict get $condition centre] > [dict get $condition upper]} {
            error "$where: centre of $name lies outside its window: $line"
        }

        dict set names $name $number
        lappend conditions $condition
    }
    if {![llength $conditions]} { error "rows: $source holds no condition" }
    return $conditions
}

proc rows::read_centres {filename} {
    if {![file exists $filename]} { error "rows: no centres file $filename" }
    set handle [open $filename]
    set text [read $handle]
    close $handle
    parse $text $filename
}

# ---------------------------------------------------------------------------
# Wording
# ---------------------------------------------------------------------------

# 27.0 as 27, 1.20 as 1.2
proc rows::plain {value} {
    set text [format %.3f $value]
    regsub {\.?0+$} $text "" text
    if {$text eq "-0"} { set text 0 }
    return $text
}

proc rows::volts {millivolts} {
    format %.3f [expr {$millivolts / 1000.0}]
}

proc rows::place {condition} {
    variable corners
    set corner [dict get $corners [dict get $condition corner]]
    set text [dict get $corner process]
    if {[dict get $corner passives] ne ""} { append text " with [dict get $corner passives]" }
    append text " at [plain [dict get $condition temp]] C and [plain [dict get $condition vdd]] V"
}

# Why the row names one corner, then what it is held over.
proc rows::reason {condition tail} {
    variable corners
    variable input_level
    set corner [dict get $corners [dict get $condition corner]]
    if {[dict get $corner passives] ne ""} {
        set text "crossing of the passives, [place $condition]"
    } elseif {[plain [dict get $condition temp]] eq [plain [dict get $corner temp]]
            && [plain [dict get $condition vdd]] eq [plain [dict get $corner vdd]]} {
        set text "CI corner [dict get $condition corner], [place $condition]"
    } else {
        set text "crossing of the ranges, [place $condition]"
    }
    set offset [expr {[millivolts [dict get $condition vin]] - $input_level}]
    if {$offset < 0} {
        append text ", inputs [expr {-$offset}] mV below 0.6 V"
    } elseif {$offset > 0} {
        append text ", inputs $offset mV above 0.6 V"
    }
    return "$text, $tail"
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

proc rows::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc rows::inline {pairs} {
    set items {}
    foreach {key value} $pairs { lappend items "$key = $value" }
    return "{[join $items {, }]}"
}

proc rows::row {pairs} {
    set lines {[[spec]]}
    foreach {key value} $pairs { lappend lines [format "%-7s = %s" $key $value] }
    return [join $lines \n]
}

proc rows::levels {condition} {
    variable half
    set centre [millivolts [format %.3f [dict get $condition centre]]]
    dict create centre [volts $centre] \
        edges "\[[volts [expr {$centre - $half}]], [volts [expr {$centre + $half}]]\]"
}

proc rows::box {condition} {
    set name   [dict get $condition condition]
    set levels [levels $condition]
    set centre [dict get $levels centre]
    set edges  [dict get $levels edges]
    set at [inline [list temp [plain [dict get $condition temp]] vdd [plain [dict get $condition vdd]] \
        vin [plain [dict get $condition vin]] vout $edges vauxn $edges vauxp $centre]]
    row [list \
        name    [quoted core_aux_gain_box_$name] \
        figure  [quoted core.aux_gain_db] \
        cell    [quoted az_core] \
        min     40 \
        unit    [quoted dB] \
        corners "\[[quoted [dict get $condition corner]]\]" \
        at      $at \
        reason  [quoted [reason $condition "box centred on its window"]] \
        about   [quoted "auxiliary gain over OUT and AUXN at $centre V +- 60 mV, AUXP at $centre V,\
                inputs at [plain [dict get $condition vin]] V, [place $condition]"]]
}

proc rows::amplifier {condition} {
    set name   [dict get $condition condition]
    set levels [levels $condition]
    set centre [dict get $levels centre]
    set at [inline [list temp [plain [dict get $condition temp]] vdd [plain [dict get $condition vdd]] \
        vin [plain [dict get $condition vin]] vshift 0 vauxn $centre vaux [dict get $levels edges]]]
    set reason [reason $condition "AUXN at the window centre of az_core there"]
    set held "AUXN at $centre V, AUXP at $centre V +- 60 mV, inputs at\
            [plain [dict get $condition vin]] V, [place $condition]"

    set rows {}
    foreach {row figure limit unit what} {
        gain main.gain_db 80  dB  "open-loop gain of main_amp"
        gbw  main.gbw_mhz 2.2 MHz "unity-gain frequency of main_amp"
        pm   main.pm_deg  60  deg "phase margin of main_amp"
    } {
        lappend rows [row [list \
            name    [quoted main_${row}_$name] \
            figure  [quoted $figure] \
            cell    [quoted main_amp] \
            min     $limit \
            unit    [quoted $unit] \
            corners "\[[quoted [dict get $condition corner]]\]" \
            at      $at \
            reason  [quoted $reason] \
            about   [quoted "$what, $held"]]]
    }
    join $rows \n\n
}

# OUT is set apart from INP by vshift, so the two shifts put OUT at the
# ends of the output range.
proc rows::swing {condition} {
    variable swing
    variable input_level
    set name    [dict get $condition condition]
    set levels  [levels $condition]
    set centre  [dict get $levels centre]
    set supply  [millivolts [dict get $condition vdd]]
    set top     [expr {$supply - $swing}]
    set shifts  "\[[volts [expr {$swing - $input_level}]], [volts [expr {$top - $input_level}]]\]"
    set at [inline [list temp [plain [dict get $condition temp]] vdd [plain [dict get $condition vdd]] \
        vin [plain [dict get $condition vin]] vauxn $centre vaux [dict get $levels edges] vshift $shifts]]
    row [list \
        name    [quoted main_swing_$name] \
        figure  [quoted main.gain_db] \
        cell    [quoted main_amp] \
        min     80 \
        unit    [quoted dB] \
        corners "\[[quoted [dict get $condition corner]]\]" \
        at      $at \
        reason  [quoted [reason $condition "OUT at both ends of its range, AUXN at the window centre of az_core there"]] \
        about   [quoted "open-loop gain of main_amp with OUT at [plain [expr {$swing / 1000.0}]] V and at\
                [plain [expr {$top / 1000.0}]] V, AUXN at $centre V, AUXP at $centre V +- 60 mV,\
                inputs at [plain [dict get $condition vin]] V, [place $condition]"]]
}

# ---------------------------------------------------------------------------
# Configuration text
# ---------------------------------------------------------------------------

proc rows::rule {} { return "# [string repeat - 75]" }

proc rows::section {title} {
    join [list [rule] "# $title" [rule]] \n
}

# The text of the rows file for CONDITIONS, whose header names the command
# that made it from INPUT into OUTPUT.
proc rows::render {conditions input output} {
    variable input_level
    set parts {}
    lappend parts [join [list [rule] \
        "# [file tail $output]  generated own rows of az_core and main_amp" [rule]] \n]
    lappend parts [join [list \
        "# Generated by make rows from the window centres; edit the centres or" \
        "# signoff/rows.tcl, never this file:" \
        "#   tclsh signoff/rows.tcl $input $output"] \n]

    lappend parts [section "Box of OUT and auxiliary level"]
    lappend parts [join [list \
        "# Each box is centred on the window in which A'on holds 40 dB with OUT" \
        "# and both auxiliary inputs at one level, as benches/az_core/window.tcl" \
        "# finds it at each condition." ] \n]
    foreach condition $conditions { lappend parts [box $condition] }

    lappend parts [section "Main amplifier at the window centre"]
    lappend parts [join [list \
        "# AUXN sits at the window centre of az_core at each condition and AUXP" \
        "# at both ends of the hold range around it, with OUT at the inputs."] \n]
    foreach condition $conditions { lappend parts [amplifier $condition] }

    lappend parts [section "Output range of the main amplifier"]
    lappend parts [join [list \
        "# OUT at 0.35 V and at VDD - 0.35 V with the inputs at 0.6 V, set by the" \
        "# vshift of the main bench."] \n]
    foreach condition $conditions {
        if {[millivolts [dict get $condition vin]] == $input_level} { lappend parts [swing $condition] }
    }
    return "[join $parts \n\n]\n"
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Writes a neighbour first and renames it, so a failed run leaves the
# previous file whole.
proc rows::write {filename text} {
    set partial $filename.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $filename
}

# tclsh signoff/rows.tcl CENTRES ROWS
proc rows::run {arguments} {
    if {[llength $arguments] != 2} { error "usage: tclsh signoff/rows.tcl CENTRES ROWS" }
    lassign $arguments input output
    write $output [render [read_centres $input] $input $output]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rows::run $argv} problem]} {
        puts stderr $problem
        exit 2
    }
    exit 0
}
