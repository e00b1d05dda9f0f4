# ---------------------------------------------------------------------------
# rows.test  generated own rows of az_core and main_amp
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root signoff rows.tcl]

set cases  tests/cases
set folder build/tests/rows
file delete -force $folder
file mkdir $folder

proc read_text {filename} {
    set handle [open $filename]
    set text [read $handle]
    close $handle
    return $text
}

# Gives a dict of row name to a dict of its keys and their raw values.
proc spec_rows {text} {
    set rows [dict create]
    set inside 0
    foreach line [split "$text\n" \n] {
        if {$line eq {[[spec]]}} {
            set inside 1
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s+= (.*)$} $line -> key value]} {
            dict set current $key $value
        } elseif {$inside && $line eq ""} {
            dict set rows [string trim [dict get $current name] \"] $current
            set inside 0
        }
    }
    return $rows
}

# Runs the generator as make rows does; gives its exit code and output.
proc generate {input output {shifts tests/cases/rows_shifts.txt}} {
    set status [catch {exec tclsh $::root/signoff/rows.tcl $input $shifts $output 2>@1} text options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    }
    list $code [string trim [regsub {\nchild process exited abnormally$} $text ""]]
}

set case_output [file join $folder case.rows.toml]
lassign [generate $cases/rows_centres.txt $case_output] case_code case_error
if {$case_code} { error "rows.test: the case file did not generate: $case_error" }
set case_text [read_text $case_output]
set case_rows [spec_rows $case_text]

# ---------------------------------------------------------------------------
# Rows of a small case
# ---------------------------------------------------------------------------

test rows-case-count {a box and three main rows at each condition, swing rows only at inputs 0.6 V} -body {
    list [llength [lsearch -all -glob [dict keys $case_rows] core_aux_gain_box_*]] \
        [llength [lsearch -all -glob [dict keys $case_rows] main_gain_*]] \
        [llength [lsearch -all -glob [dict keys $case_rows] main_gbw_*]] \
        [llength [lsearch -all -glob [dict keys $case_rows] main_pm_*]] \
        [lsort [lsearch -all -inline -glob [dict keys $case_rows] main_swing_*]]
} -result {6 6 6 6 {main_swing_ff_hot_high main_swing_ss_cap_bcs main_swing_ss_cold_low main_swing_tt}}

test rows-case-stack-count {a gain and an OUT row for each stacked case, two rows for each load case, two mismatch rows} -body {
    lsort [lsearch -all -inline -regexp [dict keys $case_rows] {^main_(stack|load)_}]
} -result [lsort {
    main_stack_fs_hot_low_vin_high_iref_high_aux_high_out_high
    main_stack_out_fs_hot_low_vin_high_iref_high_aux_high_out_high
    main_stack_fs_hot_low_vin_high_iref_low_aux_low_out_low
    main_stack_out_fs_hot_low_vin_high_iref_low_aux_low_out_low
    main_stack_ss_cold_low_vin_low_iref_high_aux_low_out_high
    main_stack_out_ss_cold_low_vin_low_iref_high_aux_low_out_high
    main_stack_mismatch_fs_hot_low_vin_high_iref_high_aux_high_out_high
    main_stack_ff_hot_low_vin_high_iref_high_aux_low_out_low
    main_stack_out_ff_hot_low_vin_high_iref_high_aux_low_out_low
    main_stack_mismatch_ff_hot_low_vin_high_iref_high_aux_low_out_low
    main_load_pm_ss_cold_low_iref_low_aux_high_out_low
    main_load_out_ss_cold_low_iref_low_aux_high_out_low
}]

test rows-case-stack {a stacked gain row takes the case's levels and shift} -body {
    set row [dict get $case_rows main_stack_fs_hot_low_vin_high_iref_high_aux_high_out_high]
    list [dict get $row figure] [dict get $row min] [dict get $row corners] [dict get $row at]
} -result {{"main.gain_db"} 80 {["fs"]} {{temp = 85, vdd = 1.14, vin = 0.62, iref = "1.2u", vauxn = 0.760, vaux = 0.820, vshift = 0.15400}}}

