# ---------------------------------------------------------------------------
# main_handcalc.test  hand calculation of the main_amp figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches main_amp handcalc.tcl]
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

proc readcase {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Cc = 1.5 fF/um^2 x 44 x 44 um^2 + 40 aF/um x 176 um = 2.911 pF
set cc 2.91104e-12

# ---------------------------------------------------------------------------
# Tolerance of 30 %
# ---------------------------------------------------------------------------

foreach {name hand bench result} {
    inside-high 100.0 129.0 1  outside-high 100.0 131.0 0
    inside-low  100.0 71.0  1  outside-low  100.0 69.0  0
} {
    test main-handcalc-$name "bench $bench against hand $hand" -body {
        lindex [mainhand::agrees $hand $bench] 0
    } -result $result
}

test main-handcalc-negative {a negative figure is refused} -body {
    mainhand::agrees 100.0 -100.0
} -returnCodes error -match glob -result {mainhand: cannot compare*}

# ---------------------------------------------------------------------------
# Small-signal model on a recorded operating point
# ---------------------------------------------------------------------------

# R1: Rn = 0.3117 + 0.2041 + 80.089 uS x 0.3117 x 0.2041 Mohm^2 = 5.613 Mohm,
#     Rp = 1.196 + 0.5505 + 73.088 uS x 1.196 x 0.5505 Mohm^2 = 49.87 Mohm,
#     R1 = 5.045 Mohm, first stage 111.47 uS x R1 = 562.3
# second stage 299.08 uS / (1.7787 + 4.7095) uS = 46.10
# GBW 111.47 uS / (2 pi 2.911 pF) = 6.094 MHz, p2 299.08 uS/(2 pi 2 pF) =
# 23.80 MHz, zero 1/(2 pi Cc (3343.6 - 6862.9) ohm) = -15.53 MHz (left
# half), XR pole 80.089 uS/(2 pi 70.34 fF) = 181.2 MHz,
# PM 90 - 14.36 - 1.93 + 21.42 = 95.13 degrees
test main-handcalc-model {figures from the recorded tt operating point} -body {
    lassign [mainhand::parse [readcase main_op_tt.txt]] op bench
    set hand [mainhand::figures $op $cc]
    lmap key {r1 first second gbw p2 zero pc pm} { format %.4g [dict get $hand $key] }
} -result {5.045e+06 562.3 46.1 6.094e+06 2.38e+07 -1.553e+07 1.812e+08 95.13}

test main-handcalc-compare-tt {recorded tt bench figures agree with the model} -body {
    lassign [mainhand::parse [readcase main_op_tt.txt]] op bench
    lindex [mainhand::compare [mainhand::figures $op $cc] $bench] 0
} -result 1

# Cc half as large doubles the hand GBW, which the bench then misses.
test main-handcalc-factor-two {a GBW 2x off fails} -body {
    lassign [mainhand::parse [readcase main_op_tt.txt]] op bench
    lassign [mainhand::compare [mainhand::figures $op [expr {$cc / 2.0}]] $bench] ok rows
    list $ok [lindex [lsearch -index 0 -inline $rows gbw] 4]
} -result {0 0}

test main-handcalc-gain-order {first and second stage swapped in size change the gain} -body {
    lassign [mainhand::parse [readcase main_op_tt.txt]] op bench
    set base [dict get [mainhand::figures $op $cc] gain]
    dict set op xm11 gm [expr {2.0 * [dict get $op xm11 gm]}]
    set double [dict get [mainhand::figures $op $cc] gain]
    format %.3f [expr {$double / $base}]
} -result 2.000

# ---------------------------------------------------------------------------
# Gain at fs, 85 C, 1.14 V
# ---------------------------------------------------------------------------

# Rn = 0.2438 + 0.3131 + 81.376 uS x 0.2438 x 0.3131 Mohm^2 = 6.770 Mohm,
# Rp = 63.49 Mohm, R1 = 6.117 Mohm, first stage 71.333 uS x R1 = 436.4,
# second stage 257.51 uS / (1.6317 + 4.1469) uS = 44.56, gain 19450
# against the bench's 85.41 dB (18640), 4.3 % apart.
test main-handcalc-model-fs-hot-low {gain from the recorded fs 85 C 1.14 V operating point} -body {
    lassign [mainhand::parse [readcase main_op_fs_hot_low.txt]] op bench
    set hand [mainhand::figures $op $cc]
    lmap key {rn r1 first second gain} { format %.4g [dict get $hand $key] }
} -result {6.77e+06 6.117e+06 436.4 44.56 1.945e+04}

test main-handcalc-compare-fs-hot-low {recorded fs 85 C 1.14 V gain agrees with the model} -body {
    lassign [mainhand::parse [readcase main_op_fs_hot_low.txt]] op bench
    lassign [mainhand::compare [mainhand::figures $op $cc] $bench] ok rows
    lindex [lsearch -index 0 -inline $rows gain] 4
} -result 1

# A bench gain 6.02 dB above the recorded one is twice the hand gain.
test main-handcalc-gain-factor-two {a gain 2x off fails at fs 85 C 1.14 V} -body {
    lassign [mainhand::parse [readcase main_op_fs_hot_low.txt]] op bench
    dict set bench gain_db [expr {[dict get $bench gain_db] + 20.0 * log10(2.0)}]
    lassign [mainhand::compare [mainhand::figures $op $cc] $bench] ok rows
    list $ok [lindex [lsearch -index 0 -inline $rows gain] 4]
} -result {0 0}

test main-handcalc-gain-factor-half {a gain half the hand gain fails at fs 85 C 1.14 V} -body {
    lassign [mainhand::parse [readcase main_op_fs_hot_low.txt]] op bench
    dict set bench gain_db [expr {[dict get $bench gain_db] - 20.0 * log10(2.0)}]
    lassign [mainhand::compare [mainhand::figures $op $cc] $bench] ok rows
    list $ok [lindex [lsearch -index 0 -inline $rows gain] 4]
} -result {0 0}

# ---------------------------------------------------------------------------
# Compensation capacitor
# ---------------------------------------------------------------------------

test main-handcalc-cc {Cc from the netlist and the kit} -body {
    format %.5g [mainhand::capacitance $root/design/main_amp.spice $models]
} -result 2.911e-12

test main-handcalc-cc-missing {a netlist without Cc} -body {
    set path [file join $root build tests main_handcalc nocc.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle ".subckt main_amp VDD VSS\n.ends main_amp"
    close $handle
    mainhand::capacitance $path $models
} -returnCodes error -match glob -result {mainhand: no Cc of cap_cmim in *nocc.spice}

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

test main-handcalc-missing-device {no operating point for the output device} -body {
    mainhand::parse [readcase main_op_missing_device.txt]
} -returnCodes error -result {mainhand: no operating point for xm11}

test main-handcalc-garbled {a value that is not a number} -body {
    mainhand::parse [readcase main_op_garbled.txt]
} -returnCodes error -result {mainhand: xm11 has a value that is not a number: n/a}

test main-handcalc-unparsed {a line of another form} -body {
    mainhand::parse [readcase main_op_unparsed.txt]
} -returnCodes error -match glob -result {mainhand: unparsed line: pm_deg*}

# ---------------------------------------------------------------------------
# Schematic at tt
# ---------------------------------------------------------------------------

test main-handcalc-schematic-tt {hand and bench agree within 30 % on the schematic} -body {
    lassign [mainhand::parse [mainhand::run $root $root/build/tests/mainhand tt 27 1.2]] op bench
    set cc [mainhand::capacitance $root/design/main_amp.spice $models]
    lindex [mainhand::compare [mainhand::figures $op $cc] $bench] 0
} -result 1

test main-handcalc-schematic-fs-hot-low {hand and bench gain agree within 30 % at fs 85 C 1.14 V} -body {
    lassign [mainhand::parse [mainhand::run $root $root/build/tests/mainhand_fs fs 85 1.14]] op bench
    set cc [mainhand::capacitance $root/design/main_amp.spice $models]
    lassign [mainhand::compare [mainhand::figures $op $cc] $bench] ok rows
    lindex [lsearch -index 0 -inline $rows gain] 4
} -result 1

cleanupTests
