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
    variable out_band    5

    variable shift_columns {use condition vin iref vauxn vaux end vshift out_v}
    variable uses        {stack load}
    variable irefs       {0.8u low 1u nominal 1.2u high}
    variable box_irefs   {0.8u 1u 1.2u}

    # the block's load: 2 pF, the az_core input and the switches on OUT,
    # and Cm and its replica through 1 GH on the auxiliary inputs
    variable block_load  {cload 3.03p lhold 1G chold 5p}

    # the stacked cases of the main gain that are held over mismatch: the
    # failing case of review finding R7-1, and the least stacked gain
    variable samples     40
    variable mismatches {
        {condition fs_hot_low_vin_high vin 0.62 iref 1.2u aux high end high}
        {condition ff_hot_low_vin_high vin 0.62 iref 1.2u aux low  end low}
    }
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

# Gives {number where line record} for each line of TEXT that is not
# blank or a comment, the record a dict of COLUMNS; a line with another
# count of fields stops the reading.
proc rows::records {text columns source} {
    set records {}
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
        set record [dict create]
        foreach column $columns field $fields { dict set record $column $field }
        lappend records [list $number $where $line $record]
    }
    return $records
}

# Gives a list of condition dicts in file order. Any line that is not a
# whole condition stops the reading with the line's number and text.
proc rows::parse {text {source centres}} {
    variable columns
    variable corners
    set conditions {}
    set names [dict create]
    foreach entry [records $text $columns $source] {
        lassign $entry number where line condition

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
# Reading the shifts
# ---------------------------------------------------------------------------

# The level in mV that END names at supply VDD.
proc rows::end_level {end vdd} {
    variable swing
    switch -- $end {
        low     { return $swing }
        high    { expr {[millivolts $vdd] - $swing} }
        default { error "end '$end' is neither low nor high" }
    }
}

# Gives a list of case dicts in file order. Every case must name a
# condition of CONDITIONS, sit at its window centre and the hold range
# edges, and have OUT within the band of its range end.
proc rows::parse_shifts {text conditions {source shifts}} {
    variable shift_columns
    variable uses
    variable irefs
    variable half
    variable out_band
    set centres [dict create]
    foreach condition $conditions { dict set centres [dict get $condition condition] $condition }
    set cases {}
    set seen [dict create]
    foreach entry [records $text $shift_columns $source] {
        lassign $entry number where line case

        if {[dict get $case use] ni $uses} {
            error "$where: use '[dict get $case use]' is not one of [join $uses]: $line"
        }
        set name [dict get $case condition]
        if {![dict exists $centres $name]} { error "$where: no condition $name in the centres: $line" }
        if {![dict exists $irefs [dict get $case iref]]} {
            error "$where: iref '[dict get $case iref]' is not one of [join [dict keys $irefs]]: $line"
        }
        foreach column {vin vauxn vaux vshift out_v} {
            if {![number [dict get $case $column]]} {
                error "$where: $column '[dict get $case $column]' is not a number: $line"
            }
        }
        if {[catch {end_level [dict get $case end] 0} problem]} { error "$where: $problem: $line" }

        set condition [dict get $centres $name]
        set centre [millivolts [format %.3f [dict get $condition centre]]]
        if {[millivolts [dict get $case vauxn]] != $centre} {
            error "$where: AUXN [dict get $case vauxn] V is not the window centre\
                    [volts $centre] V of $name: $line"
        }
        if {abs([millivolts [dict get $case vaux]] - $centre) != $half} {
            error "$where: AUXP [dict get $case vaux] V is not $half mV from the centre of $name: $line"
        }
        set level [end_level [dict get $case end] [dict get $condition vdd]]
        set distance [expr {abs([dict get $case out_v] * 1000.0 - $level)}]
        if {$distance > $out_band + 1e-6} {
            error "$where: OUT [dict get $case out_v] V is [format %.2f $distance] mV from the range\
                    end [volts $level] V, more than $out_band mV: $line"
        }

        set key [lmap column {use condition vin iref vaux end} { dict get $case $column }]
        if {[dict exists $seen $key]} {
            error "$where: case given twice, first on line [dict get $seen $key]: $line"
        }
        dict set seen $key $number
        lappend cases [dict merge $case [dict create corner [dict get $condition corner] \
            temp [dict get $condition temp] vdd [dict get $condition vdd] own_vin [dict get $condition vin] \
            level $level]]
    }
    if {![llength $cases]} { error "rows: $source holds no case" }
    return $cases
}

proc rows::read_shifts {filename conditions} {
    if {![file exists $filename]} { error "rows: no shifts file $filename" }
    set handle [open $filename]
    set text [read $handle]
    close $handle
    parse_shifts $text $conditions $filename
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

# The box sits on the level that vrefa_ref generates at the condition,
# with IBIAS 20 % either side, so the rows hold the reference and the
# window together.
proc rows::box {condition} {
    variable half
    variable box_irefs
    set name    [dict get $condition condition]
    set offsets "\[[volts [expr {-$half}]], [volts $half]\]"
    set irefs   "\[[join [lmap iref $box_irefs { quoted $iref }] {, }]\]"
    set spoken  [lmap iref $box_irefs { string map {u " uA"} $iref }]
    set at [inline [list temp [plain [dict get $condition temp]] vdd [plain [dict get $condition vdd]] \
        vin [plain [dict get $condition vin]] iref $irefs dout $offsets dauxn $offsets dauxp 0]]
    row [list \
        name    [quoted core_aux_gain_box_$name] \
        figure  [quoted box.aux_gain_db] \
        cell    [quoted az_core] \
        min     40 \
        unit    [quoted dB] \
        corners "\[[quoted [dict get $condition corner]]\]" \
        at      $at \
        reason  [quoted [reason $condition "box at the generated VREFA, IBIAS 20 % either side"]] \
        about   [quoted "auxiliary gain over OUT and AUXN at VREFA +- 60 mV, AUXP at VREFA of vrefa_ref,\
                inputs at [plain [dict get $condition vin]] V, IBIAS [join [lrange $spoken 0 end-1] {, }] and\
                [lindex $spoken end], [place $condition]"]]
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
# Rows where the worst cases stack
# ---------------------------------------------------------------------------

proc rows::side {case} {
    expr {[millivolts [dict get $case vaux]] > [millivolts [dict get $case vauxn]] ? "high" : "low"}
}

# condition, then the input level where it is not the condition's own,
# IBIAS, AUXP and the end of the output range
proc rows::tag {case} {
    variable irefs
    variable input_level
    set text [dict get $case condition]
    set vin [millivolts [dict get $case vin]]
    if {$vin != [millivolts [dict get $case own_vin]]} {
        append text [expr {$vin < $input_level ? "_vin_low" : "_vin_high"}]
    }
    append text _iref_[dict get $irefs [dict get $case iref]]_aux_[side $case]_out_[dict get $case end]
}

# The case as a condition of the centres, at its own input level.
proc rows::case_condition {case} {
    dict create condition [dict get $case condition] corner [dict get $case corner] \
        temp [dict get $case temp] vdd [dict get $case vdd] vin [dict get $case vin]
}

proc rows::case_at {case extra} {
    inline [list temp [plain [dict get $case temp]] vdd [plain [dict get $case vdd]] \
        vin [plain [dict get $case vin]] iref [quoted [dict get $case iref]] \
        vauxn [dict get $case vauxn] vaux [dict get $case vaux] vshift [dict get $case vshift] {*}$extra]
}

proc rows::case_held {case} {
    set level [volts [dict get $case level]]
    return "IBIAS [dict get $case iref]A, AUXN at [dict get $case vauxn] V, AUXP at [dict get $case vaux] V,\
            OUT at $level V, inputs at [plain [dict get $case vin]] V, [place [case_condition $case]]"
}

# The row on OUT itself, which fails when the shift no longer puts OUT
# within the band of its range end.
proc rows::out_row {name case extra why} {
    variable out_band
    set level [dict get $case level]
    row [list \
        name    [quoted $name] \
        figure  [quoted main.out_v] \
        cell    [quoted main_amp] \
        min     [format %.3f [expr {($level - $out_band) / 1000.0}]] \
        max     [format %.3f [expr {($level + $out_band) / 1000.0}]] \
        unit    [quoted V] \
        corners "\[[quoted [dict get $case corner]]\]" \
        at      [case_at $case $extra] \
        reason  [quoted [reason [case_condition $case] $why]] \
        about   [quoted "output level of main_amp within $out_band mV of its range end, [case_held $case]"]]
}

# A row of main_amp at one case: its name, figure, lower limit and unit,
# the extra levels of its run, why it names its corner, what it holds and
# any more keys (samples) that go before the corner.
proc rows::case_row {name figure limit unit case extra why what {more {}}} {
    row [list \
        name    [quoted $name] \
        figure  [quoted $figure] \
        cell    [quoted main_amp] \
        min     $limit \
        unit    [quoted $unit] \
        {*}$more \
        corners "\[[quoted [dict get $case corner]]\]" \
        at      [case_at $case $extra] \
        reason  [quoted [reason [case_condition $case] $why]] \
        about   [quoted "$what, [case_held $case]"]]
}

proc rows::stack {case} {
    set tag [tag $case]
    set why "IBIAS, input level and output end stacked"
    join [list [case_row main_stack_$tag main.gain_db 80 dB $case {} $why "open-loop gain of main_amp"] \
        [out_row main_stack_out_$tag $case {} $why]] \n\n
}

proc rows::load {case} {
    variable block_load
    set tag [tag $case]
    set extra [concat {*}[lmap {key value} $block_load { list $key [quoted $value] }]]
    set why "the block's load on OUT and the auxiliary inputs, IBIAS and output end stacked"
    join [list [case_row main_load_pm_$tag main.pm_deg 60 deg $case $extra $why \
            "phase margin of main_amp into 3.03 pF with 5 pF through 1 GH on AUXP and AUXN"] \
        [out_row main_load_out_$tag $case $extra $why]] \n\n
}

# The row over mismatch of the one stacked case that MISMATCH names.
proc rows::mismatch {cases mismatch} {
    variable samples
    set found {}
    foreach case $cases {
        if {[dict get $case use] ne "stack"} continue
        if {[dict get $case condition] ne [dict get $mismatch condition]} continue
        if {[millivolts [dict get $case vin]] != [millivolts [dict get $mismatch vin]]} continue
        if {[dict get $case iref] ne [dict get $mismatch iref]} continue
        if {[side $case] ne [dict get $mismatch aux] || [dict get $case end] ne [dict get $mismatch end]} continue
        lappend found $case
    }
    if {[llength $found] != 1} {
        error "rows: the shifts hold [llength $found] cases of the mismatch row\
                ([join [dict values $mismatch]]), not 1"
    }
    set case [lindex $found 0]
    case_row main_stack_mismatch_[tag $case] main.gain_db 80 dB $case {} \
        "IBIAS, input level and output end stacked, over mismatch" \
        "open-loop gain of main_amp over $samples mismatch samples" [list samples $samples]
}

# ---------------------------------------------------------------------------
# Configuration text
# ---------------------------------------------------------------------------

proc rows::rule {} { return "# [string repeat - 75]" }

proc rows::section {title} {
    join [list [rule] "# $title" [rule]] \n
}

# The text of the rows file for CONDITIONS and CASES, whose header names
# the command that made it from INPUT and SHIFTS into OUTPUT.
proc rows::render {conditions cases input shifts output} {
    variable input_level
    variable mismatches
    set parts {}
    lappend parts [join [list [rule] \
        "# [file tail $output]  generated own rows of az_core and main_amp" [rule]] \n]
    lappend parts [join [list \
        "# Generated by make rows from the window centres and the shifts of the" \
        "# main bench; edit those or signoff/rows.tcl, never this file:" \
        "#   tclsh signoff/rows.tcl $input $shifts $output"] \n]

    lappend parts [section "Box of OUT and auxiliary level"]
    lappend parts [join [list \
        "# OUT and AUXN at the VREFA of vrefa_ref +- 60 mV and AUXP at VREFA, on" \
        "# the box bench, at every condition of the window centres and with" \
        "# IBIAS 20 % either side of 1 uA." ] \n]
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

    lappend parts [section "Main gain where the worst cases stack"]
    lappend parts [join [list \
        "# IBIAS 20 % either side, the inputs 20 mV either side, AUXP at both" \
        "# edges of the hold range and OUT at both ends of the output range, with" \
        "# the vshift of benches/main_amp/shifts.txt, and a row on OUT beside" \
        "# each that holds it within 5 mV of the end."] \n]
    foreach case $cases {
        if {[dict get $case use] eq "stack"} { lappend parts [stack $case] }
    }
    foreach mismatch $mismatches { lappend parts [mismatch $cases $mismatch] }

    lappend parts [section "Phase margin into the block's load"]
    lappend parts [join [list \
        "# 3.03 pF on OUT and 5 pF through 1 GH on AUXP and AUXN, at -40 C and" \
        "# 1.14 V, with IBIAS and OUT at both ends."] \n]
    foreach case $cases {
        if {[dict get $case use] eq "load"} { lappend parts [load $case] }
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

# tclsh signoff/rows.tcl CENTRES SHIFTS ROWS
proc rows::run {arguments} {
    if {[llength $arguments] != 3} { error "usage: tclsh signoff/rows.tcl CENTRES SHIFTS ROWS" }
    lassign $arguments input shifts output
    set conditions [read_centres $input]
    write $output [render $conditions [read_shifts $shifts $conditions] $input $shifts $output]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rows::run $argv} problem]} {
        puts stderr $problem
        exit 2
    }
    exit 0
}