test rows-case-stack-cold {a stacked row below the condition's own input level keeps its AUXN and names the level} -body {
    set row [dict get $case_rows main_stack_ss_cold_low_vin_low_iref_high_aux_low_out_high]
    list [dict get $row corners] [dict get $row at] [string match {*inputs 20 mV below 0.6 V*} [dict get $row reason]]
} -result {{["ss_hot"]} {{temp = -40, vdd = 1.14, vin = 0.58, iref = "1.2u", vauxn = 0.695, vaux = 0.635, vshift = 0.20000}} 1}

test rows-case-stack-out {the OUT row beside a stacked row holds OUT within 5 mV of its range end, at the same levels} -body {
    set low  [dict get $case_rows main_stack_out_fs_hot_low_vin_high_iref_low_aux_low_out_low]
    set high [dict get $case_rows main_stack_out_fs_hot_low_vin_high_iref_high_aux_high_out_high]
    list [dict get $low figure] [dict get $low min] [dict get $low max] [dict get $high min] [dict get $high max] \
        [expr {[dict get $high at] eq [dict get [dict get $case_rows main_stack_fs_hot_low_vin_high_iref_high_aux_high_out_high] at]}]
} -result {{"main.out_v"} 0.345 0.355 0.785 0.795 1}

test rows-case-mismatch {the stacked cases of the mismatch rows carry 40 samples} -body {
    set row [dict get $case_rows main_stack_mismatch_fs_hot_low_vin_high_iref_high_aux_high_out_high]
    set other [dict get $case_rows main_stack_mismatch_ff_hot_low_vin_high_iref_high_aux_low_out_low]
    list [dict get $row samples] [dict get $row min] [dict get $row at] [dict get $other samples] [dict get $other at]
} -result {40 80 {{temp = 85, vdd = 1.14, vin = 0.62, iref = "1.2u", vauxn = 0.760, vaux = 0.820, vshift = 0.15400}} 40 {{temp = 85, vdd = 1.14, vin = 0.62, iref = "1.2u", vauxn = 0.745, vaux = 0.685, vshift = -0.25400}}}

test rows-case-load {a load row holds the phase margin into the block's load} -body {
    set row [dict get $case_rows main_load_pm_ss_cold_low_iref_low_aux_high_out_low]
    set out [dict get $case_rows main_load_out_ss_cold_low_iref_low_aux_high_out_low]
    list [dict get $row figure] [dict get $row min] [dict get $row at] [expr {[dict get $out at] eq [dict get $row at]}]
} -result {{"main.pm_deg"} 60 {{temp = -40, vdd = 1.14, vin = 0.6, iref = "0.8u", vauxn = 0.695, vaux = 0.755, vshift = -0.26000, cload = "3.03p", lhold = "1G", chold = "5p"}} 1}

test rows-case-read {the case file, with comments and a blank line, gives six conditions} -body {
    llength [rows::read_centres $cases/rows_centres.txt]
} -result 6

test rows-case-header {the first lines say the file is generated and name the command} -body {
    lrange [split $case_text \n] 0 6
} -result [list \
    "# [string repeat - 75]" \
    "# case.rows.toml  generated own rows of az_core and main_amp" \
    "# [string repeat - 75]" \
    "" \
    "# Generated by make rows from the window centres and the shifts of the" \
    "# main bench; edit those or signoff/rows.tcl, never this file:" \
    "#   tclsh signoff/rows.tcl tests/cases/rows_centres.txt tests/cases/rows_shifts.txt $case_output"]

test rows-case-box {the box at a crossing, on the box bench around the generated VREFA} -body {
    set start [string first {name    = "core_aux_gain_box_ss_cold_low"} $case_text]
    string range $case_text $start [expr {[string first \n\n $case_text $start] - 1}]
} -result {name    = "core_aux_gain_box_ss_cold_low"
figure  = "box.aux_gain_db"
cell    = "az_core"
min     = 40
unit    = "dB"
corners = ["ss_hot"]
at      = {temp = -40, vdd = 1.14, vin = 0.6, iref = ["0.8u", "1u", "1.2u"], dout = [-0.060, 0.060], dauxn = [-0.060, 0.060], dauxp = 0}
reason  = "crossing of the ranges, ss at -40 C and 1.14 V, box at the generated VREFA, IBIAS 20 % either side"
about   = "auxiliary gain over OUT and AUXN at VREFA +- 60 mV, AUXP at VREFA of vrefa_ref, inputs at 0.6 V, IBIAS 0.8 uA, 1 uA and 1.2 uA, ss at -40 C and 1.14 V"}

