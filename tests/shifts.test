# ---------------------------------------------------------------------------
# shifts.test  vshift search of the main bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches main_amp shifts.tcl]

proc read_text {filename} {
    set handle [open $filename]
    set text [read $handle]
    close $handle
    return $text
}

set conditions [rows::read_centres tests/cases/rows_centres.txt]

# A follower whose OUT is INP + vshift plus an input difference of
# 13.2 mV with AUXP high and -13.2 mV with AUXP low, 2 mV more at IBIAS
# 1.2 uA, scaled by GAIN, as signoff sim would print every combination.
proc fake_follower {gain corner at} {
    set runs {}
    foreach vin [dict get $at vin] {
        foreach iref [dict get $at iref] {
            foreach vaux [dict get $at vaux] {
                foreach shift [dict get $at vshift] {
                    set offset [expr {($vaux > [dict get $at vauxn] ? 13.2 : -13.2) + ($iref eq "1.2u" ? 2.0 : 0.0)}]
                    set out [expr {$vin + $gain * ($shift + $offset / 1000.0)}]
                    set run_at [dict merge $at [dict create vin $vin iref $iref vaux $vaux vshift $shift]]
                    lappend runs [list $run_at [dict create out_v [format %.5f $out] gain_db 85.0]]
                }
            }
        }
    }
    incr ::fake_calls
    return $runs
}

# ---------------------------------------------------------------------------
# Levels and cases
# ---------------------------------------------------------------------------

test shifts-level {the ends of the output range at 1.14 V and 1.26 V} -body {
    list [shifts::level low 1.14] [shifts::level high 1.14] [shifts::level high 1.26]
} -result {0.35 0.79 0.91}

test shifts-level-garbled {an end that is neither low nor high fails} -body {
    shifts::level top 1.14
} -returnCodes error -result {shifts: end 'top' is neither low nor high}

test shifts-cases {a group holds both IBIAS, both AUXP edges and both ends at its centre} -body {
    set cases [shifts::cases $conditions stack fs_hot_low_vin_high {0.62}]
    list [llength $cases] [lsort -unique [lmap case $cases { dict get $case vauxn }]] \
        [lsort -unique [lmap case $cases { dict get $case vaux }]] \
        [lsort -unique [lmap case $cases { dict get $case level }]] \
        [lsort -unique [lmap case $cases { dict get $case iref }]]
} -result {8 0.760 {0.700 0.820} {0.35 0.79} {0.8u 1.2u}}

test shifts-cases-unknown {a condition that the centres lack fails} -body {
    shifts::cases $conditions stack fs_cold_low {0.6}
} -returnCodes error -result {shifts: no condition fs_cold_low in the centres file}

test shifts-at-loads {a stack case runs into 2 pF and a load case into 3.03 pF through 1 GH} -body {
    set stack [lindex [shifts::cases $conditions stack ss_cold_low {0.6}] 0]
    set load  [lindex [shifts::cases $conditions load ss_cold_low {0.6}] 0]
    list [dict get [shifts::at $stack 0.1] cload] [dict get [shifts::at $stack 0.1] lhold] \
        [dict get [shifts::at $load 0.1] cload] [dict get [shifts::at $load 0.1] lhold]
} -result {2p 1p 3.03p 1G}

# ---------------------------------------------------------------------------
# Picking a run
# ---------------------------------------------------------------------------

set case [lindex [shifts::cases $conditions stack fs_hot_low_vin_high {0.62}] 0]
set one  [list [list {vin 0.62 iref 0.8u vauxn 0.76 vaux 0.7 vshift -0.27} {out_v 0.351}]]

test shifts-pick-printed {levels printed without trailing zeros still match} -body {
    shifts::pick $one $case -0.27000
} -result 0.351

test shifts-pick-none {no run at the case's levels fails} -body {
    shifts::pick $one $case -0.26
} -returnCodes error -result {shifts: 0 runs for fs_hot_low_vin_high at vshift -0.26, not 1}

test shifts-pick-two {two runs at the case's levels fail} -body {
    shifts::pick [concat $one $one] $case -0.27
} -returnCodes error -result {shifts: 2 runs for fs_hot_low_vin_high at vshift -0.27, not 1}

# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

test shifts-next {the next shift moves by the distance OUT missed, in both senses} -body {
    list [shifts::next 0.19 0.8032 0.79] [shifts::next -0.25 0.3368 0.35]
} -result {0.17680 -0.23680}

