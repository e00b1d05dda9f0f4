# ---------------------------------------------------------------------------
# window.test  window and box search of the core bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches az_core window.tcl]

# Gains in dB at levels 0.60 V to 0.70 V.
proc gains {values} {
    set result [dict create]
    foreach level {0.600 0.610 0.620 0.630 0.640 0.650 0.660 0.670 0.680 0.690 0.700} value $values {
        dict set result $level $value
    }
    return $result
}

# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

test window-edges {a level at exactly 40 dB is inside, 39.99 dB outside} -body {
    window::window [gains {30 39.99 40.0 42 45 46 45 42 40.0 39.99 30}]
} -result {0.620 0.680 0.650 0.650}

test window-none {no level at 40 dB gives no window} -body {
    window::window [gains {30 35 39 39.99 39 35 30 30 30 30 30}]
} -result {{} {} {} 0.630}

# Two runs above the limit: the window is the run that holds the peak, in
# both orders.
test window-two-runs-low-peak {the lower run holds the peak} -body {
    window::window [gains {41 48 41 30 30 30 30 30 42 43 42}]
} -result {0.600 0.620 0.610 0.610}

test window-two-runs-high-peak {the upper run holds the peak} -body {
    window::window [gains {41 43 41 30 30 30 30 30 42 48 42}]
} -result {0.680 0.700 0.690 0.690}

test window-levels {the sweep runs from 0.40 V to 1.10 V in 10 mV steps} -body {
    set levels [window::levels]
    list [llength $levels] [lindex $levels 0] [lindex $levels end]
} -result {71 0.400 1.100}

# ---------------------------------------------------------------------------
# Parsing signoff sim
# ---------------------------------------------------------------------------

set line {core ff_cold temp=85.0 vauxn=0.7 vauxp=0.7 vdd=1.14 vout=0.7: out_v=0.70001, gain_db=58.252, aux_gain_db=44.127, alpha=5.0847}

test window-parse {a run line gives its conditions and figures} -body {
    lassign [lindex [window::parse "row core_aux_gain, met\n$line\nNot a sign-off."] 0] at figures
    list [dict get $at corner] [dict get $at vout] [dict get $figures aux_gain_db]
} -result {ff_cold 0.7 44.127}

test window-parse-none {output without a run line fails} -body {
    window::parse "SIGNOFF ERROR: the deck of bench core never uses {vout}"
} -returnCodes error -match glob -result {window: signoff sim printed no run*}

test window-parse-garbled {a figure that is not a number fails} -body {
    window::parse [string map {aux_gain_db=44.127 aux_gain_db=nan} $line]
} -returnCodes error -match glob -result {window: unparsed figure ' aux_gain_db=nan'*}

test window-parse-no-gain {a run without aux_gain_db fails} -body {
    window::parse [string map {", aux_gain_db=44.127" ""} $line]
} -returnCodes error -match glob -result {window: no aux_gain_db in*}

test window-asked {a run with keys that were not asked for fails} -body {
    window::asked [window::parse $line] {vout 0.7 vauxp 0.7 vauxn 0.7}
} -returnCodes error -match glob -result {window: a run at * that was not asked for}

test window-asked-exact {a run with exactly the keys asked for passes} -body {
    llength [window::asked [window::parse $line] {temp 85 vdd 1.14 vout 0.7 vauxp 0.7 vauxn 0.7}]
} -result 1

cleanupTests