test rows-case-box-corner {a CI corner carries its own temperature and supply} -body {
    dict get $case_rows core_aux_gain_box_tt at
} -result {{temp = 27, vdd = 1.2, vin = 0.6, iref = ["0.8u", "1u", "1.2u"], dout = [-0.060, 0.060], dauxn = [-0.060, 0.060], dauxp = 0}}

test rows-case-box-inputs {a box with the inputs at 0.62 V} -body {
    list [dict get $case_rows core_aux_gain_box_fs_hot_low_vin_high corners] \
        [dict get $case_rows core_aux_gain_box_fs_hot_low_vin_high at] \
        [dict get $case_rows core_aux_gain_box_fs_hot_low_vin_high reason]
} -result {{["fs"]} {{temp = 85, vdd = 1.14, vin = 0.62, iref = ["0.8u", "1u", "1.2u"], dout = [-0.060, 0.060], dauxn = [-0.060, 0.060], dauxp = 0}} {"crossing of the ranges, fs at 85 C and 1.14 V, inputs 20 mV above 0.6 V, box at the generated VREFA, IBIAS 20 % either side"}}

# The box no longer depends on the window centre, so two centres files
# that differ only in a centre give the same box rows and different main
# rows, in both orders of the change.
foreach {name from to} {
    up   {0.580  0.920  0.750} {0.580  0.920  0.760}
    down {0.580  0.920  0.750} {0.580  0.920  0.740}
} {
    test rows-case-box-no-centre-$name "a centre moved $name changes the main rows and not the box" -body {
        set text [read_text $cases/rows_centres.txt]
        if {[string first $from $text] < 0} { error "rows.test: no '$from' in the centres case" }
        set filename [file join $folder centres_$name.txt]
        set handle [open $filename w]
        puts -nonewline $handle [string map [list $from $to] $text]
        close $handle
        lassign [generate $filename $folder/moved_$name.rows.toml] code
        set moved [spec_rows [read_text $folder/moved_$name.rows.toml]]
        list $code [expr {[dict get $moved core_aux_gain_box_tt] eq [dict get $case_rows core_aux_gain_box_tt]}] \
            [expr {[dict get $moved main_gain_tt at] eq [dict get $case_rows main_gain_tt at]}]
    } -result {0 1 0}
}

test rows-case-passives {a passives crossing runs on its own corner} -body {
    list [dict get $case_rows main_gbw_ss_cap_bcs corners] [dict get $case_rows main_gbw_ss_cap_bcs reason]
} -result {{["ss_cap_bcs"]} {"crossing of the passives, ss with cap bcs at 27 C and 1.2 V, AUXN at the window centre of az_core there"}}

test rows-case-main {main rows hold AUXN at the centre, AUXP at both edges and OUT at the inputs} -body {
    lmap row {main_gain_fs_hot_low_vin_high main_gbw_fs_hot_low_vin_high main_pm_fs_hot_low_vin_high} {
        list [dict get $case_rows $row figure] [dict get $case_rows $row min] \
            [dict get $case_rows $row unit] [dict get $case_rows $row cell]
    }
} -result {{{"main.gain_db"} 80 {"dB"} {"main_amp"}} {{"main.gbw_mhz"} 2.2 {"MHz"} {"main_amp"}} {{"main.pm_deg"} 60 {"deg"} {"main_amp"}}}

test rows-case-main-at {main rows at inputs 0.62 V} -body {
    dict get $case_rows main_pm_fs_hot_low_vin_high at
} -result {{temp = 85, vdd = 1.14, vin = 0.62, vshift = 0, vauxn = 0.760, vaux = [0.700, 0.820]}}

