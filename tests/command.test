# ---------------------------------------------------------------------------
# command.test  bin/bobnul usage, files and bad input
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul
source [file join $root tests lib command.tcl]

set scratch [file join $root build tests command]
file delete -force $scratch
file mkdir $scratch
set example [file join $root doc examples model1.txt]

proc run {args} {
    bobnul_run $::scratch {*}$args
}

# The example file with one line replaced or added.
proc example_with {name key text} {
    set handle [open $::example]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set kept {}
    foreach line $lines {
        if {![regexp "^$key\\s" $line]} { lappend kept $line }
    }
    lappend kept "$key $text"
    write_text [file join $::scratch $name.txt] [join $kept \n]\n
}

# ---------------------------------------------------------------------------
# Usage
# ---------------------------------------------------------------------------

foreach word {help --help} {
    test command-usage-$word "bobnul $word prints the usage and exits 0" -body {
        lassign [run $word] code output error
        set missing {}
        foreach needed {
            "--freq   Hz" "--sbb    V^2/Hz" "default 200e-18" "--fk     Hz" "default 2e4"
            "--range  images" "default 20" "R1 R2 R3       ohm" "Cm Cn Csh      F"
            "fclk           Hz" "beta           none"
        } {
            if {[string first $needed $output] < 0} { lappend missing $needed }
        }
        list $code $missing $error
    } -result {0 {} {}}
}

test command-usage-unknown {an unknown command is named, then the usage on standard error} -body {
    lassign [run nosuchcommand] code output error
    set lines [split $error \n]
    list $code $output [lindex $lines 0] [string match "usage: bobnul*" [lindex $lines 2]]
} -result {1 {} {bobnul: nosuchcommand: unknown command} 1}

test command-usage-missing {no command says so, then the usage on standard error} -body {
    lassign [run] code output error
    set lines [split $error \n]
    list $code $output [lindex $lines 0] [string match "usage: bobnul*" [lindex $lines 2]]
} -result {1 {} {bobnul: command missing} 1}

test command-usage-near {a command one letter past a known one is unknown} -body {
    lassign [run sizes] code output error
    list $code $output [lindex [split $error \n] 0]
} -result {1 {} {bobnul: sizes: unknown command}}

foreach {name arguments message} {
    size           {size}              {bobnul: size: not built yet, so no sizing is written}
    report         {report}            {bobnul: report: not built yet, so no datasheet table is written}
    report-word    {report xyz}        {bobnul: report xyz: not built yet, so no datasheet table is written}
    kit            {kit}               {bobnul: kit: not built yet, so no gm/Id table is written}
    kit-word       {kit xyz}           {bobnul: kit xyz: not built yet, so no gm/Id table is written}
    predict-noise  {predict noise}     {bobnul: predict noise: not built yet, so no noise is predicted}
    predict-noise-file {predict noise doc/examples/baseline.txt} {bobnul: predict noise: not built yet, so no noise is predicted}
} {
    test command-unbuilt-$name "$arguments says it is not built and writes nothing" -body {
        run {*}$arguments
    } -result [list 1 {} $message]
}

# ---------------------------------------------------------------------------
# Sub-commands of predict
# ---------------------------------------------------------------------------

foreach {name word message} {
    missing  {}       {bobnul: predict: sub-command missing, must be offset or startup}
    unknown  xyz      {bobnul: predict: unknown sub-command 'xyz', must be offset or startup}
    past     offsets  {bobnul: predict: unknown sub-command 'offsets', must be offset or startup}
    case     Startup  {bobnul: predict: unknown sub-command 'Startup', must be offset or startup}
    empty    {""}     {bobnul: predict: unknown sub-command '', must be offset or startup}
} {
    test command-predict-$name "predict, sub-command $name" -body {
        run predict {*}$word
    } -result [list 1 {} $message]
}

test command-predict-known {offset and startup are taken as sub-commands} -body {
    set codes {}
    foreach word {offset startup} {
        lassign [run predict $word $root/doc/examples/baseline.txt] code output error
        lappend codes $code [expr {$output ne ""}] $error
    }
    set codes
} -result {0 1 {} 0 1 {}}

# ---------------------------------------------------------------------------
# Output encoding
# ---------------------------------------------------------------------------

