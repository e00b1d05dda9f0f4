# ---------------------------------------------------------------------------
# handcalc.test  hand calculation of the az_core gains
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches az_core handcalc.tcl]

proc readcase {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Tolerance of 30 %
# ---------------------------------------------------------------------------

test handcalc-inside-high {bench 29 % above the hand figure} -body {
    lindex [handcalc::agrees 100.0 129.0] 0
} -result 1

test handcalc-outside-high {bench 31 % above the hand figure} -body {
    lindex [handcalc::agrees 100.0 131.0] 0
} -result 0

test handcalc-inside-low {bench 29 % below the hand figure} -body {
    lindex [handcalc::agrees 100.0 71.0] 0
} -result 1

test handcalc-outside-low {bench 31 % below the hand figure} -body {
    lindex [handcalc::agrees 100.0 69.0] 0
} -result 0

test handcalc-factor-two {a factor of 2 either way differs} -body {
    list [lindex [handcalc::agrees 100.0 200.0] 0] [lindex [handcalc::agrees 200.0 100.0] 0]
} -result {0 0}

test handcalc-negative {a negative figure is refused} -body {
    handcalc::agrees 100.0 -100.0
} -returnCodes error -match glob -result {handcalc: cannot compare*}

# ---------------------------------------------------------------------------
# Small-signal model on a recorded operating point
# ---------------------------------------------------------------------------

# Rs = 1/(0.534552 + 0.364256) uS = 1.113 Mohm
# Rn = ro6 + Rs + (gm6 + gmb6) ro6 Rs = 47.79 Mohm, Rp = 353.6 Mohm
# Rout = 42.10 Mohm, A_on = 24.43 uS x Rout = 1028, alpha = 24.43/5.812 = 4.203
test handcalc-model {gains from the recorded tt operating point} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench
    set hand [handcalc::gains $op]
    list [format %.4g [dict get $hand rn]] [format %.4g [dict get $hand rout]] \
         [format %.4g [dict get $hand a_on]] [format %.4g [dict get $hand alpha]]
} -result {4.779e+07 4.21e+07 1028 4.203}

test handcalc-swapped-pairs {primary and auxiliary swapped gives alpha below 1} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench
    set first  [dict get $op xm1]
    set second [dict get $op xm3]
    dict set op xm1 $second
    dict set op xm3 $first
    set swapped [dict get $op xm2]
    dict set op xm2 [dict get $op xm4]
    dict set op xm4 $swapped
    expr {[dict get [handcalc::gains $op] alpha] < 1.0}
} -result 1

test handcalc-compare-tt {recorded tt bench figures agree with the model} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench
    lindex [handcalc::compare [handcalc::gains $op] $bench] 0
} -result 1

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

test handcalc-missing-device {no operating point for the cascode} -body {
    handcalc::parse [readcase handcalc_op_missing_device.txt]
} -returnCodes error -result {handcalc: no operating point for xm6}

test handcalc-garbled-number {a value that is not a number} -body {
    handcalc::parse [readcase handcalc_op_garbled.txt]
} -returnCodes error -match glob -result {handcalc: xm6 has a value that is not a number*}

test handcalc-unparsed-line {a line of another form} -body {
    handcalc::parse [readcase handcalc_op_unparsed.txt]
} -returnCodes error -match glob -result {handcalc: unparsed line*}

# ---------------------------------------------------------------------------
# Schematic at tt
# ---------------------------------------------------------------------------

test handcalc-schematic-tt {hand and bench agree within 30 % on the schematic} -body {
    lassign [handcalc::parse [handcalc::run $root $root/build/tests/handcalc tt 27 1.2]] op bench
    lindex [handcalc::compare [handcalc::gains $op] $bench] 0
} -result 1

cleanupTests
