# ---------------------------------------------------------------------------
# table2.test  Table II recomputed from the copied Table I
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul

set table1  [bobnul::tables::table1 $root/tests/fixtures/finvers_table1.txt]
set table2  [bobnul::tables::table2 $table1]
set printed [bobnul::tables::table2_printed $root/tests/fixtures/finvers_table2.txt]
set scales  {A_om 1e6 A'_om 1e3 A_on 1e3 A'_on 1.0 alpha_m 1.0 alpha_n 1.0
             GBW 1e6 held_m 1.0 held_n 1.0}

# ---------------------------------------------------------------------------
# Every cell against the printed one
# ---------------------------------------------------------------------------

# One test for each cell, named after the figure and the model, so a
# failing cell names itself. The model-4 cell of G5/2 pi Cn fails against
# its printed 3.3k and is a listed miss, with the discrepancy test below.
foreach figure [dict keys $printed] {
    foreach model {1 2 3 4} {
        lassign [dict get $printed $figure $model] cell
        set name [string map {' p} "table2-$figure-$model"]
        test $name "Table II $figure, model $model, printed $cell" -body {
            bobnul::tables::agrees $cell [dict get $table2 $figure $model] [dict get $scales $figure]
        } -result 1
    }
}

# ---------------------------------------------------------------------------
# Documented discrepancy
# ---------------------------------------------------------------------------

# G5/2 pi Cn of model 4 is 21 uS / (2 pi 0.1 nF) = 33.4 kHz; the table
# prints 3.3k, a factor of ten lower.
test table2-held_n-4-discrepancy {model 4 G5/2 pi Cn recomputes to 33.4 kHz, printed 3.3k} -body {
    set value [dict get $table2 held_n 4]
    lassign [dict get $printed held_n 4] cell
    list [expr {abs($value - 33.4e3) <= 0.01 * 33.4e3}] $cell \
         [bobnul::tables::agrees $cell $value 1.0]
} -result {1 3.3k 0}

# ---------------------------------------------------------------------------
# Printed digits
# ---------------------------------------------------------------------------

test table2-digits-inside {22.49 rounds to a printed 22} -body {
    bobnul::tables::agrees 22 22.49 1.0
} -result 1

test table2-digits-past {22.5 does not round to a printed 22} -body {
    bobnul::tables::agrees 22 22.5 1.0
} -result 0

test table2-digits-below {21.49 does not round to a printed 22, 21.5 does} -body {
    list [bobnul::tables::agrees 22 21.49 1.0] [bobnul::tables::agrees 22 21.5 1.0]
} -result {0 1}

test table2-digits-whole-zeros {a printed 290 is read to the tens} -body {
    list [bobnul::tables::agrees 290 294 1.0] [bobnul::tables::agrees 290 295 1.0]
} -result {1 0}

test table2-digits-hundred {a printed 100 is read to the tens, so 140 does not agree} -body {
    list [bobnul::tables::agrees 100 104.9 1.0] [bobnul::tables::agrees 100 105.1 1.0] \
         [bobnul::tables::agrees 100 140 1.0]
} -result {1 0 0}

test table2-digits-kilo {a k cell is read in thousands} -body {
    list [bobnul::tables::agrees 2.6k 2571 1.0] [bobnul::tables::agrees 2.6k 2649 1.0] \
         [bobnul::tables::agrees 2.6k 2651 1.0]
} -result {1 1 0}

test table2-digits-garbled {a printed cell that is not a number} -body {
    bobnul::tables::agrees 2.6q 2571 1.0
} -returnCodes error -result {bobnul: cell = '2.6q': not a number}

test table2-format {three significant digits with trailing zeros} -body {
    lmap value {1 9.996 999.6 0.7958 294.2 33422} { bobnul::tables::format3 $value }
} -result {1.00 10.0 1.00k 0.796 294 33.4k}

cleanupTests