test rows-case-swing-low {OUT at 0.35 V and 0.79 V at 1.14 V} -body {
    dict get $case_rows main_swing_ss_cold_low at
} -result {{temp = -40, vdd = 1.14, vin = 0.6, vauxn = 0.695, vaux = [0.635, 0.755], vshift = [-0.250, 0.190]}}

test rows-case-swing-typical {OUT at 0.35 V and 0.85 V at 1.2 V} -body {
    dict get $case_rows main_swing_tt at
} -result {{temp = 27, vdd = 1.2, vin = 0.6, vauxn = 0.750, vaux = [0.690, 0.810], vshift = [-0.250, 0.250]}}

test rows-case-swing-high {OUT at 0.35 V and 0.91 V at 1.26 V} -body {
    list [dict get $case_rows main_swing_ff_hot_high at] [dict get $case_rows main_swing_ff_hot_high figure] \
        [dict get $case_rows main_swing_ff_hot_high min]
} -result {{{temp = 85, vdd = 1.26, vin = 0.6, vauxn = 0.815, vaux = [0.755, 0.875], vshift = [-0.250, 0.310]}} {"main.gain_db"} 80}

test rows-case-no-swing {inputs at 0.62 V give no swing row} -body {
    dict exists $case_rows main_swing_fs_hot_low_vin_high
} -result 0

test rows-case-reasons {every row has a reason of several words and an about} -body {
    set short {}
    dict for {name row} $case_rows {
        if {![dict exists $row about] || ![dict exists $row reason]
                || [llength [split [dict get $row reason]]] < 8} { lappend short $name }
    }
    set short
} -result {}

test rows-case-validate {signoff validate passes on the configuration with the case rows} -body {
    set text [read_text signoff/ctaz_amp.toml]
    if {![regsub {"signoff/ctaz_amp.rows.toml"} $text "\"$case_output\"" text]} {
        error "no rows include in signoff/ctaz_amp.toml"
    }
    set handle [open $folder/ctaz_amp.toml w]
    puts -nonewline $handle $text
    close $handle
    exec signoff validate $folder/ctaz_amp.toml 2>@1
} -result {The keys, types and limits are valid. No check was run.}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

# Each case is the small case with line 3 broken; the generator must name
# the line and leave no output.
foreach {name file pattern} {
    missing-column  rows_missing_column.txt  {rows: tests/cases/rows_missing_column.txt line 3: 8 columns, not 9: ss_cold_low *}
    extra-column    rows_extra_column.txt    {rows: tests/cases/rows_extra_column.txt line 3: 10 columns, not 9: ss_cold_low *}
    not-number      rows_not_number.txt      {rows: tests/cases/rows_not_number.txt line 3: vdd '1.14V' is not a number: *}
    duplicate       rows_duplicate.txt       {rows: tests/cases/rows_duplicate.txt line 3: condition tt given twice, first on line 2: *}
    unknown-corner  rows_unknown_corner.txt  {rows: tests/cases/rows_unknown_corner.txt line 3: unknown corner 'ss_cold', not one of *}
    no-window       rows_no_window.txt       {rows: tests/cases/rows_no_window.txt line 3: condition ss_cold_low has no window, so no box can be centred: *}
    missing-file    rows_absent.txt          {rows: no centres file tests/cases/rows_absent.txt}
} {
    test rows-refuse-$name "the generator refuses [file rootname $file] and writes nothing" -body {
        set output [file join $folder refused.rows.toml]
        file delete $output
        lassign [generate $cases/$file $output] code text
        list $code [string match $pattern $text] [file exists $output] [file exists $output.partial]
    } -result {2 1 0 0}
}

