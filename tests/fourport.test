# ---------------------------------------------------------------------------
# fourport.test  four-port model, inputs and the command line
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul

source [file join $root tests lib command.tcl]
set scratch [file join $root build tests fourport]
file mkdir $scratch
set pi 3.14159265358979323846

# Model 1 of the copied Table I, in SI units.
set model1 [dict get [bobnul::tables::table1 $root/tests/fixtures/finvers_table1.txt] 1]

proc near {value expected {relative 1e-3}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc parameter_file {name changes {drop {}}} {
    set texts [dict merge $::model1 $changes]
    foreach key $drop { dict unset texts $key }
    set lines {}
    dict for {key text} $texts { lappend lines "$key $text" }
    write_text [file join $::scratch $name] [join $lines \n]\n
}

proc bobnul_command {args} {
    bobnul_run $::scratch {*}$args
}

# ---------------------------------------------------------------------------
# Hand calculation, model 1
# ---------------------------------------------------------------------------

# A_om = G1 R1 G3 R2 = 500u x 20M x 500u x 0.2M = 1.00e6
# A'_on = G5 R3 = 5u x 20M = 100, alpha = 500u/5u = 100
# GBW = G1 G3 R2 / (2 pi Csh) = 0.05 / (2 pi 10n) = 0.796 MHz
test fourport-model1-hand {model 1 gains against the hand figures} -body {
    set gains [bobnul::fourport::gains [bobnul::fourport::read $model1]]
    list [near [dict get $gains A_om] 1.00e6] [near [dict get $gains A'_on] 100] \
         [near [dict get $gains alpha_m] 100] [near [dict get $gains alpha_n] 100] \
         [near [dict get $gains GBW] 0.796e6]
} -result {1 1 1 1 1}

# The ratios are primary over auxiliary: swapping G4 and G5 must give 0.01.
test fourport-ratio-sense {alpha_n is G4/G5, not G5/G4} -body {
    set values [bobnul::fourport::read [dict merge $model1 {G4 5u G5 500u}]]
    near [dict get [bobnul::fourport::gains $values] alpha_n] 0.01
} -result 1

# ---------------------------------------------------------------------------
# Effective offset, equation (1)
# ---------------------------------------------------------------------------

# 1 mV x (5/4) / 100 + 2 mV / 100 = 12.5 uV + 20 uV = 32.5 uV
test fourport-offset-hand {equation (1) at unequal ratios} -body {
    near [bobnul::fourport::offset 1e-3 2e-3 5.0 4.0 100.0] 32.5e-6
} -result 1

test fourport-offset-order {swapping alpha_m and alpha_n changes the main term} -body {
    near [bobnul::fourport::offset 1e-3 2e-3 4.0 5.0 100.0] 28.0e-6
} -result 1

test fourport-offset-zero-gain {a zero auxiliary gain is refused} -body {
    bobnul::fourport::offset 1e-3 2e-3 5.0 4.0 0
} -returnCodes error -result {bobnul: A'_on = '0': must be greater than zero}

# ---------------------------------------------------------------------------
# Nulling bandwidth f_b
# ---------------------------------------------------------------------------

# held = G5/(4 pi Cn), switched = 4 sqrt(2) fclk / pi
test fourport-fb-held-lower {held term lower: f_b is G5/(4 pi Cn)} -body {
    set values [bobnul::fourport::read {G5 5u Cn 100n fclk 100}]
    near [bobnul::fourport::nulling_bandwidth $values] [expr {5e-6 / (4 * $pi * 100e-9)}]
} -result 1

test fourport-fb-switched-lower {switched term lower: f_b is 4 sqrt(2) fclk/pi} -body {
    set values [bobnul::fourport::read {G5 21u Cn 0.1n fclk 1000}]
    near [bobnul::fourport::nulling_bandwidth $values] [expr {4 * sqrt(2) * 1000 / $pi}]
} -result 1

# Cn chosen so that both terms are 180.06 Hz at fclk = 100 Hz.
test fourport-fb-equal {equal terms give that value} -body {
    set fclk 100.0
    set switched [expr {4 * sqrt(2) * $fclk / $pi}]
    set cn [expr {5e-6 / (4 * $pi * $switched)}]
    set values [dict create G5 5e-6 Cn $cn fclk $fclk]
    near [bobnul::fourport::nulling_bandwidth $values] $switched 1e-9
} -result 1

# Model 3 of Table I at its clock: held 1285.5 Hz, switched 599.6 Hz. The
# project takes the lower, 599.6 Hz; equation (15) as printed sums the two
# as time constants and gives 408.9 Hz.
test fourport-fb-against-eq15 {project f_b and equation (15) at one point} -body {
    set values [bobnul::fourport::read {G5 21u Cn 1.3n fclk 333}]
    set project [bobnul::fourport::nulling_bandwidth $values]
    set printed [bobnul::fourport::nulling_bandwidth_printed $values]
    puts [format "f_b at model 3: project %.1f Hz, equation (15) %.1f Hz" $project $printed]
    list [near $project 599.6] [near $printed 408.9]
} -result {1 1} -output "f_b at model 3: project 599.6 Hz, equation (15) 408.9 Hz\n"

test fourport-poles-model1 {poles and zeros of model 1} -body {
    set poles [bobnul::fourport::poles [bobnul::fourport::read $model1]]
    list [near [dict get $poles f_b] 3.979] [near [dict get $poles f_a] 0.03979] \
         [near [dict get $poles f_c] 3.979] [near [dict get $poles f_f] 0.7958e6]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Units and limits
# ---------------------------------------------------------------------------

test fourport-units {prefixes and units} -body {
    lmap {text dimension expected} {
        500u A/V 5e-4  500uA/V A/V 5e-4  500uS A/V 5e-4  20Meg ohm 2e7
        20MOhm ohm 2e7  100nF F 1e-7  1kHz Hz 1e3
        5\u00b5A/V A/V 5e-6  20M\u03a9 ohm 2e7
    } {
        near [bobnul::units::value x $text $dimension] $expected 1e-12
    }
} -result {1 1 1 1 1 1 1 1 1}

test fourport-clock-low-inside {1 Hz is accepted} -body {
    dict get [bobnul::fourport::read {fclk 1}] fclk
} -result 1.0

test fourport-clock-low-past {0.999 Hz is refused} -body {
    bobnul::fourport::read {fclk 0.999}
} -returnCodes error -result {bobnul: fclk = '0.999': below 1.0 Hz}

test fourport-clock-high-inside {10 MHz is accepted} -body {
    dict get [bobnul::fourport::read {fclk 10MHz}] fclk
} -result 10000000.0

test fourport-clock-high-past {10.001 MHz is refused} -body {
    bobnul::fourport::read {fclk 10.001MHz}
} -returnCodes error -result {bobnul: fclk = '10.001MHz': above 1e7 Hz}

test fourport-beta-inside {a feedback factor of 1 is accepted} -body {
    dict get [bobnul::fourport::read {beta 1}] beta
} -result 1.0

test fourport-beta-past {a feedback factor of 1.001 is refused} -body {
    bobnul::fourport::read {beta 1.001}
} -returnCodes error -result {bobnul: beta = '1.001': above 1.0}

test fourport-cap-small {a capacitance of 1 aF is accepted} -body {
    dict get [bobnul::fourport::read {Cn 1e-18}] Cn
} -result 1e-18

test fourport-cap-too-small {a capacitance just below 1 aF is refused} -body {
    bobnul::fourport::read {Cn 0.999e-18}
} -returnCodes error -result {bobnul: Cn = '0.999e-18': below 1e-18 F}

# ---------------------------------------------------------------------------
# Bad input on the command line
# ---------------------------------------------------------------------------

test fourport-command-model1 {the command prints the model 1 gains} -body {
    lassign [bobnul_command fourport [parameter_file good.txt {}]] code output
    list $code [regexp -line {^A'_on\s+= 100 V/V$} $output]
} -result {0 1}

foreach {name changes drop message} {
    unknown-key    {Gx 5u}      {}   {bobnul: Gx = '5u': unknown key}
    bad-unit       {G5 5uV}     {}   {bobnul: G5 = '5uV': unit not readable as A/V}
    zero-cap       {Cn 0}       {}   {bobnul: Cn = '0': must be greater than zero}
    negative-cap   {Cm -100n}   {}   {bobnul: Cm = '-100n': must be greater than zero}
    zero-gm        {G5 0}       {}   {bobnul: G5 = '0': must be greater than zero}
    negative-gm    {G4 -500u}   {}   {bobnul: G4 = '-500u': must be greater than zero}
    slow-clock     {fclk 0.5}   {}   {bobnul: fclk = '0.5': below 1.0 Hz}
    fast-clock     {fclk 20MHz} {}   {bobnul: fclk = '20MHz': above 1e7 Hz}
    not-a-number   {R3 M20}     {}   {bobnul: R3 = 'M20': not a number}
    missing-key    {}           {G3} {bobnul: G3 = '': missing}
} {
    test fourport-command-$name "the command refuses $name" -body {
        parameter_file $name.txt $changes $drop
        bobnul_command fourport [file join $scratch $name.txt]
    } -result [list 1 {} $message]
}

# ---------------------------------------------------------------------------
# Table I fixture
# ---------------------------------------------------------------------------

proc table1_variant {name from to} {
    text_variant $::root/tests/fixtures/finvers_table1.txt [file join $::scratch $name.txt] $from $to
}

test fourport-table1-inherited-unit {blank unit cells take the unit above} -body {
    set table [bobnul::tables::table1 $root/tests/fixtures/finvers_table1.txt]
    list [near [dict get $table 1 R2] 0.2e6] [near [dict get $table 3 G5] 21e-6] \
         [near [dict get $table 4 Cn] 0.1e-9] [dict get $table 2 beta] \
         [dict exists $table 5 fclk] [dict get $table 1 fclk]
} -result {1 1 1 1.0 0 100.0}

test fourport-table1-row-missing {a Table I copy without the G_5 row} -body {
    bobnul_command table2 [table1_variant row-missing {^G_5\t.*\n} ""]
} -match glob -result {1 {} {bobnul: G_5 = '': row missing in *}}

test fourport-table1-garbled-cell {a Table I cell that is not a number} -body {
    bobnul_command table2 [table1_variant garbled {^(G_3\t500\t)500} {\1 5O0}]
} -result {1 {} {bobnul: G_3 model 2 = '5O0': not a number}}

test fourport-table1-unknown-unit {a Table I unit that cannot be read} -body {
    bobnul_command table2 [table1_variant unknown-unit {nF$} {nH}]
} -result {1 {} {bobnul: C_m = 'nH': unit not readable}}

test fourport-table1-missing-file {a Table I copy that does not exist} -body {
    bobnul_command table2 [file join $scratch none.txt]
} -match glob -result {1 {} {bobnul: fixture = '*none.txt': cannot be read}}

test fourport-table2-command {the command prints Table II to three digits} -body {
    lassign [bobnul_command table2] code output
    list $code [regexp -line {^A_om\s+1\.00\s+1\.00\s+1\.42\s+1\.42\s+10\^6 V/V$} $output] \
         [regexp -line {^G5/2piCn\s+7\.96\s+884\s+2\.57k\s+33\.4k\s+Hz$} $output]
} -result {0 1 1}

cleanupTests
