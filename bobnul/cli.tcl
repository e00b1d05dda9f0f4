# ---------------------------------------------------------------------------
# cli.tcl  commands of the bobnul command line
# ---------------------------------------------------------------------------

namespace eval bobnul::cli {
    namespace path ::bobnul

    variable root [file normalize [file join [file dirname [info script]] ..]]

    # option, unit, bounds, default
    variable noise_options {
        --freq   Hz            {1e-9 to 1e10, a comma-separated list}  {none, required}
        --sbb    V^2/Hz        {1e-30 to 1 V^2/Hz, or a density in V/rtHz}  200e-18
        --fk     Hz            {0 to 1e9}                              2e4
        --range  images        {0 to 1000 on each side of the baseband}  20
    }
}

# ---------------------------------------------------------------------------
# Usage
# ---------------------------------------------------------------------------

proc bobnul::cli::usage_text {} {
    variable noise_options
    set lines {
        "usage: bobnul COMMAND ARGUMENTS"
        ""
        "commands"
        "  table2 [TABLE_I_COPY]       Table II recomputed from a copy of Table I"
        "                              (default tests/fixtures/finvers_table1.txt)"
        "  fourport FILE               gains, ratios, poles and zeros of a parameter file"
        "  noise MODEL|FILE --freq F   output noise PSD, equation (11), and equation (27),"
        "                              for model 1 to 4 of Table I or a parameter file"
        "  chopper N [N ...]           chopper gain loss for N passed harmonics"
        "  predict offset FILE         residual offset, hold range, steering and phase-2 loop;"
        "                              exit 3 when a rule is missed"
        "  predict startup FILE        start-up error against time from power-down release"
        "  predict noise               not built yet, exits 1"
        "  size, report, kit           not built yet, exit 1"
        "  help, --help                this text"
        ""
        "noise options"
    }
    foreach {option unit bounds default} $noise_options {
        lappend lines [format "  %-8s %-8s %-52s default %s" $option $unit $bounds $default]
    }
    lappend lines "" "parameter file, one 'key value' or 'key = value' a line, # starts a comment"
    set groups [dict create]
    dict for {key entry} $bobnul::fourport::keys {
        dict lappend groups $entry $key
    }
    dict for {entry keys} $groups {
        lassign $entry dimension lower upper
        set unit [expr {$dimension eq "1" ? "none" : $dimension}]
        lappend lines [format "  %-14s %-6s %s to %s" [join $keys " "] $unit $lower $upper]
    }
    foreach {title table} [list "predict keys, offset" $bobnul::offset::keys \
            "predict keys, start-up" $bobnul::startup::keys] {
        lappend lines "" $title
        dict for {key entry} $table {
            lassign $entry dimension lower upper
            set unit [expr {$dimension eq "1" ? "none" : $dimension}]
            lappend lines [format "  %-14s %-6s %s to %s" $key $unit $lower $upper]
        }
    }
    lappend lines "  sigma_X, or else pair_area_X, load_area_X, aux_area_X and gm_load_X" \
        "  steer_X, or else i_aux_X (the limit is then i_aux_m/G1 or i_aux_n/G4)" \
        "" \
        "prefixes f p n u \u00b5 m k Meg G T; a bare M or m is refused, because SPICE" \
        "reads it as milli and SI as mega (write 20Meg, 20MOhm or 20e6)"
    join $lines \n
}

proc bobnul::cli::usage {} {
    return -code error -errorcode {BOBNUL USAGE} [usage_text]
}

# A missing or unknown command, followed by the usage, or a command with
# the reason its sub-command was refused.
proc bobnul::cli::refuse_command {command {reason ""}} {
    if {$command eq ""} {
        set message "bobnul: command missing\n\n[usage_text]"
    } elseif {$reason eq ""} {
        set message "bobnul: $command: unknown command\n\n[usage_text]"
    } else {
        set message "bobnul: $command: $reason"
    }
    return -code error -errorcode [list BOBNUL USAGE $command] $message
}