test shifts-group {every case of a group settles within 0.5 mV of its end, and the shift carries the offset} -body {
    set ::fake_calls 0
    set results [shifts::group $conditions stack fs_hot_low_vin_high {0.62} {fake_follower 1.0}]
    set far {}
    foreach result $results {
        set level [dict get $result level]
        if {abs([dict get $result out_v] - $level) > 0.0005} { lappend far [dict get $result vaux] }
    }
    set high [lsearch -inline -regexp $results {vaux 0.820 end high}]
    list [llength $results] $far [dict get $high vshift] [dict get $high iref]
} -result {8 {} 0.15680 0.8u}

test shifts-group-calls {a follower of gain one needs the first call and one more for each case} -body {
    set ::fake_calls 0
    shifts::group $conditions stack fs_hot_low_vin_high {0.62} {fake_follower 1.0}
    set ::fake_calls
} -result 9

test shifts-group-bounded {a case that never settles stops after its passes and names them} -body {
    shifts::group $conditions stack fs_hot_low_vin_high {0.62} {fake_follower 0.2}
} -returnCodes error -match glob -result {shifts: OUT of fs_hot_low_vin_high at 0.8u, AUXP 0.700 is * V after 4 passes, not within 0.5 mV of 0.35 V}

test shifts-parse-main {a run line of the main bench is read with its levels and OUT} -body {
    set line "main fs iref=1.2u temp=85.0 vaux=0.8 vauxn=0.74 vdd=1.14 vin=0.62 vshift=0.15416: idd_ua=37.2, out_v=0.79, gain_db=85.215"
    lassign [lindex [window::parse $line main out_v] 0] at figures
    list [dict get $at vshift] [dict get $figures out_v]
} -result {0.15416 0.79}

test shifts-parse-no-out {a run line without OUT fails} -body {
    window::parse "main fs iref=1.2u vin=0.62 vshift=0.1: gain_db=85.2" main out_v
} -returnCodes error -match glob -result {window: no out_v in: *}

test shifts-parse-garbled {a figure that is not a number fails} -body {
    window::parse "main fs iref=1.2u vin=0.62 vshift=0.1: out_v=nan, gain_db=85.2" main out_v
} -returnCodes error -match glob -result {window: unparsed figure 'out_v=nan' in: *}

test shifts-parse-core-default {the core bench is still read as before} -body {
    window::parse "main fs vin=0.62: out_v=0.79, gain_db=85.2"
} -returnCodes error -match glob -result {window: signoff sim printed no run:*}

# ---------------------------------------------------------------------------
# Committed shifts
# ---------------------------------------------------------------------------

test shifts-committed-make {the committed shifts come from make shifts} -body {
    if {![regexp -line {^\t(tclsh benches/main_amp/shifts\.tcl .*)$} [read_text Makefile] -> recipe]} {
        error "Makefile has no shifts recipe"
    }
    if {![regexp -line {^#   (tclsh benches/main_amp/shifts\.tcl .*)$} [read_text benches/main_amp/shifts.txt] -> command]} {
        error "benches/main_amp/shifts.txt names no command"
    }
    list $recipe $command
} -result [lrepeat 2 {tclsh benches/main_amp/shifts.tcl --write benches/main_amp/shifts.txt}]

# One committed case run afresh at its shift, so a resized main_amp whose
# shifts were not searched again fails here as well as in its OUT rows.
test shifts-committed-fresh {the mismatch case at its committed shift puts OUT within 0.5 mV of 0.79 V} -body {
    set found {}
    foreach case [rows::read_shifts benches/main_amp/shifts.txt [rows::read_centres benches/az_core/centres.txt]] {
        if {[dict get $case condition] eq "fs_hot_low_vin_high" && [dict get $case iref] eq "1.2u"
                && [rows::side $case] eq "high" && [dict get $case end] eq "high"} { lappend found $case }
    }
    if {[llength $found] != 1} { error "[llength $found] mismatch cases in the committed shifts" }
    set case [lindex $found 0]
    set shift [dict get $case vshift]
    set out [shifts::pick [shifts::simulate fs [shifts::at $case $shift]] $case $shift]
    expr {abs($out - 0.79) <= 0.0005}
} -result 1

cleanupTests
