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
    v_clock 0.0 i_leak 0.0 temp 300.0 window_low_n 0.6 window_high_n 0.9
    box_half 0.15 vrefa 0.75 i_aux_m 1e-3 i_aux_n 1e-3 offset_limit 150e-6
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
#   its sigma    0.2 fF x 1.2 V x 0.1 / 5 pF / 5          = 0.96 uV
#   leakage      0.2 pA / (2 x 20 kHz x 5 pF) / 5         = 0.2 uV
#   kT/C         sqrt(kT (1/5 pF + 1/5.005 pF)) / 5       = 8.139 uV
set held [dict merge $quiet {
    G1 85e-6 G2 17e-6 G4 25e-6 G5 5e-6 Cm 5e-12 Cn 5e-12 fclk 20e3
    q_inj 0.1e-15 q_mismatch 0.1 c_replica_m 5.005e-12 c_replica_n 5.005e-12
    c_overlap 0.2e-15 v_clock 1.2 i_leak 0.2e-12 temp 300.0
}]

foreach {name mean sigma} {
    injection_m    3.996e-9  0.4e-6
    feedthrough_m  9.590e-9  0.96e-6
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
        set values [dict merge $quiet {G2 100e-6 vsys_m 3e-3 vrefa 0.75 window_high_n 0.9}]
        dict set values window_low_n $low
        dict get [bobnul::offset::range $values m $kit] pass
    } -result $pass
}

# Values exact in binary: alpha 2 x (6 x 2^-8 V + 2^-7 V) = 2^-4 V against
# VREFA 0.75 V less the window edge 0.6875 V, which is 2^-4 V as well.
foreach {name low pass} {equal 0.6875 1 past 0.6875000000000001 0} {
    test offset-range-exact-$name "the range rule at exact equality and just past it ($name)" -body {
        set values [dict merge $quiet {G2 250e-6 sigma_m 0.00390625 vsys_m 0.0078125
            vrefa 0.75 window_high_n 0.9}]
        dict set values window_low_n $low
        set range [bobnul::offset::range $values m $kit]
        list [dict get $range excursion] [dict get $range pass]
    } -result [list 0.0625 $pass]
}

# The box of 60 mV binds inside a window of 150 mV either side.
test offset-range-box {the hold range is the box of az_core inside its window} -body {
    set values [dict merge $quiet {box_half 0.06 vrefa 0.75 window_low_n 0.6 window_high_n 0.9}]
    set hold [bobnul::offset::hold_range $values]
    lmap key {low high distance} { format %.3f [dict get $hold $key] }
} -result {0.690 0.810 0.060}

test offset-range-nearer-edge {the nearer window edge counts, on either side} -body {
    set values [dict merge $quiet {G2 100e-6 vsys_m 3e-3 vrefa 0.75}]
    set below [dict merge $values {window_low_n 0.70 window_high_n 0.90}]
    set above [dict merge $values {window_low_n 0.60 window_high_n 0.80}]
    list [format %.3f [dict get [bobnul::offset::range $below m $kit] distance]] \
         [format %.3f [dict get [bobnul::offset::range $above m $kit] distance]]
} -result {0.050 0.050}

test offset-range-main-box {the main amplifier is held to the same box as the nulling one} -body {
    set values [dict merge $quiet {G2 100e-6 vsys_m 3e-3 box_half 0.059 vrefa 0.75}]
    list [dict get [bobnul::offset::range $values m $kit] pass] \
         [format %.3f [dict get [bobnul::offset::range $values m $kit] distance]]
} -result {0 0.059}

# VREFA on the window edge leaves no room, and outside it the distance is
# negative; both miss, however small the excursion.
foreach {name vrefa} {edge 0.9 outside 0.95} {
    test offset-range-vrefa-$name "VREFA $name the window is a missed rule" -body {
        set values [dict merge $quiet {sigma_m 1e-6 sigma_n 1e-6 vrefa 0}]
        dict set values vrefa $vrefa
        list [dict get [bobnul::offset::range $values m $kit] pass] \
             [dict get [bobnul::offset::range $values n $kit] pass]
    } -result {0 0}
}

