# ---------------------------------------------------------------------------
# examples.test  comments of the example files against their values
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul
source [file join $root tests lib comments.tcl]

# ---------------------------------------------------------------------------
# Example files
# ---------------------------------------------------------------------------

foreach {name count} {baseline 8 main_amp_ff_hot_low 6 main_amp_ss_cold_low 6 ctaz_amp_choice_ff_hot_low 6
        ctaz_amp_choice_ss_cold_low 6} {
    test examples-$name "every figure in the comments of $name.txt" -body {
        set results [comments::check [file join $root doc examples $name.txt]]
        list [llength $results] [lsort -unique [lmap result $results { lindex $result 3 }]]
    } -result [list $count 1]
}

# ---------------------------------------------------------------------------
# The check itself
# ---------------------------------------------------------------------------

# 20 log10(85 uS x 5 Mohm) = 52.57 dB, so 52.6 holds and 52.7 does not.
test examples-wrong {a figure one unit of its last digit off} -body {
    lmap result [comments::check [file join $root tests cases comments_wrong.txt]] {
        if {[lindex $result 3]} continue
        lindex $result 0
    }
} -result R1

foreach {name text value result} {
    inside 52.6 52.64999 1  past 52.6 52.65001 0  below 52.6 52.55001 1  under 52.6 52.54999 0
} {
    test examples-printed-$name "half a unit of the last digit, $name" -body {
        comments::printed $text $value
    } -result $result
}

test examples-garbled {a claim that cannot be read} -body {
    comments::check [file join $root tests cases comments_garbled.txt]
} -returnCodes error -match glob -result {comments: *comments_garbled.txt: G2: figure 'five' cannot be read}

test examples-missing {a file that cannot be read} -body {
    comments::check [file join $root tests cases no_such_file.txt]
} -returnCodes error -match glob -result {bobnul: file = '*no_such_file.txt': cannot be read}

cleanupTests
