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

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

test window-conditions {five corners, 20 crossings, two passives crossings and ten input levels} -body {
    set names [window::names]
    list [llength $names] [llength [lsort -unique $names]] \
        [window::crossing fs_hot_low] [window::crossing ss_cap_bcs] [window::crossing tt_hot_low_vin_high]
} -result {37 37 {fs {temp 85  vdd 1.14 vin 0.6}} {ss_cap_bcs {temp 27  vdd 1.2  vin 0.6}} {tt {temp 85  vdd 1.14 vin 0.62}}}

test window-conditions-named {each crossing's name gives its corner, temperature and supply} -body {
    set wrong {}
    foreach {name corner crossing} $window::conditions {
        if {![regexp {^(tt|ss|ff|sf|fs)_(cold|hot)_(low|high)} $name -> process temp vdd]} continue
        set own [dict get {tt tt ss ss_hot ff ff_cold sf sf fs fs} $process]
        set own_temp [dict get {cold -40 hot 85} $temp]
        set own_vdd [dict get {low 1.14 high 1.26} $vdd]
        if {$corner ne $own || [dict get $crossing temp] != $own_temp || [dict get $crossing vdd] != $own_vdd} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# ---------------------------------------------------------------------------
# Centres file
# ---------------------------------------------------------------------------

set result [dict create name ff_hot_low_vin_high lower 0.690 upper 0.820 centre 0.755 \
    peak 0.740 peak_db 44.1 box {{0.695 0.695 41.617} {0.815 0.695 40.877} {0.695 0.815 44.091} {0.815 0.815 41.995}}]
set centre_line {ff_hot_low_vin_high  ff_cold     85    1.14  0.62  0.690  0.820  0.755   40.88}

test window-line {a condition's line carries its crossing, window and least box figure} -body {
    window::centre_line $result
} -result $centre_line

test window-line-least-first {the least box figure is found in the first place as in the second} -body {
    window::centre_line [dict replace $result box [lreverse [dict get $result box]]]
} -result $centre_line

test window-line-least-order {a lower figure moved to the first place is the one written} -body {
    window::centre_line [dict replace $result box {{0.695 0.695 40.501} {0.815 0.695 40.877} {0.695 0.815 44.091} {0.815 0.815 41.995}}]
} -result [string map {40.88 40.50} $centre_line]

test window-line-none {a condition without a window writes dashes} -body {
    window::centre_line [dict create name ss_cap_bcs lower {} upper {} centre {} peak 0.700 peak_db 38.2 box {}]
} -result {ss_cap_bcs           ss_cap_bcs  27    1.2   0.6   -      -      -       -}

test window-line-garbled {a box figure that is not a number fails} -body {
    window::centre_line [dict replace $result box {{0.695 0.695 nan} {0.815 0.695 40.877} {0.695 0.815 44.091} {0.815 0.815 41.995}}]
} -returnCodes error -result {window: ff_hot_low_vin_high has the figure 'nan'}

test window-line-short-box {a box with three figures fails} -body {
    window::centre_line [dict replace $result box [lrange [dict get $result box] 0 2]]
} -returnCodes error -result {window: ff_hot_low_vin_high has 3 box figures, not 4}

test window-line-no-centre {a window without its centre fails} -body {
    window::centre_line [dict replace $result centre {}]
} -returnCodes error -result {window: ff_hot_low_vin_high has the figure ''}

test window-read {a part file gives its command and lines} -body {
    lassign [window::read_centres "#   tclsh benches/az_core/window.tcl --write p.txt ff_hot_low_vin_high\n[window::header]\n$centre_line  # note\n" part] commands lines
    list $commands [dict get $lines ff_hot_low_vin_high]
} -result [list {{tclsh benches/az_core/window.tcl --write p.txt ff_hot_low_vin_high}} $centre_line]

test window-read-garbled {a line with a figure that is not a number fails} -body {
    window::read_centres [string map {40.88 40.8x} $centre_line] part
} -returnCodes error -match glob -result {window: part line 1: '40.8x' is not a number*}

test window-read-missing {a line without its box figure fails} -body {
    window::read_centres [string map {40.88 ""} $centre_line] part
} -returnCodes error -match glob -result {window: part line 1: 8 columns, not 9*}

test window-read-crossing {a line at another supply than its condition fails} -body {
    window::read_centres [string map {1.14 1.26} $centre_line] part
} -returnCodes error -match glob -result {window: part line 1: ff_hot_low_vin_high is not at its corner*}

test window-read-twice {a condition given twice fails} -body {
    window::read_centres "$centre_line\n$centre_line" part
} -returnCodes error -result {window: part line 2: ff_hot_low_vin_high given twice}

# Two parts that hold every condition between them, each line a copy of
# the test line moved to that condition.
proc parts {folder skip} {
    set index 0
    set files {}
    foreach {name corner crossing} $window::conditions {
        if {$name eq $skip} continue
        set part [file join $folder part[expr {$index % 2}].txt]
        if {$index < 2} {
            set handle [open $part w]
            puts $handle "#   tclsh benches/az_core/window.tcl --write $part"
            lappend files $part
        } else {
            set handle [open $part a]
        }
        puts $handle [format "%-20s %-11s %-5s %-5s %-5s %s" $name $corner {*}[dict values $crossing] \
            "0.690  0.820  0.755   40.88"]
        close $handle
        incr index
    }
    return $files
}

test window-merge {the merged file holds every condition in order, with the commands that made it} -body {
    set folder [makeDirectory merge]
    set target [file join $folder centres.txt]
    window::merge $target [parts $folder ""] "tclsh benches/az_core/window.tcl --merge centres.txt"
    set handle [open $target]
    set text [read $handle]
    close $handle
    lassign [window::read_centres $text merged] commands lines
    list [lindex [split $text \n] 4] [llength $commands] [lindex $commands end] \
        [expr {[dict keys $lines] eq [window::names]}]
} -result {{# Generated by benches/az_core/window.tcl, not edited by hand, with} 3 {tclsh benches/az_core/window.tcl --merge centres.txt} 1}

test window-merge-missing {parts that lack a condition fail, and nothing is written} -body {
    set folder [makeDirectory merge_missing]
    set target [file join $folder centres.txt]
    list [catch {window::merge $target [parts $folder sf_hot_low] merge} problem] $problem [file exists $target]
} -result {1 {window: the parts lack sf_hot_low} 0}

test window-merge-twice {a condition in two parts fails} -body {
    set folder [makeDirectory merge_twice]
    set files [parts $folder ""]
    set handle [open [lindex $files 1] a]
    puts $handle [format "%-20s %-11s %-5s %-5s %-5s %s" tt tt 27 1.2 0.6 "0.690  0.820  0.755   40.88"]
    close $handle
    window::merge [file join $folder centres.txt] $files merge
} -returnCodes error -result {window: tt is in more than one part}

test window-unknown-name {a condition name that is not in the list fails} -body {
    window::main {--write x.txt tt_warm_low}
} -returnCodes error -result {window: no condition tt_warm_low}

cleanupTests