proc bobnul::cli::unbuilt {command result} {
    return -code error -errorcode [list BOBNUL UNBUILT $command] \
        "bobnul: $command: not built yet, so no $result"
}

# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

# One "key value" or "key = value" pair a line; # starts a comment. The
# keys are those of the four-port model unless a table is given.
proc bobnul::cli::read_parameters {filename {table ""}} {
    if {$table eq ""} { set table $bobnul::fourport::keys }
    set texts [dict create]
    foreach line [split [read_text file $filename] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {![regexp {^([^\s=]+)\s*(?:=|\s)\s*([^=]*\S)$} $line -> key text]} {
            refuse line $line "expected a key and a value"
        }
        if {[dict exists $texts $key]} {
            refuse $key $text "given twice"
        }
        dict set texts $key $text
    }
    set bobnul::given $texts
    return [read_table $table $texts]
}

proc bobnul::cli::figure {name value unit {note ""}} {
    finite_result $name $value
    string trimright [format "%-8s = %.5g %s  %s" $name $value $unit $note]
}

# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------

proc bobnul::cli::table2 {arguments} {
    variable root
    if {[llength $arguments] > 1} { usage }
    set fixture [expr {[llength $arguments] ? [lindex $arguments 0]
        : [file join $root tests fixtures finvers_table1.txt]}]
    set table1 [bobnul::tables::table1 $fixture]
    return [bobnul::tables::report [bobnul::tables::table2 $table1]]
}

proc bobnul::cli::fourport {arguments} {
    if {[llength $arguments] != 1} { usage }
    set values [read_parameters [lindex $arguments 0]]
    set lines {}
    dict for {name value} [bobnul::fourport::gains $values] {
        set unit [expr {$name eq "GBW" ? "Hz" : [string match alpha* $name] ? "S/S" : "V/V"}]
        lappend lines [figure $name $value $unit]
    }
    dict for {name value} [bobnul::fourport::poles $values] {
        lappend lines [figure $name $value Hz]
    }
    lappend lines [figure f_b_eq15 [bobnul::fourport::nulling_bandwidth_printed $values] Hz \
        "form of equation (15), printed for comparison with f_b"]
    return [join $lines \n]
}

# A model of Table I (1 to 4) or a parameter file; the input noise defaults
# to equation (26), 200 nV^2/Hz with a 20 kHz flicker corner.
proc bobnul::cli::noise {arguments} {
    variable root
    variable noise_options
    if {[llength $arguments] < 1} { usage }
    set source [lindex $arguments 0]
    set options [dict create]
    foreach {option unit bounds default} $noise_options {
        dict set options $option $default
    }
    dict set options --freq ""
    set given [lrange $arguments 1 end]
    if {[llength $given] % 2} { refuse option [lindex $given end] "has no value" }
    set seen {}
    foreach {key value} $given {
        if {![dict exists $options $key]} { refuse option $key "unknown option" }
        if {$key in $seen} { refuse $key $value "given twice" }
        lappend seen $key
        dict set options $key $value
    }

    if {[regexp {^[0-9]+$} $source]} {
        if {$source ni {1 2 3 4}} { refuse model $source "Table I models are 1 to 4" }
        set table1 [bobnul::tables::table1 [file join $root tests fixtures finvers_table1.txt]]
        set values [dict get $table1 $source]
    } else {
        set values [read_parameters $source]
    }

    set frequencies {}
    set list [dict get $options --freq]
    if {[string trim $list] eq ""} { refuse --freq $list "no frequency given" }
    foreach text [split $list ,] {
        set f [bobnul::units::value --freq $text Hz]
        lappend frequencies [bobnul::noise::check_frequency --freq $f $text]
    }
    set noise [dict create]
    foreach {key option} {S_BB --sbb fk --fk} {
        set text [dict get $options $option]
        set dimension [lindex [dict get $bobnul::noise::keys $key] 0]
        set value [bobnul::units::value $option $text $dimension]
        dict set noise $key [bobnul::noise::check_value $key $value $option $text]
    }
    set range [bobnul::noise::check_range [dict get $options --range] --range]

    set lines [list [format "%-12s %-14s %s" "f (Hz)" "psd (V^2/Hz)" "eq27 (V^2/Hz)"]]
    foreach f $frequencies {
        set psd  [finite_result psd [bobnul::noise::psd $values $noise $f $range]]
        set eq27 [finite_result eq27 [bobnul::noise::low_frequency $values $noise $f]]
        lappend lines [format "%-12.4g %-14.4e %.4e" $f $psd $eq27]
    }
    set bandwidth [bobnul::noise::nulling_noise_bandwidth $values]
    set fclk [dict get $values fclk]
    set S_BB [dict get $noise S_BB]
    lappend lines [figure B $bandwidth Hz "nulling noise bandwidth G5/(4 Cn)"]
    lappend lines [figure az_fold [bobnul::noise::foldover az $bandwidth $fclk $S_BB] V^2/Hz]
    lappend lines [figure cds_fold [bobnul::noise::foldover cds $bandwidth $fclk $S_BB] V^2/Hz]
    return [join $lines \n]
}