# Each shifts case is the small shifts file with one line changed; the
# generator must name the line and leave no output. Out at 5.00 mV from
# its end is inside the band and 5.01 mV is past it, at both ends.
proc shifts_variant {name from to} {
    set text [read_text tests/cases/rows_shifts.txt]
    if {[string first $from $text] < 0} { error "rows.test: no '$from' in the shifts case" }
    set filename [file join $::folder shifts_$name.txt]
    set handle [open $filename w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $filename
}

foreach {name from to} {
    edge-high  {0.15400   0.79000} {0.15400   0.79500}
    edge-low   {-0.25000  0.34800} {-0.25000  0.34500}
} {
    test rows-shifts-accept-$name "OUT exactly 5 mV from its end is taken ($name)" -body {
        set output [file join $folder accepted.rows.toml]
        file delete $output
        lassign [generate $cases/rows_centres.txt $output [shifts_variant $name $from $to]] code text
        list $code [file exists $output]
    } -result {0 1}
}

foreach {name from to pattern} {
    out-high     {0.15400   0.79000} {0.15400   0.79501}
        {rows: build/tests/rows/shifts_out-high.txt line 6: OUT 0.79501 V is 5.01 mV from the range end 0.790 V, more than 5 mV: *}
    out-low      {-0.25000  0.34800} {-0.25000  0.34499}
        {rows: build/tests/rows/shifts_out-low.txt line 7: OUT 0.34499 V is 5.01 mV from the range end 0.350 V, more than 5 mV: *}
    off-centre   {0.62  1.2u  0.760  0.820} {0.62  1.2u  0.765  0.825}
        {rows: build/tests/rows/shifts_off-centre.txt line 6: AUXN 0.765 V is not the window centre 0.760 V of fs_hot_low_vin_high: *}
    aux-edge     {0.62  0.8u  0.760  0.700} {0.62  0.8u  0.760  0.710}
        {rows: build/tests/rows/shifts_aux-edge.txt line 7: AUXP 0.710 V is not 60 mV from the centre of fs_hot_low_vin_high: *}
    condition    {stack ss_cold_low} {stack ss_cold_high}
        {rows: build/tests/rows/shifts_condition.txt line 9: no condition ss_cold_high in the centres: *}
    use          {load  ss_cold_low} {lead  ss_cold_low}
        {rows: build/tests/rows/shifts_use.txt line 10: use 'lead' is not one of stack load: *}
    iref         {0.6   0.8u} {0.6   0.8uA}
        {rows: build/tests/rows/shifts_iref.txt line 10: iref '0.8uA' is not one of 0.8u 1u 1.2u: *}
    end          {0.755  low} {0.755  bottom}
        {rows: build/tests/rows/shifts_end.txt line 10: end 'bottom' is neither low nor high: *}
    not-number   {-0.26000  0.35100} {-0.26000  0.351V}
        {rows: build/tests/rows/shifts_not-number.txt line 10: out_v '0.351V' is not a number: *}
    column       {0.20000   0.79200} {0.79200}
        {rows: build/tests/rows/shifts_column.txt line 9: 8 columns, not 9: *}
    duplicate    {0.62  0.8u  0.760  0.700  low   -0.25000  0.34800} {0.62  1.2u  0.760  0.820  high  0.15400   0.79000}
        {rows: build/tests/rows/shifts_duplicate.txt line 7: case given twice, first on line 6: *}
    no-mismatch  {0.62  1.2u  0.760  0.820  high  0.15400   0.79000} {0.62  1.2u  0.760  0.820  low   -0.25000  0.35000}
        {rows: the shifts hold 0 cases of the mismatch row (fs_hot_low_vin_high 0.62 1.2u high high), not 1}
} {
    test rows-shifts-refuse-$name "the generator refuses shifts with $name and writes nothing" -body {
        set output [file join $folder refused.rows.toml]
        file delete $output
        lassign [generate $cases/rows_centres.txt $output [shifts_variant $name $from $to]] code text
        list $code [string match $pattern $text] [file exists $output] [file exists $output.partial] \
            [expr {[string match $pattern $text] ? "" : $text}]
    } -result {2 1 0 0 {}}
}

test rows-shifts-refuse-missing {the generator refuses a missing shifts file} -body {
    set output [file join $folder refused.rows.toml]
    file delete $output
    lassign [generate $cases/rows_centres.txt $output $cases/rows_shifts_absent.txt] code text
    list $code $text [file exists $output]
} -result {2 {rows: no shifts file tests/cases/rows_shifts_absent.txt} 0}

test rows-refuse-keeps-previous {a refused run leaves the previous file whole} -body {
    file copy -force $case_output $folder/previous.rows.toml
    lassign [generate $cases/rows_duplicate.txt $folder/previous.rows.toml] code
    list $code [expr {[read_text $folder/previous.rows.toml] eq $case_text}]
} -result {2 1}

# ---------------------------------------------------------------------------
# Committed rows
# ---------------------------------------------------------------------------

set committed signoff/ctaz_amp.rows.toml

# the command named in the committed file's header
proc committed_command {} {
    if {![regexp -line {^#   (tclsh signoff/rows.tcl (\S+) (\S+) (\S+))$} [read_text $::committed] -> command input shifts output]} {
        error "$::committed names no generating command"
    }
    list $command $input $shifts $output
}

test rows-committed-fresh {the committed rows equal a fresh generation from their named centres and shifts} -body {
    lassign [committed_command] command input shifts output
    set conditions [rows::read_centres $input]
    expr {[rows::render $conditions [rows::read_shifts $shifts $conditions] $input $shifts $output]
        eq [read_text $committed]}
} -result 1

test rows-committed-make {the committed rows come from make rows on the window centres} -body {
    if {![regexp -line {^\t(tclsh signoff/rows\.tcl .*)$} [read_text Makefile] -> recipe]} {
        error "Makefile has no rows recipe"
    }
    list [lindex [committed_command] 0] $recipe
} -result [lrepeat 2 {tclsh signoff/rows.tcl benches/az_core/centres.txt benches/main_amp/shifts.txt signoff/ctaz_amp.rows.toml}]

# Conditions of the BOBNUL Architecture, section 2.3: the CI corners,
# every MOS corner at both temperature and both supply ends, the passives,
# and the inputs 20 mV either side at 85 C 1.14 V.
set conditions {tt ss_hot ff_cold sf fs}
foreach process {tt ss ff sf fs} {
    foreach temp {cold hot} {
        foreach supply {low high} { lappend conditions ${process}_${temp}_$supply }
    }
}
lappend conditions ss_cap_bcs ff_cap_wcs
foreach process {tt ss ff sf fs} {
    lappend conditions ${process}_hot_low_vin_low ${process}_hot_low_vin_high
}

test rows-committed-conditions {the committed rows hold every corner and crossing of the specification and no other} -body {
    set rows [spec_rows [read_text $committed]]
    set expected {}
    foreach condition $conditions {
        lappend expected core_aux_gain_box_$condition main_gain_$condition main_gbw_$condition main_pm_$condition
        if {![string match *_vin_* $condition]} { lappend expected main_swing_$condition }
    }
    set cases {}
    foreach process {tt ss ff sf fs} {
        lappend cases ${process}_hot_low_vin_low ${process}_hot_low_vin_high
    }
    lappend cases ss_cold_low_vin_low ss_cold_low_vin_high fs_cold_low_vin_low fs_cold_low_vin_high
    foreach case $cases {
        foreach iref {low high} {
            foreach aux {low high} {
                foreach end {low high} {
                    set tag ${case}_iref_${iref}_aux_${aux}_out_$end
                    lappend expected main_stack_$tag main_stack_out_$tag
                }
            }
        }
    }
    lappend expected main_stack_mismatch_fs_hot_low_vin_high_iref_high_aux_high_out_high \
        main_stack_mismatch_ff_hot_low_vin_high_iref_high_aux_low_out_low
    foreach process {tt ss ff sf fs} {
        foreach iref {low high} {
            foreach aux {low high} {
                foreach end {low high} {
                    set tag ${process}_cold_low_iref_${iref}_aux_${aux}_out_$end
                    lappend expected main_load_pm_$tag main_load_out_$tag
                }
            }
        }
    }
    list [llength $conditions] [llength $expected] [expr {[lsort $expected] eq [lsort [dict keys $rows]]}]
} -result {37 481 1}

# Every case in the committed shifts has OUT well inside the band, as the
# search leaves it within 0.5 mV of its end.
test rows-committed-shifts-close {the committed shifts put OUT within 0.5 mV of its end} -body {
    lassign [committed_command] command input shifts
    set far {}
    foreach case [rows::read_shifts $shifts [rows::read_centres $input]] {
        set distance [expr {abs([dict get $case out_v] * 1000.0 - [dict get $case level])}]
        if {$distance > 0.5 + 1e-6} { lappend far "[rows::tag $case] [format %.2f $distance] mV" }
    }
    set far
} -result {}

# The main rows at IBIAS +-20 % are written by hand in signoff/ctaz_amp.toml,
# so they are held to the centres here and fail when the centres move.
test rows-ibias-centres {the main rows at IBIAS +-20 % sit at their condition's window centre} -body {
    set centres [dict create]
    foreach condition [rows::read_centres benches/az_core/centres.txt] {
        dict set centres [dict get $condition condition] $condition
    }
    set rows [spec_rows [read_text signoff/ctaz_amp.toml]]
    set checked 0
    set wrong {}
    dict for {name row} $rows {
        if {![regexp {^main_\w+_ibias_(\w+)$} $name -> condition]} continue
        incr checked
        if {![dict exists $centres $condition]} { lappend wrong "$name: no condition $condition"; continue }
        set expected [dict get $centres $condition]
        set at [dict get $row at]
        foreach {key value} [list vauxn [format %.3f [dict get $expected centre]] \
                temp [rows::plain [dict get $expected temp]] vdd [rows::plain [dict get $expected vdd]] \
                vin [rows::plain [dict get $expected vin]]] {
            if {![regexp "\\m$key = $value\[,\}\]" $at]} { lappend wrong "$name: $key is not $value" }
        }
        if {[dict get $row corners] ne "\[\"[dict get $expected corner]\"\]"} { lappend wrong "$name: corner" }
    }
    list $checked $wrong
} -result {2 {}}

# Every box row of az_core, generated or written by hand, runs on the box
# bench at the generated level with the box of +-60 mV; no box row is left
# on the core bench with absolute levels.
test rows-box-generated-level {every box row holds OUT and AUXN at VREFA +- 60 mV and AUXP at VREFA} -body {
    set rows [dict merge [spec_rows [read_text $committed]] [spec_rows [read_text signoff/ctaz_amp.toml]]]
    set boxes 0
    set wrong {}
    dict for {name row} $rows {
        if {![string match core_aux_gain_box_* $name]} continue
        incr boxes
        set at [dict get $row at]
        if {[dict get $row figure] ne {"box.aux_gain_db"}} { lappend wrong "$name: figure" }
        foreach pattern {{dout = \[-0.060, 0.060\]} {dauxn = \[-0.060, 0.060\]} {dauxp = 0[,\}]}} {
            if {![regexp $pattern $at]} { lappend wrong "$name: $pattern" }
        }
        if {[regexp {\mv(out|auxp|auxn) =} $at]} { lappend wrong "$name: absolute level" }
        if {![string match *_mismatch_* $name] && [string first {iref = ["0.8u", "1u", "1.2u"]} $at] < 0} {
            lappend wrong "$name: IBIAS"
        }
    }
    list $boxes $wrong
} -result {38 {}}

# The box over mismatch stands at the condition where the window is
# narrowest, with IBIAS high.
test rows-box-mismatch {the box over mismatch runs 40 samples at ff 85 C 1.14 V, inputs 0.62 V, IBIAS 1.2 uA} -body {
    set row [dict get [spec_rows [read_text signoff/ctaz_amp.toml]] core_aux_gain_box_mismatch_ff_hot_low_vin_high]
    list [dict get $row samples] [dict get $row corners] [dict get $row at]
} -result {40 {["ff_cold"]} {{temp = 85, vdd = 1.14, vin = 0.62, iref = "1.2u", dout = [-0.060, 0.060], dauxn = [-0.060, 0.060], dauxp = 0}}}

test rows-committed-validate {signoff validate passes on the committed configuration} -body {
    exec signoff validate signoff/ctaz_amp.toml 2>@1
} -result {The keys, types and limits are valid. No check was run.}

cleanupTests