# The command in an empty environment, with its two channels as bytes.
proc run_bare {args} {
    set folder [file join $::scratch bare]
    file mkdir $folder
    catch {
        exec env -i PATH=$::env(PATH) [info nameofexecutable] $::root/bin/bobnul {*}$args \
            >$folder/stdout 2>$folder/stderr
    }
    set streams {}
    foreach stream {stdout stderr} {
        set handle [open $folder/$stream rb]
        lappend streams [read $handle]
        close $handle
    }
    return $streams
}

# Micro signs as UTF-8 pairs and as lone Latin-1 bytes.
proc micro_bytes {bytes} {
    set pairs [regexp -all {\xc2\xb5} $bytes]
    list $pairs [expr {[regexp -all {\xb5} $bytes] - $pairs}]
}

test command-bare-locale {an empty environment leaves Tcl without UTF-8 output} -body {
    exec env -i PATH=$::env(PATH) [info nameofexecutable] << {puts [fconfigure stdout -encoding]}
} -result iso8859-1

test command-bare-stdout {the usage on standard output is UTF-8 without a locale} -body {
    lassign [run_bare help] output error
    micro_bytes $output
} -result {1 0}

test command-bare-stderr {the usage on standard error is UTF-8 without a locale} -body {
    lassign [run_bare nosuchcommand] output error
    list [string length $output] {*}[micro_bytes $error]
} -result {0 1 0}

# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