# predict offset|startup FILE, with the four-port keys and those of both
# models in one file
proc bobnul::cli::predict {arguments} {
    if {[llength $arguments] == 0} {
        refuse_command predict "sub-command missing, must be offset or startup"
    }
    lassign $arguments model filename
    if {$model eq "noise"} { unbuilt "predict noise" "noise is predicted" }
    if {$model ni {offset startup}} {
        refuse_command predict "unknown sub-command '$model', must be offset or startup"
    }
    if {[llength $arguments] != 2} { usage }
    set table [dict merge $bobnul::fourport::keys $bobnul::offset::keys $bobnul::startup::keys]
    set values [read_parameters $filename $table]
    if {$model eq "offset"} {
        set result [bobnul::offset::predict $values]
        set text [bobnul::offset::report $result]
        if {[llength [dict get $result missed]]} {
            return -code error -errorcode {BOBNUL MISSED} $text
        }
        return $text
    }
    bobnul::startup::report [bobnul::startup::predict $values]
}

proc bobnul::cli::size {arguments} {
    unbuilt size "sizing is written"
}

# The sub-command as given is named, although none exists yet.
proc bobnul::cli::report {arguments} {
    unbuilt [string trim "report [lindex $arguments 0]"] "datasheet table is written"
}

proc bobnul::cli::kit {arguments} {
    unbuilt [string trim "kit [lindex $arguments 0]"] "gm/Id table is written"
}

proc bobnul::cli::chopper {arguments} {
    bobnul::chopper::report [bobnul::chopper::table $arguments]
}

# ---------------------------------------------------------------------------
# Dispatch
# ---------------------------------------------------------------------------

# Gives the exit code and the text for standard output or standard error.
# The text of a command is made whole before anything is printed, so a
# refused input writes nothing on standard output. An error that is not
# the tool's own still gives a message that names the command.
proc bobnul::cli::main {arguments} {
    set bobnul::given [dict create]
    set command [lindex $arguments 0]
    set status [catch {
        switch -- $command {
            help - --help - -h { return -code ok [usage_text] }
            table2   { table2   [lrange $arguments 1 end] }
            fourport { fourport [lrange $arguments 1 end] }
            noise    { noise    [lrange $arguments 1 end] }
            chopper  { chopper  [lrange $arguments 1 end] }
            predict  { predict  [lrange $arguments 1 end] }
            size     { size     [lrange $arguments 1 end] }
            report   { report   [lrange $arguments 1 end] }
            kit      { kit      [lrange $arguments 1 end] }
            default  { refuse_command $command }
        }
    } output options]
    set bobnul::given [dict create]
    if {$status == 0 || $status == 2} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {$code eq {BOBNUL MISSED}} {
        return [list 3 $output]
    }
    if {[lindex $code 0] eq "BOBNUL"} {
        return [list 1 $output]
    }
    list 2 "bobnul: $command: unexpected error: $output"
}