test offset-range-window-garbled {a window whose low edge is not below its high edge} -body {
    bobnul::offset::range [dict merge $quiet {window_low_n 0.9 window_high_n 0.6}] m $kit
} -returnCodes error -result {bobnul: window_low_n = '0.9': not below window_high_n (0.6 V)}

# ---------------------------------------------------------------------------
# Steering rule
# ---------------------------------------------------------------------------

# 6 x 2^-8 V + 2^-7 V = 2^-5 V against half of a limit of 2^-4 V
foreach {name limit pass} {equal 0.0625 1 past 0.06249999999999999 0} {
    test offset-steer-exact-$name "the steering rule at exact equality and just past it ($name)" -body {
        set values [dict merge [dict remove $quiet i_aux_m] {sigma_m 0.00390625 vsys_m -0.0078125}]
        dict set values steer_m $limit
        set steer [bobnul::offset::steering $values m $kit]
        list [dict get $steer needed] [dict get $steer pass] [dict get $steer source]
    } -result [list 0.03125 $pass measured]
}

# 2.4 uA over G1 = 85 uS is 28.24 mV, half 14.12 mV, against 6 x 1.5 mV +
# 3 mV = 12 mV; the nulling amplifier takes G4, 1.2 uA / 24.3 uS = 49.38 mV.
test offset-steer-current {the limit from the auxiliary tail over the primary gm} -body {
    set values [dict merge $quiet {G1 85e-6 G4 24.3e-6 vsys_m 3e-3 i_aux_m 2.4e-6 i_aux_n 1.2e-6}]
    set main [bobnul::offset::steering $values m $kit]
    set nulling [bobnul::offset::steering $values n $kit]
    list [format %.3f [expr {1e3 * [dict get $main limit]}]] [format %.3f [expr {1e3 * [dict get $main margin]}]] \
         [dict get $main source] [format %.3f [expr {1e3 * [dict get $nulling limit]}]] [dict get $nulling source]
} -result {28.235 2.118 i_aux_m/G1 49.383 i_aux_n/G4}

# 1.2 uA over G1 = 85 uS is 14.12 mV, half 7.06 mV, against 12 mV.
test offset-steer-past {a main tail halved misses the steering rule} -body {
    set values [dict merge $quiet {G1 85e-6 vsys_m 3e-3 i_aux_m 1.2e-6}]
    dict get [bobnul::offset::steering $values m $kit] pass
} -result 0

test offset-steer-both {a measured limit and a tail current together} -body {
    bobnul::offset::steering [dict merge $quiet {steer_m 0.02}] m $kit
} -returnCodes error -result {bobnul: steer_m = '0.02': given with i_aux_m, give one of the two}

test offset-steer-none {neither a measured limit nor a tail current} -body {
    bobnul::offset::steering [dict remove $quiet i_aux_n] n $kit
} -returnCodes error -result {bobnul: steer_n = '': missing, and so is i_aux_n}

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