test command-example-current {the committed example is what its script writes now} -body {
    set built [file join $scratch model1.txt]
    exec tclsh $root/doc/examples/table1_model.tcl 1 $built
    set texts {}
    foreach name [list $built $example] {
        set handle [open $name]
        lappend texts [read $handle]
        close $handle
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

test command-example-is-model1 {the example gives the figures of model 1 of Table I} -body {
    set table [dict get [bobnul::tables::table1 $root/tests/fixtures/finvers_table1.txt] 1]
    set values [bobnul::cli::read_parameters $example]
    set different {}
    dict for {key value} $table {
        if {abs([dict get $values $key] - $value) > 1e-12 * abs($value)} { lappend different $key }
    }
    list [lsort [dict keys $values]] $different
} -result {{Cm Cn Csh G1 G2 G3 G4 G5 R1 R2 R3 beta fclk} {}}

test command-forms {key value, key = value and key=value read alike} -body {
    set spaced [write_text $scratch/spaced.txt "G5 5u\nCn 100n\nfclk 100\n"]
    set equals [write_text $scratch/equals.txt "G5 = 5u\nCn=100n   # hold\nfclk =100\n"]
    expr {[bobnul::cli::read_parameters $spaced] eq [bobnul::cli::read_parameters $equals]}
} -result 1

test command-unit-spaced {a space between number and unit} -body {
    dict get [bobnul::cli::read_parameters [write_text $scratch/unit.txt "R1 = 20 MOhm\n"]] R1
} -result 20000000.0

test command-model1-file-and-table {noise on the example equals noise on model 1} -body {
    set file  [run noise $example --freq 0.1,10]
    set model [run noise 1 --freq 0.1,10]
    list [lindex $file 0] [expr {$file eq $model}]
} -result {0 1}

# ---------------------------------------------------------------------------
# Units on every printed figure
# ---------------------------------------------------------------------------

test command-fourport-units {every fourport line carries its unit} -body {
    lassign [run fourport $example] code output
    set bare {}
    foreach line [split $output \n] {
        if {![regexp {^\S+\s+= \S+ (V/V|S/S|Hz)(\s|$)} $line]} { lappend bare $line }
    }
    list $code [llength [split $output \n]] $bare
} -result {0 14 {}}

test command-fourport-eq15-label {f_b_eq15 is labelled as the form of equation (15)} -body {
    lassign [run fourport $example] code output
    regexp -line {^f_b_eq15 = \S+ Hz  form of equation \(15\), printed for comparison with f_b$} $output
} -result 1

test command-noise-units {every noise line carries its unit} -body {
    lassign [run noise 1 --freq 0.1,10] code output
    set lines [split $output \n]
    set bare {}
    foreach line [lrange $lines 4 end] {
        if {![regexp {^\S+\s+= \S+ (Hz|V\^2/Hz)(\s|$)} $line]} { lappend bare $line }
    }
    list $code [lindex $lines 0] [llength $lines] $bare
} -result [list 0 [format "%-12s %-14s %s" "f (Hz)" "psd (V^2/Hz)" "eq27 (V^2/Hz)"] 6 {}]

test command-table2-units {every Table II row carries its unit} -body {
    lassign [run table2] code output
    set bare {}
    foreach line [lrange [split $output \n] 1 end] {
        if {![regexp {  (10\^[36] )?(V/V|S/S|MHz|Hz)$} $line]} { lappend bare $line }
    }
    list $code $bare
} -result {0 {}}

# ---------------------------------------------------------------------------
# Noise densities on the command line
# ---------------------------------------------------------------------------

test command-sbb-squared-prefix {200nV^2/Hz gives the default of 200e-18 V^2/Hz} -body {
    set given   [run noise 1 --freq 1 --sbb 200nV^2/Hz]
    set default [run noise 1 --freq 1]
    list [expr {$given eq $default}] [regexp {6\.1138e-13} [lindex $given 1]]
} -result {1 1}

test command-sbb-density {4nV/rtHz gives 16e-18 V^2/Hz} -body {
    expr {[run noise 1 --freq 1 --sbb 4nV/rtHz] eq [run noise 1 --freq 1 --sbb 16e-18]}
} -result 1

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

# Each refused input names the key or option and the value as given,
# exits 1 and writes nothing on standard output.
foreach {name key text message} {
    gm-huge       G1    5e300     {above 10.0 A/V}
    gm-past       G3    10.01     {above 10.0 A/V}
    gm-small      G5    0.9e-15   {below 1e-15 A/V}
    r-huge        R1    1e400     {too large for a number}
    r-past        R2    1.01e15   {above 1e15 ohm}
    r-small       R3    0.99      {below 1.0 ohm}
    c-tiny        Cm    1e-320    {below 1e-18 F}
    c-past        Csh   1.01      {above 1.0 F}
    beta-small    beta  0.9e-6    {below 1e-6}
    bare-milli    R1    20m       {ambiguous, SPICE reads M and m as milli and SI reads M as mega, so write Meg, a unit (MOhm, mS) or an exponent}
    bare-mega     R1    20M       {ambiguous, SPICE reads M and m as milli and SI reads M as mega, so write Meg, a unit (MOhm, mS) or an exponent}
} {
    test command-fourport-$name "fourport refuses $key $text" -body {
        run fourport [example_with $name $key $text]
    } -result [list 1 {} "bobnul: $key = '$text': $message"]
}

test command-fourport-bounds-inside {values at each bound are accepted} -body {
    set file [write_text $scratch/bounds.txt [join {
        "R1 1e15" "R2 1" "R3 1e15" "G1 10" "G2 1e-15" "G3 10" "G4 10" "G5 1e-15"
        "Cm 1e-18" "Cn 1" "Csh 1e-18" "fclk 1e7" "beta 1e-6"
    } \n]\n]
    lindex [run fourport $file] 0
} -result 0

foreach {name arguments message} {
    sbb-huge     {--sbb 1e400}      {bobnul: --sbb = '1e400': too large for a number}
    sbb-past     {--sbb 1.01}       {bobnul: --sbb = '1.01': above 1.0 V^2/Hz}
    sbb-small    {--sbb 0.9e-30}    {bobnul: --sbb = '0.9e-30': below 1e-30 V^2/Hz}
    fk-huge      {--fk 1e400}       {bobnul: --fk = '1e400': too large for a number}
    fk-past      {--fk 1.01e9}      {bobnul: --fk = '1.01e9': above 1e9 Hz}
    range-past   {--range 1001}     {bobnul: --range = '1001': must be a whole number from 0 to 1000}
    range-long   {--range 99999999999999999999} {bobnul: --range = '99999999999999999999': must be a whole number from 0 to 1000}
    freq-huge    {--freq 1e400}     {bobnul: --freq = '1e400': too large for a number}
    freq-past    {--freq 1.01e10}   {bobnul: --freq = '1.01e10': above 1e10 Hz}
    freq-small   {--freq 0.9e-9}    {bobnul: --freq = '0.9e-9': below 1e-9 Hz}
    twice        {--freq 1 --freq 2} {bobnul: --freq = '2': given twice}
    no-value     {--freq 1 --fk}    {bobnul: option = '--fk': has no value}
    unknown      {--freq 1 --gain 2} {bobnul: option = '--gain': unknown option}
} {
    test command-noise-$name "noise refuses $arguments" -body {
        if {[lsearch $arguments --freq] < 0} { lappend arguments --freq 1 }
        run noise 1 {*}$arguments
    } -result [list 1 {} $message]
}

test command-noise-bounds-inside {noise inputs at their bounds are accepted} -body {
    list [lindex [run noise 1 --freq 1e-9,1e10 --sbb 1 --fk 1e9 --range 1000] 0] \
         [lindex [run noise 1 --freq 0.5 --sbb 1e-30 --fk 0 --range 0] 0]
} -result {0 0}

foreach {name model} {five 5 zero 0} {
    test command-noise-model-$name "noise $model names the models of Table I" -body {
        run noise $model --freq 1
    } -result [list 1 {} "bobnul: model = '$model': Table I models are 1 to 4"]
}

test command-folder {a folder given as a parameter file} -body {
    run fourport $scratch
} -result [list 1 {} "bobnul: file = '$scratch': is a folder, not a file"]

test command-missing-file {a parameter file that does not exist} -body {
    run fourport $scratch/none.txt
} -result [list 1 {} "bobnul: file = '$scratch/none.txt': cannot be read"]

# The byte 0xb5 alone is the micro sign in Latin-1 and no character in
# UTF-8, so it must not be read as 100 uF.
test command-not-utf8 {a byte that is not UTF-8 in a parameter file} -body {
    set file [file join $scratch latin1.txt]
    set handle [open $file wb]
    puts -nonewline $handle "G5 5u\nCm 100\xb5\n"
    close $handle
    run fourport $file
} -result [list 1 {} "bobnul: file = '$scratch/latin1.txt': line 2 is not UTF-8 text"]

test command-key-twice {a key given twice in a parameter file} -body {
    set file [write_text $scratch/twice.txt "G5 5u\nCn 100n\nG5 = 6u\n"]
    run fourport $file
} -result {1 {} {bobnul: G5 = '6u': given twice}}

test command-line-garbled {a line without a value} -body {
    run fourport [write_text $scratch/garbled.txt "G5\n"]
} -result {1 {} {bobnul: line = 'G5': expected a key and a value}}

test command-table1-row-twice {a Table I copy with a row given twice} -body {
    set file [text_variant $root/tests/fixtures/finvers_table1.txt $scratch/table1-twice.txt \
        {^(G_5\t.*)$} "\\1\nG_5\t6\t6\t22\t22\t3.4\t"]
    run table2 $file
} -result {1 {} {bobnul: G_5 = 'G_5 6 6 22 22 3.4 ': row given twice}}

test command-table2-row-twice {a Table II copy with a row given twice} -body {
    set file [text_variant $root/tests/fixtures/finvers_table2.txt $scratch/table2-twice.txt \
        {^(GBW\t.*)$} "\\1\n\\1"]
    bobnul::tables::table2_printed $file
} -returnCodes error -match glob -result {bobnul: GBW = 'GBW *': row given twice}

test command-chopper-row-twice {a chopper table copy with a row given twice} -body {
    set file [text_variant $root/tests/fixtures/chopper_table.txt $scratch/chopper-twice.txt \
        "^(\u03b1\t.*)$" "\\1\n\\1"]
    bobnul::chopper::printed $file
} -returnCodes error -match glob -result {bobnul: alpha = '*': row given twice}

# ---------------------------------------------------------------------------
# Errors that are not the tool's own
# ---------------------------------------------------------------------------

# A stand-in for one procedure raises a raw Tcl error in this interpreter,
# and the dispatcher must turn it into a message that names the command.
test command-unexpected-error {a raw Tcl error becomes a named message with exit 2} -setup {
    rename bobnul::tables::report saved_report
    proc bobnul::tables::report {args} { expr {1 / 0} }
} -body {
    bobnul::cli::main table2
} -cleanup {
    rename bobnul::tables::report {}
    rename saved_report bobnul::tables::report
} -result {2 {bobnul: table2: unexpected error: divide by zero}}

foreach {name value} {infinite Inf negative -Inf nan NaN} {
    test command-result-$name "a computed figure of $value is refused" -body {
        bobnul::cli::figure GBW $value Hz
    } -returnCodes error -result "bobnul: GBW = '$value': result is not finite"
}

test command-result-finite {the largest finite double is printed} -body {
    bobnul::cli::figure GBW 1.7976931348623157e308 Hz
} -result {GBW      = 1.7977e+308 Hz}

test command-own-error {an error of the tool keeps exit 1} -body {
    bobnul::cli::main {chopper 0}
} -result {1 {bobnul: N = '0': must be a positive integer}}

cleanupTests
