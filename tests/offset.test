# ---------------------------------------------------------------------------
# offset.test  residual offset, range rule and phase-2 loop
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul
source [file join $root tests lib command.tcl]

set scratch [file join $root build tests offset]
file delete -force $scratch
file mkdir $scratch
set pi 3.14159265358979323846
set kit {nmos 0.0039 pmos 0.0022}

proc near {value expected {relative 1e-3}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# Model 1 of the copied Table I with alpha_m = alpha_n = 100 and A'on =
# 100, hold capacitors of 1 uF so that every hold term is below 1 nV, and
# no systematic offset.
set model1 [dict get [bobnul::tables::table1 $root/tests/fixtures/finvers_table1.txt] 1]
set quiet [dict merge $model1 {
    Cm 1e-6 Cn 1e-6 sigma_m 1.5e-3 sigma_n 1.5e-3 vsys_m 0.0 vsys_n 0.0
    q_inj 0.0 q_mismatch 0.0 c_replica_m 1e-6 c_replica_n 1e-6 c_overlap 0.0
    v_clock 0.0 i_leak 0.0 temp 300.0 window_low_m 0.6 window_high_m 0.9
    window_low_n 0.6 window_high_n 0.9 vrefa 0.75 offset_limit 150e-6
}]

proc term {terms name} {
    foreach entry $terms {
        if {[lindex $entry 0] eq $name} { return [lrange $entry 1 2] }
    }
    error "no term $name"
}

# ---------------------------------------------------------------------------
# Equation (1)
# ---------------------------------------------------------------------------

# sigma_eff = sqrt(2) x 1.5 mV / 100 = 21.21 uV, so |mean| + 3 sigma = 63.64 uV
test offset-equation-1 {raw sigma of both amplifiers through A'on = 100} -body {
    set result [bobnul::offset::residual [bobnul::offset::terms $quiet] 150e-6]
    list [near [dict get $result sigma] 21.213e-6] [near [dict get $result figure] 63.640e-6]
} -result {1 1}

# 1 mV x (alpha_m/alpha_n)/A'on with alpha_m = 5, alpha_n = 4 and A'on =
# 125 uS x 0.8 Mohm = 100 is 12.5 uV, and 8.0 uV with the two swapped.
test offset-alpha-order {alpha_m and alpha_n apart, in both orders} -body {
    set values [dict merge $quiet {sigma_m 1e-3 G2 100e-6 G5 125e-6 R3 0.8e6}]
    set forward [lindex [term [bobnul::offset::terms $values] main_raw] 1]
    set values [dict merge $quiet {sigma_m 1e-3 G2 125e-6 G5 100e-6 R3 1e6}]
    set backward [lindex [term [bobnul::offset::terms $values] main_raw] 1]
    list [near $forward 12.5e-6] [near $backward 8.0e-6]
} -result {1 1}

# 3 mV x 1 / 100 = 30 uV of mean from the main systematic offset
test offset-systematic {systematic offset of the main amplifier} -body {
    set result [bobnul::offset::residual [bobnul::offset::terms [dict merge $quiet {vsys_m 3e-3}]] 150e-6]
    near [dict get $result mean] 30e-6
} -result 1

# ---------------------------------------------------------------------------
# Hold terms at the baseline's hold capacitors
# ---------------------------------------------------------------------------

# alpha = 5, C = 5 pF, replica 5.005 pF, fclk = 20 kHz, 300 K:
#   injection    0.1 fC x (1/5 pF - 1/5.005 pF)/5        = 3.996 nV
#   its sigma    0.1 fC x 0.1 / 5 pF / 5                  = 0.4 uV
#   feedthrough  0.2 fF x 1.2 V x (1/5 pF - 1/5.005 pF)/5 = 9.590 nV
#   leakage      0.2 pA / (2 x 20 kHz x 5 pF) / 5         = 0.2 uV
#   kT/C         sqrt(kT (1/5 pF + 1/5.005 pF)) / 5       = 8.139 uV
set held [dict merge $quiet {
    G1 85e-6 G2 17e-6 G4 25e-6 G5 5e-6 Cm 5e-12 Cn 5e-12 fclk 20e3
    q_inj 0.1e-15 q_mismatch 0.1 c_replica_m 5.005e-12 c_replica_n 5.005e-12
    c_overlap 0.2e-15 v_clock 1.2 i_leak 0.2e-12 temp 300.0
}]

foreach {name mean sigma} {
    injection_m    3.996e-9  0.4e-6
    feedthrough_m  9.590e-9  0.0
    leakage_m      0.2e-6    0.0
    ktc_m          0.0       8.139e-6
    injection_n    3.996e-9  0.4e-6
    ktc_n          0.0       8.139e-6
} {
    test offset-hold-$name "$name by hand" -body {
        lassign [term [bobnul::offset::terms $held] $name] got_mean got_sigma
        list [expr {$mean == 0 ? $got_mean == 0 : [near $got_mean $mean]}] \
             [expr {$sigma == 0 ? $got_sigma == 0 : [near $got_sigma $sigma]}]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Raw sigma from the areas
# ---------------------------------------------------------------------------

# alpha_n = 24.3/4.62 = 5.2597, gm_load/G4 = 42.3/24.3:
#   pair  sqrt(2) 3.9 mV um / sqrt(160 um^2)             = 0.4360 mV
#   load  sqrt(2) 2.2 mV um / sqrt(32 um^2) x 1.7407     = 0.9574 mV
#   aux   sqrt(2) 3.9 mV um / sqrt(16 um^2) / 5.2597     = 0.2622 mV
#   total                                                 = 1.0842 mV
test offset-pelgrom-areas {raw sigma of az_core from its areas} -body {
    set values [dict merge [dict remove $quiet sigma_n] {
        G4 24.3e-6 G5 4.62e-6 pair_area_n 160e-12 load_area_n 32e-12
        aux_area_n 16e-12 gm_load_n 42.3e-6
    }]
    set parts [bobnul::offset::raw_sigma $values n $kit]
    lmap key {primary load auxiliary total} { format %.4f [expr {1e3 * [dict get $parts $key]}] }
} -result {0.4360 0.9574 0.2622 1.0842}

test offset-sigma-missing {neither sigma_n nor the areas} -body {
    bobnul::offset::raw_sigma [dict remove $quiet sigma_n] n $kit
} -returnCodes error -result {bobnul: sigma_n = '': missing, and so is pair_area_n for the areas}

test offset-kit-library {the kit's coefficients are those of one device} -body {
    set path [write_text $scratch/mismatch.lib ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n"]
    bobnul::offset::pelgrom $path
} -result {nmos 0.0039 pmos 0.0022}

test offset-kit-library-garbled {a coefficient that is not a number} -body {
    set path [write_text $scratch/garbled.lib ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 2.2m\n"]
    bobnul::offset::pelgrom $path
} -returnCodes error -match glob -result {bobnul: mismatch_library = '*garbled.lib': no delvto_mm of the lv pmos}

# ---------------------------------------------------------------------------
# Range rule
# ---------------------------------------------------------------------------

# alpha 5 x (6 x 1.5 mV + 3 mV) = 60 mV against 60.01 mV and 59.99 mV
foreach {name low pass} {inside 0.68999 1 past 0.69001 0} {
    test offset-range-$name "the range rule just $name its limit" -body {
        set values [dict merge $quiet {G2 100e-6 vsys_m 3e-3 vrefa 0.75 window_high_m 0.9}]
        dict set values window_low_m $low
        dict get [bobnul::offset::range $values m $kit] pass
    } -result $pass
}

test offset-range-nearer-edge {the nearer window edge counts, on either side} -body {
    set values [dict merge $quiet {G2 100e-6 vsys_m 3e-3 vrefa 0.75}]
    set below [dict merge $values {window_low_m 0.70 window_high_m 0.90}]
    set above [dict merge $values {window_low_m 0.60 window_high_m 0.80}]
    list [format %.3f [dict get [bobnul::offset::range $below m $kit] distance]] \
         [format %.3f [dict get [bobnul::offset::range $above m $kit] distance]]
} -result {0.050 0.050}

test offset-range-window-garbled {a window whose low edge is not below its high edge} -body {
    bobnul::offset::range [dict merge $quiet {window_low_m 0.9 window_high_m 0.6}] m $kit
} -returnCodes error -result {bobnul: window_low_m = '0.9': not below window_high_m (0.6 V)}

# ---------------------------------------------------------------------------
# Phase-2 loop
# ---------------------------------------------------------------------------

# Cm placed so that G4/(2 pi alpha_m Cm) lies 0.1 % either side of GBW/3
# and of GBW/10 (GBW of model 1 is 795.8 kHz, alpha_m 100, G4 500 uS).
foreach {name fraction key pass} {
    ringing-inside 0.999 ringing_pass 1  ringing-past 1.001 ringing_pass 0
    zero-inside    0.999 zero_pass    1  zero-past    1.001 zero_pass    0
} {
    test offset-loop-$name "the phase-2 loop just $name" -body {
        set gbw [dict get [bobnul::fourport::gains $quiet] GBW]
        set limit [expr {[string match ringing* $name] ? $gbw / 3.0 : $gbw / 10.0}]
        set cm [expr {500e-6 / (2.0 * $pi * 100.0 * $fraction * $limit)}]
        dict get [bobnul::offset::loop [dict replace $quiet Cm $cm]] $key
    } -result $pass
}

# ---------------------------------------------------------------------------
# Binding term and rule
# ---------------------------------------------------------------------------

# Shares: a mean of 10 uV against 3 x 5^2/5 = 15 uV from a sigma of 5 uV,
# and a mean of 20 uV against the same sigma; in both orders of the list.
test offset-binding-sigma {the sigma term binds over a smaller mean} -body {
    list [dict get [bobnul::offset::residual {{a 10e-6 0.0} {b 0.0 5e-6}} 150e-6] binding] \
         [dict get [bobnul::offset::residual {{b 0.0 5e-6} {a 10e-6 0.0}} 150e-6] binding]
} -result {b b}

test offset-binding-mean {the mean term binds over a smaller sigma share} -body {
    list [dict get [bobnul::offset::residual {{a 20e-6 0.0} {b 0.0 5e-6}} 150e-6] binding] \
         [dict get [bobnul::offset::residual {{b 0.0 5e-6} {a 20e-6 0.0}} 150e-6] binding]
} -result {a a}

# Just past and inside the limit of the offset row: 3 sigma of 50.01 uV
# and of 49.99 uV against 150 uV.
test offset-limit-edges {the margin changes sign at the limit} -body {
    list [expr {[dict get [bobnul::offset::residual {{a 0.0 49.99e-6}} 150e-6] margin] > 0}] \
         [expr {[dict get [bobnul::offset::residual {{a 0.0 50.01e-6}} 150e-6] margin] > 0}]
} -result {1 0}

test offset-binding-rule {the rule with the least margin is named} -body {
    set values [dict merge $quiet {G2 100e-6 G5 100e-6 R3 1e6 vsys_m 3e-3
        window_low_m 0.69 window_high_m 0.9}]
    dict get [bobnul::offset::predict $values $kit] binding_rule
} -result range_m

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

set baseline [file join $root doc examples baseline.txt]

test offset-command-baseline {predict offset on the baseline example} -body {
    lassign [bobnul_run $scratch predict offset $baseline] code output error
    list $code [regexp -line {^offset   = 53\.5\d\d uV  \|mean\| \+ 3 sigma, limit 150\.0 uV} $output] \
         [regexp -line {^binds    = main_raw  largest share$} $output] $error
} -result {0 1 1 {}}

proc baseline_with {name key text} {
    set handle [open $::baseline]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set kept [lmap line $lines { expr {[regexp "^$key\\s" $line] ? [continue] : $line} }]
    lappend kept "$key $text"
    write_text [file join $::scratch $name.txt] [join $kept \n]\n
}

foreach {name key text message} {
    charge-huge   q_inj      1e400    {too large for a number}
    charge-past   q_inj      1.01pC   {above 1e-12 C}
    negative-leak i_leak     -1fA     {below 0 A}
    cold          temp       150K     {below 200 K}
    no-unit       vrefa      0.745m   {ambiguous, SPICE reads M and m as milli and SI reads M as mega, so write Meg, a unit (MOhm, mS) or an exponent}
    slow-slew     slew_rate  100V/s   {below 1e3 V/s}
    area-unit     pair_area_n 160um   {unit not readable as m^2}
} {
    test offset-command-$name "predict refuses $key $text" -body {
        bobnul_run $scratch predict offset [baseline_with $name $key $text]
    } -result [list 1 {} "bobnul: $key = '$text': $message"]
}

test offset-command-model {a model other than offset or startup} -body {
    bobnul_run $scratch predict noise $baseline
} -result {1 {} {bobnul: model = 'noise': must be offset or startup}}

test offset-command-missing-key {a file without vrefa} -body {
    set handle [open $baseline]
    set text [read $handle]
    close $handle
    regsub -line {^vrefa .*$} $text "" text
    bobnul_run $scratch predict offset [write_text $scratch/novrefa.txt $text]
} -result {1 {} {bobnul: vrefa = '': missing}}

cleanupTests