# A G4 and Cm found within a few steps of the last bit for which the
# crossover equals the limit exactly, then a Cm one part in 1e15 smaller.
foreach rule {ringing zero} {
    test offset-loop-exact-$rule "the $rule rule at exact equality and just past it" -body {
        set gbw [dict get [bobnul::fourport::gains $quiet] GBW]
        set limit [expr {$rule eq "ringing" ? $gbw / 3.0 : $gbw / 10.0}]
        set start [expr {500e-6 / (2.0 * $pi * 100.0 * $limit)}]
        set found ""
        foreach g4 {500e-6 500.0000000000001e-6 499.9999999999999e-6 500.0000000000002e-6 499.9999999999998e-6} {
            for {set step -100} {$step <= 100 && $found eq ""} {incr step} {
                set cm [expr {$start * (1.0 + $step * 2.220446049250313e-16)}]
                set values [dict replace $quiet Cm $cm G4 $g4]
                set loop [bobnul::offset::loop $values]
                if {[dict get $loop crossover] == [dict get $loop ${rule}_limit]} { set found $values }
            }
        }
        if {$found eq ""} { error "no G4 and Cm give the limit exactly" }
        set past [bobnul::offset::loop [dict replace $found Cm [expr {[dict get $found Cm] * (1.0 - 1e-15)}]]]
        list [dict get $loop ${rule}_pass] [dict get $past ${rule}_pass]
    } -result {1 0}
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

# Equal shares: the first term of the list binds, in both orders.
test offset-binding-tie {a tie for the binding term goes to the first} -body {
    list [dict get [bobnul::offset::residual {{a 10e-6 0.0} {b 10e-6 0.0}} 150e-6] binding] \
         [dict get [bobnul::offset::residual {{b 10e-6 0.0} {a 10e-6 0.0}} 150e-6] binding]
} -result {a b}

# 2^-13 V of mean against a limit of 2^-13 V, then one part in 1e12 past
foreach {name mean pass} {equal 1.220703125e-4 1 past 1.2207031250012e-4 0} {
    test offset-limit-exact-$name "the offset rule at exact equality and just past it ($name)" -body {
        set result [bobnul::offset::residual [list [list a $mean 0.0]] 1.220703125e-4]
        expr {[dict get $result margin] >= 0.0}
    } -result $pass
}

# ---------------------------------------------------------------------------
# Least-margin rule
# ---------------------------------------------------------------------------

foreach {name margins passes result} {
    met-order    {range_m 0.002 range_n 0.001}   {range_m 1 range_n 1}  range_n
    met-reverse  {range_n 0.001 range_m 0.002}   {range_m 1 range_n 1}  range_n
    missed-first {offset 0.0001 steer_m -0.003 range_m -0.004} {offset 1 steer_m 0 range_m 0} range_m
    missed-rev   {range_m -0.004 steer_m -0.003 offset 0.0001} {offset 1 steer_m 0 range_m 0} range_m
    missed-small {offset 0.00005 steer_m -0.00001} {offset 1 steer_m 0}  steer_m
    tie          {range_m 0.001 range_n 0.001}   {range_m 1 range_n 1}  range_m
    tie-reverse  {range_n 0.001 range_m 0.001}   {range_m 1 range_n 1}  range_n
    loop-only    {offset 0.0001 range_m 0.001}   {offset 1 range_m 1 loop_ringing 1 loop_zero 0} loop_zero
    loop-ringing {offset 0.0001}                 {offset 1 loop_ringing 0 loop_zero 0} loop_ringing
    volt-first   {offset 0.0001 range_m -0.001}  {offset 1 range_m 0 loop_ringing 0 loop_zero 0} range_m
} {
    test offset-least-$name "the rule named first: $name" -body {
        bobnul::offset::least $margins $passes
    } -result $result
}

test offset-binding-rule {the rule with the least margin is named} -body {
    set values [dict merge $quiet {G2 100e-6 G5 100e-6 R3 1e6 vsys_m 3e-3
        window_low_n 0.69 window_high_n 0.9}]
    dict get [bobnul::offset::predict $values $kit] binding_rule
} -result range_m

# A 2 pF Cm against model 1 puts the crossover of 500 uS/(2 pi 100 x 2 pF)
# = 398 kHz above GBW/3 = 265 kHz and GBW/10 = 79.6 kHz, while raw sigmas
# of 10 uV keep the range rules met; ringing is named before the zero.
test offset-binding-loop {a missed loop rule is named over met rules in volts} -body {
    set values [dict merge $quiet {Cm 2e-12 sigma_m 10e-6 sigma_n 10e-6}]
    set result [bobnul::offset::predict $values $kit]
    list [dict get $result binding_rule] [dict get $result missed]
} -result {loop_ringing {loop_ringing loop_zero}}

# ---------------------------------------------------------------------------
# Hand cases
# ---------------------------------------------------------------------------

# alpha_m = 100/25 = 4, alpha_n = 30/6 = 5, A'on = 6 uS x 50 Mohm = 300,
# sigma_m = 1.2 mV, sigma_n = 0.9 mV, V_sys,m = +2 mV, V_sys,n = -0.6 mV:
#   main    mean 2 mV x 0.8/300 = 5.3333 uV, sigma 1.2 mV x 0.8/300 = 3.2 uV
#   nulling mean -0.6 mV/300 = -2.0 uV, sigma 0.9 mV/300 = 3.0 uV
#   mean 3.3333 uV, sigma sqrt(3.2^2 + 3.0^2) = 4.3863 uV,
#   |mean| + 3 sigma = 16.492 uV
# With alpha_m and alpha_n swapped it would be 23.83 uV, and with the sign
# of V_sys,n lost 30.49 uV.
set unequal [dict merge $quiet {G1 100e-6 G2 25e-6 G4 30e-6 G5 6e-6 R3 50e6
    Csh 1e-10 sigma_m 1.2e-3 sigma_n 0.9e-3 vsys_m 2e-3 vsys_n -0.6e-3}]

test offset-hand-unequal {unequal alpha and raw sigma, systematic offsets of opposite sign} -body {
    set terms [lrange [bobnul::offset::terms $unequal $kit] 0 1]
    set result [bobnul::offset::residual $terms 150e-6]
    concat [lmap entry $terms { lmap value [lrange $entry 1 2] { format %.4f [expr {1e6 * $value}] } }] \
        [lmap key {mean sigma figure} { format %.4f [expr {1e6 * [dict get $result $key]}] }]
} -result {{5.3333 3.2000} {-2.0000 3.0000} 3.3333 4.3863 16.4924}

# Cm = 4 pF against 4.004 pF, Cn = 8 pF against 8.016 pF, alpha_m = 4,
# alpha_n = 5, q = 0.2 fC with 5 % mismatch, 0.5 fF of overlap at 1.2 V,
# 1 pA at 50 kHz, 300 K:
#   injection_m   0.2 fC x (1/4 pF - 1/4.004 pF)/4 = 12.488 nV, sigma 0.2 fC x 0.05/4 pF/4 = 0.625 uV
#   injection_n   0.2 fC x (1/8 pF - 1/8.016 pF)/5 = 9.980 nV,  sigma 0.2 fC x 0.05/8 pF/5 = 0.25 uV
#   feedthrough_m 0.6 fC x (1/4 pF - 1/4.004 pF)/4 = 37.463 nV, sigma 0.6 fC x 0.05/4 pF/4 = 1.875 uV
#   feedthrough_n 0.6 fC x (1/8 pF - 1/8.016 pF)/5 = 29.940 nV, sigma 0.6 fC x 0.05/8 pF/5 = 0.75 uV
#   leakage_m     1 pA/(2 x 50 kHz x 4 pF)/4 = 0.625 uV
#   leakage_n     1 pA/(2 x 50 kHz x 8 pF)/5 = 0.25 uV
#   ktc_m         sqrt(kT (1/4 pF + 1/4.004 pF))/4 = 11.374 uV
#   ktc_n         sqrt(kT (1/8 pF + 1/8.016 pF))/5 = 6.4326 uV
set unequal_hold [dict merge $unequal {
    Cm 4e-12 Cn 8e-12 c_replica_m 4.004e-12 c_replica_n 8.016e-12 fclk 50e3
    q_inj 0.2e-15 q_mismatch 0.05 c_overlap 0.5e-15 v_clock 1.2 i_leak 1e-12 temp 300.0
}]

foreach {name mean sigma} {
    injection_m    12.488e-9  0.625e-6
    injection_n    9.980e-9   0.25e-6
    feedthrough_m  37.463e-9  1.875e-6
    feedthrough_n  29.940e-9  0.75e-6
    leakage_m      0.625e-6   0.0
    leakage_n      0.25e-6    0.0
    ktc_m          0.0        11.374e-6
    ktc_n          0.0        6.4326e-6
} {
    test offset-hand-hold-$name "$name with unequal hold capacitors and alpha, by hand" -body {
        lassign [term [bobnul::offset::terms $unequal_hold $kit] $name] got_mean got_sigma
        list [expr {$mean == 0 ? $got_mean == 0 : [near $got_mean $mean 1e-4]}] \
             [expr {$sigma == 0 ? $got_sigma == 0 : [near $got_sigma $sigma 1e-4]}]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

test offset-draw-repeat {one seed draws the same samples} -body {
    set terms {{a 1e-6 2e-6} {b -3e-6 0.5e-6}}
    expr {[bobnul::offset::draw $terms 7 5] eq [bobnul::offset::draw $terms 7 5]
        && [bobnul::offset::draw $terms 7 5] ne [bobnul::offset::draw $terms 8 5]}
} -result 1

# 4000 draws of a term of mean 1 and sigma 2: the sample mean within 4
# standard errors (0.13) and the sample sigma within 5 %.
test offset-draw-moments {draws follow the mean and sigma of their term} -body {
    set sum 0.0
    set squares 0.0
    foreach sample [bobnul::offset::draw {{a 1.0 2.0}} 1 4000] {
        set value [dict get $sample a]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / 4000}]
    set sigma [expr {sqrt($squares / 4000 - $mean * $mean)}]
    list [expr {abs($mean - 1.0) < 0.13}] [expr {abs($sigma - 2.0) < 0.1}]
} -result {1 1}

foreach {name seed count message} {
    seed-zero   0    5  {bobnul: seed = '0': must be a whole number from 1 to 2147483646}
    seed-text   1.5  5  {bobnul: seed = '1.5': must be a whole number from 1 to 2147483646}
    count-zero  1    0  {bobnul: samples = '0': must be a whole number from 1}
} {
    test offset-draw-$name "a draw refuses $name" -body {
        bobnul::offset::draw {{a 1.0 2.0}} $seed $count
    } -returnCodes error -result $message
}

# ---------------------------------------------------------------------------
# Report lines
# ---------------------------------------------------------------------------

# A printed figure agrees with a value to half a unit of its last digit.
proc printed {text value} {
    if {![regexp {^(-?\d+)(?:\.(\d+))?(?:e([-+]\d+))?$} $text -> whole fraction exponent]} {
        return 0
    }
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    set unit [expr {10.0 ** ($exponent - [string length $fraction])}]
    expr {abs($text - $value) <= 0.5 * $unit * (1.0 + 1e-9)}
}

# Every figure of the report against the result it was printed from, so
# that no unit factor can go missing from a line.
test offset-report-units {each printed figure carries its unit factor} -body {
    set result [bobnul::offset::predict $unequal_hold $kit]
    set text [bobnul::offset::report $result]
    set checks {}
    foreach term [dict get $result terms] {
        lassign $term name mean sigma
        regexp -line "^$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\$" $text -> a b c
        lappend checks [printed $a [expr {1e6 * $mean}]] [printed $b [expr {1e6 * $sigma}]]
    }
    regexp -line {^offset   = (\S+) uV  \|mean\| \+ 3 sigma, limit (\S+) uV, margin (\S+) uV} $text -> figure limit margin
    lappend checks [printed $figure [expr {1e6 * [dict get $result figure]}]] \
        [printed $limit 150.0] [printed $margin [expr {1e6 * [dict get $result margin]}]]
    regexp -line {^mean     = (\S+) uV} $text -> mean
    regexp -line {^sigma    = (\S+) uV} $text -> sigma
    lappend checks [printed $mean [expr {1e6 * [dict get $result mean]}]] [printed $sigma [expr {1e6 * [dict get $result sigma]}]]
    regexp -line {^hold     = (\S+) V to (\S+) V .*, (\S+) mV from VREFA} $text -> low high distance
    lappend checks [printed $low [dict get $result hold low]] [printed $high [dict get $result hold high]] \
        [printed $distance [expr {1e3 * [dict get $result hold distance]}]]
    foreach amplifier {m n} {
        regexp -line "^range_$amplifier  = (\\S+) mV  alpha (\\S+) x \\(6 x (\\S+) mV .* against (\\S+) mV, margin (\\S+) mV" \
            $text -> excursion alpha sigma distance margin
        set range [dict get $result range_$amplifier]
        lappend checks [printed $excursion [expr {1e3 * [dict get $range excursion]}]] [printed $alpha [dict get $range alpha]] \
            [printed $sigma [expr {1e3 * [dict get $range sigma]}]] [printed $distance [expr {1e3 * [dict get $range distance]}]] \
            [printed $margin [expr {1e3 * [dict get $range margin]}]]
        regexp -line "^steer_$amplifier  = (\\S+) mV .* half of (\\S+) mV .* margin (\\S+) mV" $text -> needed limit margin
        set steer [dict get $result steer_$amplifier]
        lappend checks [printed $needed [expr {1e3 * [dict get $steer needed]}]] \
            [printed $limit [expr {1e3 * [dict get $steer limit]}]] [printed $margin [expr {1e3 * [dict get $steer margin]}]]
    }
    regexp -line {^loop     = (\S+) Hz .* GBW/3 = (\S+) Hz .* GBW/10 = (\S+) Hz} $text -> crossover ringing zero
    lappend checks [printed $crossover [dict get $result loop crossover]] \
        [printed $ringing [dict get $result loop ringing_limit]] [printed $zero [dict get $result loop zero_limit]]
    regexp -line {^rule     = (\S+)  least margin, (\S+) mV$} $text -> rule margin
    lappend checks [expr {$rule eq [dict get $result binding_rule]}] \
        [printed $margin [expr {1e3 * [dict get $result margins $rule]}]]
    list [llength $checks] [lsort -unique $checks]
} -result {49 1}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

set baseline [file join $root doc examples baseline.txt]

test offset-command-baseline {predict offset on the baseline example} -body {
    lassign [bobnul_run $scratch predict offset $baseline] code output error
    list $code [regexp -line {^offset   = 53\.740 uV  \|mean\| \+ 3 sigma, limit 150\.0 uV} $output] \
         [regexp -line {^binds    = main_raw  largest share$} $output] \
         [regexp -line {^missed   = none$} $output] $error
} -result {0 1 1 1 {}}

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

# VREFA of 0.9 V lies 80 mV above the window of az_core, so both range
# rules miss and the main one, 140 mV short, is named.
test offset-command-vrefa-outside {VREFA outside the window names a missed range rule} -body {
    lassign [bobnul_run $scratch predict offset [baseline_with vrefa09 vrefa 0.9V]] code output error
    list $code [regexp -line {^rule     = range_m  least margin, -140\.0000 mV$} $output] \
         [regexp -line {^missed   = range_m range_n$} $output] $error
} -result {3 1 1 {}}

test offset-command-model {predict noise is refused as not built} -body {
    bobnul_run $scratch predict noise $baseline
} -result {1 {} {bobnul: predict noise: not built yet, so no noise is predicted}}

test offset-command-no-model {predict without a sub-command names both} -body {
    bobnul_run $scratch predict
} -result {1 {} {bobnul: predict: sub-command missing, must be offset or startup}}

test offset-command-old-window {the main window is no key of its own} -body {
    bobnul_run $scratch predict offset [baseline_with oldwindow window_low_m 0.68V]
} -result {1 {} {bobnul: window_low_m = '0.68V': unknown key}}

test offset-command-missing-key {a file without vrefa} -body {
    set handle [open $baseline]
    set text [read $handle]
    close $handle
    regsub -line {^vrefa .*$} $text "" text
    bobnul_run $scratch predict offset [write_text $scratch/novrefa.txt $text]
} -result {1 {} {bobnul: vrefa = '': missing}}

# ---------------------------------------------------------------------------
# First draws by hand
# ---------------------------------------------------------------------------

# The minimal standard generator of Park and Miller (Random Number
# Generators: Good Ones Are Hard to Find, 1988) from seed 1: its first
# states are 16807^k mod (2^31 - 1), and its state after 10000 draws is
# 1043618065, the check value of that paper. The first uniform is
# 16807/(2^31 - 1).
test offset-draw-generator {the generator's states against the published sequence} -body {
    set state 1
    set first {}
    for {set index 1} {$index <= 10000} {incr index} {
        set value [bobnul::offset::uniform state]
        if {$index == 1} { set uniform $value }
        if {$index <= 4} { lappend first $state }
    }
    list $first $state [expr {$uniform == 16807 / 2147483647.0}]
} -result {{16807 282475249 1622650073 984943658} 1043618065 1}

# Box-Muller in a second form: each normal takes two uniforms u1, u2 of the
# generator, in that order, and is sqrt(-2 ln u1) cos(2 pi u2); here the
# cosine is worked out as 1 - 2 sin^2(pi u2) from the generator's own
# uniforms, for the first three samples of two terms (six normals, twelve
# uniforms), and a term of mean 2 uV and sigma 3 uV takes 2 uV plus 3 uV
# times the first normal.
test offset-draw-box-muller {the first normals against Box-Muller worked out here} -body {
    set state 1
    set expected {}
    for {set index 0} {$index < 6} {incr index} {
        set u1 [bobnul::offset::uniform state]
        set u2 [bobnul::offset::uniform state]
        set half [expr {sin($pi * $u2)}]
        lappend expected [expr {sqrt(-2.0 * log($u1)) * (1.0 - 2.0 * $half * $half)}]
    }
    set drawn {}
    foreach sample [bobnul::offset::draw {{a 0.0 1.0} {b 0.0 1.0}} 1 3] {
        lappend drawn [dict get $sample a] [dict get $sample b]
    }
    set scaled [dict get [lindex [bobnul::offset::draw {{c 2e-6 3e-6}} 1 1] 0] c]
    concat [lmap value $drawn reference $expected { expr {abs($value - $reference) <= 1e-12 * max(1.0, abs($reference))} }] \
        [expr {abs($scaled - (2e-6 + 3e-6 * [lindex $expected 0])) <= 1e-18}]
} -result {1 1 1 1 1 1 1}

# The first normals of seed 1 by hand:
#   u1 = 16807/(2^31 - 1) = 7.826369e-6, sqrt(-2 ln u1) = sqrt(23.516024) = 4.849332
#   u2 = 282475249/(2^31 - 1) = 0.1315378, cos(2 pi u2) = 0.677472
#   so 4.849332 x 0.677472 = 3.285286
#   u1 = 0.7556053, u2 = 0.4586501: 0.748647 x -0.966439 = -0.723522
# With the angle pi u2 in place of 2 pi u2 they would be 4.441141 and
# 0.096979. The mean 2 uV and sigma 3 uV give 2 + 3 x 3.285286 = 11.8559 uV.
test offset-draw-printed {the first normals of seed 1 as printed} -body {
    set samples [bobnul::offset::draw {{a 0.0 1.0} {b 0.0 1.0}} 1 2]
    concat [lmap sample $samples { dict map {name value} $sample { format %.6f $value } }] \
        [format %.4f [expr {1e6 * [dict get [lindex [bobnul::offset::draw {{c 2e-6 3e-6}} 1 1] 0] c]}]]
} -result {{a 3.285286 b -0.723522} {a 0.217484 b -1.068676} 11.8559}

# ---------------------------------------------------------------------------
# Draws and start-up figure of the baseline
# ---------------------------------------------------------------------------

proc baseline_values {} {
    set table [dict merge $bobnul::fourport::keys $bobnul::offset::keys $bobnul::startup::keys]
    bobnul::cli::read_parameters $::baseline $table
}

# The baseline's terms with the kit's coefficients, drawn with its seed 1.
# main_raw comes first, so its first value takes the first normal of seed
# 1: 12.1513 uV + 6.0756 uV x 3.285286 = 32.1114 uV. A sample's residual is
# the sum of its ten terms; samples 1 and 2 as the BOBNUL manual,
# section 9, prints them (25.1130 uV and 12.4011 uV), and sample 13, the
# worst of the row, 49.3325 uV.
test offset-draw-baseline {the first samples of the baseline, and its worst} -body {
    set terms [bobnul::offset::terms [baseline_values] $kit]
    lassign [term $terms main_raw] mean sigma
    set draws [bobnul::offset::draw $terms 1 40]
    set first [dict get [lindex $draws 0] main_raw]
    set residuals {}
    foreach index {0 1 12} {
        set sum 0.0
        dict for {name value} [lindex $draws $index] { set sum [expr {$sum + $value}] }
        lappend residuals [format %.4f [expr {1e6 * $sum}]]
    }
    list [near $first [expr {$mean + 3.285286 * $sigma}] 1e-6] [format %.4f [expr {1e6 * $first}]] \
        [llength [dict keys [lindex $draws 0]]] $residuals
} -result {1 32.1114 10 {25.1130 12.4011 49.3325}}

# predict startup on the baseline, as the BOBNUL manual, section 9, prints
# it: the first two sample rows, the worst sample 13 at release phase
# 0.5625 with 49.1339 uV, and the mean of the 40 figures, 16.5944 uV.
# Second methods: both loops settle within 1.1 us, long before 200 us,
# so a sample's figure is its residual less three quarters of leakage_m
# and a quarter of leakage_n (section 9 of the manual). The leakage
# terms are 0.2 pA/(2 x 20 kHz x 5 pF) = 1 uV over alpha_m = 5 and over
# alpha_n = 24.3/4.62 = 5.2597, 0.2000 uV and 0.1901 uV, so for sample 13
#   49.3325 - 0.75 x 0.2000 - 0.25 x 0.1901 = 49.1350 uV,
# held to 5e-5; and the mean is that of the printed column of the 40
# figures, held to 1e-4 uV.
test offset-command-startup-baseline {the start-up row of the baseline as documented} -body {
    lassign [bobnul_run $scratch predict startup $baseline] code output error
    set figures {}
    set residual ""
    foreach line [split $output \n] {
        if {[regexp {^(\d+)\s+\S+\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+$} $line -> index sample figure]} {
            lappend figures $figure
            if {$index == 13} { set residual $sample }
        }
    }
    regexp -line {^startup  = (\S+) uV} $output -> figure
    regexp -line {^mean     = (\S+) uV} $output -> mean
    set hand [expr {$residual - 0.75 * 1.0 / 5.0 - 0.25 * 1.0 / (24.3 / 4.62)}]
    list $code $error [llength $figures] \
        [regexp -line {^1              7\.9279      -0\.7344        25\.1130   0\.5625        24\.9144        25\.1037$} $output] \
        [regexp -line {^2              2\.2329       1\.0607        12\.4011   0\.5625        12\.2025        12\.3918$} $output] \
        [regexp -line {^startup  = 49\.1339 uV  worst of 40 samples, sample 13 at release phase 0\.5625, } $output] \
        [regexp -line {^mean     = 16\.5944 uV  mean of the samples' figures$} $output] \
        [near $figure $hand 5e-5] [expr {abs([tcl::mathop::+ {*}$figures] / 40.0 - $mean) <= 1e-4}]
} -result {0 {} 40 1 1 1 1 1 1}

cleanupTests
