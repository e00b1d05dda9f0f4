# ---------------------------------------------------------------------------
# chopper.test  chopper gain loss against the lecture notes
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul

set fixture [file join $root tests fixtures chopper_table.txt]
source [file join $root tests lib command.tcl]
set scratch [file join $root build tests chopper]
file mkdir $scratch
set pi 3.14159265358979323846
set printed [bobnul::chopper::printed $fixture]

proc near {value expected {relative 1e-3}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

# N = 1 keeps k = -1 and +1: alpha = 2 (2/pi)^2 = 8/pi^2 = 0.81057.
# A lost factor of 2 would give 0.405 or 1.62.
test chopper-alpha-hand {alpha at N = 1 is 8/pi^2} -body {
    list [near [bobnul::chopper::alpha 1] [expr {8.0 / ($pi * $pi)}] 1e-9] \
         [near [bobnul::chopper::alpha 1] 0.81057 1e-5]
} -result {1 1}

# ---------------------------------------------------------------------------
# Every cell against the printed one
# ---------------------------------------------------------------------------

# One test for each cell, named after the figure and N, so a failing cell
# names itself.
dict for {N cells} $printed {
    test chopper-alpha-$N "alpha at N = $N, printed [dict get $cells alpha]" -body {
        bobnul::tables::agrees [dict get $cells alpha] [bobnul::chopper::alpha $N] 1.0
    } -result 1
    test chopper-inverse-$N "1/alpha at N = $N, printed [dict get $cells inverse]" -body {
        bobnul::tables::agrees [dict get $cells inverse] [expr {1.0 / [bobnul::chopper::alpha $N]}] 1.0
    } -result 1
}

test chopper-printed-columns {the copied table holds N = 1, 3, 5 and 15} -body {
    dict keys $printed
} -result {1 3 5 15}

test chopper-report {the report gives the printed digits} -body {
    set lines [split [bobnul::chopper::report [bobnul::chopper::table [dict keys $printed]]] \n]
    set mismatches {}
    foreach line [lrange $lines 1 end] {
        lassign $line N alpha inverse
        if {$alpha ne [dict get $printed $N alpha] || $inverse ne [dict get $printed $N inverse]} {
            lappend mismatches $line
        }
    }
    list [lindex $lines 0] [llength $lines] $mismatches
} -result {{N           alpha  1/alpha} 5 {}}

# ---------------------------------------------------------------------------
# Even N and the order of the rows
# ---------------------------------------------------------------------------

test chopper-even-2 {even harmonics are zero: alpha(2) equals alpha(1)} -body {
    expr {[bobnul::chopper::alpha 2] == [bobnul::chopper::alpha 1]}
} -result 1

test chopper-even-4 {alpha(4) equals alpha(3)} -body {
    expr {[bobnul::chopper::alpha 4] == [bobnul::chopper::alpha 3]}
} -result 1

test chopper-table-order {rows come in the order given, each 1/alpha the inverse} -body {
    set rows [bobnul::chopper::table {5 1}]
    lassign $rows first second
    list [lindex $first 0] [lindex $second 0] \
         [expr {[lindex $first 1] > [lindex $second 1]}] \
         [near [expr {[lindex $first 1] * [lindex $first 2]}] 1.0 1e-12]
} -result {5 1 1 1}

test chopper-leading-zero {N = 010 is ten, not octal eight} -body {
    expr {[bobnul::chopper::alpha 010] == [bobnul::chopper::alpha 10]
          && [bobnul::chopper::alpha 010] != [bobnul::chopper::alpha 8]}
} -result 1

# ---------------------------------------------------------------------------
# Large N
# ---------------------------------------------------------------------------

# Up to N = 1000 the terms are summed; above, the tail comes from the
# trigamma series. Both sides of the change must match a plain sum.
proc plain_sum {N} {
    set sum 0.0
    for {set k 1} {$k <= $N} {incr k 2} { set sum [expr {$sum + 1.0 / ($k * $k)}] }
    expr {8.0 * $sum / ($::pi * $::pi)}
}

foreach N {1000 1001 1002 1003 20000} {
    test chopper-large-$N "alpha at N = $N against a plain sum" -body {
        near [bobnul::chopper::alpha $N] [plain_sum $N] 1e-12
    } -result 1
}

test chopper-large-huge {alpha tends to 1 and never passes it} -body {
    set alpha [bobnul::chopper::alpha 1000000000000000000000000000000]
    list [near $alpha 1.0 1e-15] [expr {$alpha <= 1.0}] \
         [expr {[bobnul::chopper::alpha 1000001] < $alpha}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Limits and garbled N
# ---------------------------------------------------------------------------

test chopper-limit-inside {N = 1 is accepted} -body {
    near [bobnul::chopper::alpha 1] 0.81057 1e-5
} -result 1

test chopper-limit-past {N = 0 is refused} -body {
    bobnul::chopper::alpha 0
} -returnCodes error -result {bobnul: N = '0': must be a positive integer}

foreach {name text} {negative -1  fraction 1.5  word abc  empty {}  zeros 00  space { 3}} {
    test chopper-garbled-$name "N = '$text' is refused" -body {
        bobnul::chopper::alpha $text
    } -returnCodes error -result "bobnul: N = '$text': must be a positive integer"
}

test chopper-table-garbled {a garbled N in a list is refused with its value} -body {
    bobnul::chopper::table {1 3 x5}
} -returnCodes error -result {bobnul: N = 'x5': must be a positive integer}

test chopper-table-empty {a table without N is refused} -body {
    bobnul::chopper::table {}
} -returnCodes error -result {bobnul: N = '': no N given}

# ---------------------------------------------------------------------------
# Garbled copies of the fixture
# ---------------------------------------------------------------------------

proc fixture_variant {name from to} {
    text_variant $::fixture [file join $::scratch $name.txt] $from $to
}

test chopper-fixture-garbled-alpha {an alpha cell that is not a number} -body {
    bobnul::chopper::printed [fixture_variant garbled-alpha {^(\u03b1(?:\t\S+){2}\t0\.)} {\1O}]
} -returnCodes error -match glob -result {bobnul: alpha N 5 = '0.O*': not a number}

test chopper-fixture-garbled-inverse {a 1/alpha cell that is not a number} -body {
    bobnul::chopper::printed [fixture_variant garbled-inverse {^(\$1/\\alpha\$(?:\t\S+){3}\t[0-9]+)\.} {\1,}]
} -returnCodes error -match glob -result {bobnul: 1/alpha N 15 = '*,*': not a number}

test chopper-fixture-garbled-N {an N cell that is not an integer} -body {
    bobnul::chopper::printed [fixture_variant garbled-N {^N\t1\t} "N\tl\t"]
} -returnCodes error -result {bobnul: N = 'l': must be a positive integer}

test chopper-fixture-row-missing {a copy without the alpha row} -body {
    bobnul::chopper::printed [fixture_variant row-missing {^\u03b1\t.*\n} ""]
} -returnCodes error -match glob -result {bobnul: alpha = '': row missing in *row-missing.txt}

test chopper-fixture-cell-missing {a 1/alpha row one cell short} -body {
    bobnul::chopper::printed [fixture_variant cell-missing {^(\$1/\\alpha\$(?:\t\S+){3})\t\S+$} {\1}]
} -returnCodes error -match glob -result {bobnul: 1/alpha = '*': expected 4 cells, one for each N}

test chopper-fixture-missing-file {a copy that does not exist} -body {
    bobnul::chopper::printed [file join $scratch none.txt]
} -returnCodes error -match glob -result {bobnul: fixture = '*none.txt': cannot be read}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc chopper_command {args} {
    bobnul_run $::scratch chopper {*}$args
}

test chopper-command-table {bobnul chopper 1 3 5 15 prints the table} -body {
    lassign [chopper_command 1 3 5 15] status output
    list $status [lindex [split $output \n] 1] [lindex [split $output \n] 4]
} -result [list 0 [format "%-8s %8s %8s" 1 0.8106 1.234] [format "%-8s %8s %8s" 15 0.9747 1.026]]

test chopper-command-bad-n {a bad N stops the command with nothing printed} -body {
    chopper_command 1 0
} -result {1 {} {bobnul: N = '0': must be a positive integer}}

cleanupTests
