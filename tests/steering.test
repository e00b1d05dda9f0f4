# ---------------------------------------------------------------------------
# steering.test  steering limit of the auxiliary pairs
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib steer.tcl]

proc readfile {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc readcase {name} {
    readfile [file join $::root tests cases $name]
}

# Piecewise-linear curve through zero on a 1 V grid, one slope a step,
# given from the most negative step to the most positive.
proc curve {slopes} {
    set half [expr {[llength $slopes] / 2}]
    set points [list {0.0 0.0}]
    set x 0.0
    set y 0.0
    foreach slope [lrange $slopes $half end] {
        set x [expr {$x + 1.0}]
        set y [expr {$y + $slope}]
        lappend points [list $x $y]
    }
    set x 0.0
    set y 0.0
    foreach slope [lreverse [lrange $slopes 0 $half-1]] {
        set x [expr {$x - 1.0}]
        set y [expr {$y - $slope}]
        set points [linsert $points 0 [list $x $y]]
    }
    return $points
}

proc figures {plateau} {
    lmap key {low high least side} {
        set value [dict get $plateau $key]
        expr {[string is double -strict $value] ? [format %.5g $value] : $value}
    }
}

# One fresh run of the main_amp sweep at tt, shared by the tests below.
proc fresh {} {
    if {![info exists ::fresh]} {
        set centres [file join $::root benches az_core centres.txt]
        set levels [dict create vauxn [steer::centre $centres tt 27 1.2] vin 0.6]
        set output [steer::ngspice $::root/build/tests/steering \
            [steer::deck $::root main_amp tt 27 1.2 $levels]]
        lassign [steer::parse $output] op points
        set ::fresh [list $op [steer::plateau $points]]
    }
    return $::fresh
}

# ---------------------------------------------------------------------------
# Plateau rule on synthetic curves
# ---------------------------------------------------------------------------

# Slope at zero 1. The last step at 0.099 crosses 10 % a fraction
# 0.4/0.401 past the midpoint at 1.5, so at 2.4975, where the curve is
# 1.5 + 0.4975 x 0.099 = 1.5493.
test steering-plateau-inside {last step at 9.9 % of the slope at zero} -body {
    figures [steer::plateau [curve {0.099 0.5 1 1 0.5 0.099}]]
} -result {-1.5493 1.5493 1.5493 low}

test steering-plateau-past-positive {last positive step at 10.1 %} -body {
    steer::plateau [curve {0.099 0.5 1 1 0.5 0.101}]
} -returnCodes error -result {steer: no plateau on the positive side within the sweep, slope still 10.1 % of its value at zero}

test steering-plateau-past-negative {last negative step at 10.1 %} -body {
    steer::plateau [curve {0.101 0.5 1 1 0.5 0.099}]
} -returnCodes error -result {steer: no plateau on the negative side within the sweep, slope still 10.1 % of its value at zero}

# Positive side: 0.5 + 0.9/0.95 = 1.4474, curve 1 + 0.4474 x 0.05 = 1.0224.
# Negative side: -1.5 - 0.4/0.45 = -2.3889, curve -1.5 - 0.3889 x 0.05.
test steering-least-positive {positive side smaller} -body {
    figures [steer::plateau [curve {0.05 0.5 1 1 0.05 0.05}]]
} -result {-1.5194 1.0224 1.0224 high}

test steering-least-negative {negative side smaller} -body {
    figures [steer::plateau [curve {0.05 0.05 1 1 0.5 0.05}]]
} -result {-1.0224 1.5194 1.0224 low}

# A pair on the tanh law reaches 10 % of its slope at tanh = sqrt(0.9).
test steering-plateau-tanh {30 mV tanh curve on a 1 mV grid} -body {
    set points {}
    for {set step -400} {$step <= 400} {incr step} {
        set x [expr {1e-3 * $step}]
        lappend points [list $x [expr {0.03 * tanh($x / 0.05)}]]
    }
    set least [dict get [steer::plateau $points] least]
    expr {abs($least - 0.03 * sqrt(0.9)) < 1e-6}
} -result 1

test steering-flat {a sweep with no slope at zero} -body {
    steer::plateau {{-2.0 0.0} {-1.0 0.0} {0.0 0.0} {1.0 0.0} {2.0 0.0}}
} -returnCodes error -result {steer: no correction grows at zero}

test steering-one-sided {a sweep that does not cross zero} -body {
    steer::plateau {{0.1 0.0} {0.2 0.1} {0.3 0.2} {0.4 0.2} {0.5 0.2}}
} -returnCodes error -result {steer: the sweep does not cross zero}

# ---------------------------------------------------------------------------
# Recorded outputs
# ---------------------------------------------------------------------------

# Recorded on the sizing before the 7.5/4 um pair. 2.54404 uA over
# 84.3418 uS is 30.16 mV, and the negative side stops at -30.25 mV, 0.3 %
# above it.
test steering-main-recorded {main_amp at tt from the recorded output} -body {
    lassign [steer::parse [readcase steer_main_tt.txt]] op points
    set plateau [steer::plateau $points]
    list [format %.4g [steer::limit $op]] {*}[figures $plateau] \
        [lindex [steer::compare $op $plateau] 0]
} -result {0.03016 -0.030254 0.032295 0.030254 low 1}

# 1.13016 uA over 24.1921 uS is 46.72 mV, and the negative side stops at
# -44.68 mV, 4.4 % below it.
test steering-core-recorded {az_core at tt from the recorded output} -body {
    lassign [steer::parse [readcase steer_az_core_tt.txt]] op points
    steer::check_held $points
    set plateau [steer::plateau $points]
    list [format %.4g [steer::limit $op]] {*}[figures $plateau] \
        [lindex [steer::compare $op $plateau] 0]
} -result {0.04672 -0.044678 0.051095 0.044678 low 1}

test steering-garbled {a correction that is not a number} -body {
    steer::parse [readcase steer_garbled.txt]
} -returnCodes error -result {steer: correction has a value that is not a number: -0.02g8545}

test steering-missing {no tail current in the output} -body {
    steer::parse [readcase steer_missing.txt]
} -returnCodes error -result {steer: no value of itail}

test steering-short {a sweep of 100 mV either side never reaches the plateau} -body {
    lassign [steer::parse [readcase steer_short.txt]] op points
    steer::plateau $points
} -returnCodes error -result {steer: no plateau on the negative side within the sweep, slope still 72.1 % of its value at zero}

test steering-unparsed {a line of another form between the markers} -body {
    steer::parse [string map {"point -0.2 -0.0298545" "point -0.2"} [readcase steer_main_tt.txt]]
} -returnCodes error -result {steer: unparsed line: point -0.2}

test steering-error-line {an error line of ngspice} -body {
    steer::parse "[readcase steer_main_tt.txt]\nError: RHS \"held\[k\]\" invalid\n"
} -returnCodes error -result {steer: ngspice reported: Error: RHS "held[k]" invalid}

test steering-held {OUT of az_core 2 mV off the hold level} -body {
    set text [readcase steer_az_core_tt.txt]
    regsub -line {^(point 0\.2 \S+) \S+$} $text {\1 0.002} text
    lassign [steer::parse $text] op points
    steer::check_held $points
} -returnCodes error -result {steer: OUT left the hold level by 2.00 mV in the sweep}

# ---------------------------------------------------------------------------
# Tolerance of 15 %
# ---------------------------------------------------------------------------

foreach {name hand bench result} {
    inside-high 100.0 114.9 1  outside-high 100.0 115.1 0
    inside-low  100.0 85.1  1  outside-low  100.0 84.9  0
} {
    test steering-tolerance-$name "measured $bench against $hand" -body {
        lindex [handcheck::agrees steer $steer::tolerance $hand $bench] 0
    } -result $result
}

# ---------------------------------------------------------------------------
# Deck, centres and tools
# ---------------------------------------------------------------------------

set centres [file join $root tests cases steer_centres.txt]

# ff 85 C 1.14 V also has a row at inputs of 0.58 V, which is left out.
test steering-centres {window centres of the three conditions} -body {
    list [steer::centre $centres tt 27 1.2] [steer::centre $centres ss -40 1.14] \
         [steer::centre $centres ff 85 1.14]
} -result {0.740 0.690 0.740}

test steering-no-centre {a condition without a window centre} -body {
    steer::centre $centres tt 50 1.2
} -returnCodes error -result {steer: 0 window centres for tt 50 C 1.2 V, not one}

test steering-two-centres {two rows of one condition with different centres} -body {
    steer::centre $centres ss 27 1.2
} -returnCodes error -result {steer: 2 window centres for ss 27 C 1.2 V, not one}

test steering-deck-levels {the deck carries the corner and the levels} -body {
    set deck [steer::deck $root az_core ff 85 1.14 {vout 0.74 vauxn 0.74 vin 0.6}]
    list [regexp -line {^\.lib \S+/cornerMOSlv\.lib mos_ff$} $deck] \
         [regexp -line {^\.temp 85$} $deck] [regexp -line {^\.param vdd=1\.14$} $deck] \
         [regexp -line {^\.param vout=0\.74 vauxn=0\.74 vin=0\.6$} $deck]
} -result {1 1 1 1}

test steering-deck-no-level {a level the caller does not give} -body {
    steer::deck $root az_core tt 27 1.2 {vauxn 0.74 vin 0.6}
} -returnCodes error -result {steer: no level vout for az_core}

test steering-missing-deck {a tree without the deck} -body {
    steer::deck $root/build/tests/nowhere main_amp tt 27 1.2 {vauxn 0.74 vin 0.6}
} -returnCodes error -match glob -result {steer: no file */build/tests/nowhere/benches/main_amp/steer.sp}

test steering-missing-tool {no ngspice on the PATH} -setup {
    set path $::env(PATH)
    set empty [file join $root build tests steering_empty]
    file mkdir $empty
    set ::env(PATH) $empty
    array unset ::auto_execs
} -body {
    steer::ngspice [file join $root build tests steering_tool] "* empty\n.end\n"
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {steer: no ngspice on the PATH}

# ---------------------------------------------------------------------------
# Fresh run of main_amp at tt
# ---------------------------------------------------------------------------

# The six runs of the steering report lie 0.976 to 0.996 (main_amp) and
# 0.946 to 0.960 (az_core) of I_tail,aux/G, so 15 % holds them and a
# factor of 2 in G fails either way.
test steering-fresh-agrees {measured limit against I_tail,aux/G1 from the same run} -body {
    lassign [fresh] op plateau
    lindex [steer::compare $op $plateau] 0
} -result 1

test steering-fresh-double {G1 doubled halves I_tail,aux/G1, which the sweep then misses} -body {
    lassign [fresh] op plateau
    dict set op gp [expr {2.0 * [dict get $op gp]}]
    dict set op gn [expr {2.0 * [dict get $op gn]}]
    lindex [steer::compare $op $plateau] 0
} -result 0

test steering-fresh-half {G1 halved doubles I_tail,aux/G1} -body {
    lassign [fresh] op plateau
    dict set op gp [expr {0.5 * [dict get $op gp]}]
    dict set op gn [expr {0.5 * [dict get $op gn]}]
    lindex [steer::compare $op $plateau] 0
} -result 0

test steering-fresh-slope {slope at zero against gm_aux/G1 within 5 %} -body {
    lassign [fresh] op plateau
    set expected [expr {[dict get $op gaux] / (0.5 * ([dict get $op gp] + [dict get $op gn]))}]
    expr {abs([dict get $plateau slope] / $expected - 1.0) < 0.05}
} -result 1

# ---------------------------------------------------------------------------
# Committed figures
# ---------------------------------------------------------------------------

test steering-csv {the committed CSV has the driver's columns and six agreeing rows} -body {
    set lines [split [string trim [readfile [file join $root doc runs steering.csv]]] \n]
    set header [lindex $lines 4]
    set ratios [lmap line [lrange $lines 5 end] { lindex [split $line ,] end }]
    list [string match "# generated by benches/lib/steer.tcl*" [lindex $lines 0]] \
         [expr {$header eq [join $steer::columns ,]}] [llength $ratios] \
         [llength [lmap ratio $ratios { if {abs($ratio - 1.0) <= $steer::tolerance} { set ratio } else continue }]]
} -result {1 1 6 6}

cleanupTests
