# ---------------------------------------------------------------------------
# runner.test  listed misses in the own test runner
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# A small project in build/: the runner, a pending list and one suite with
# a passing and a failing case.
proc project {name pending {suite ""}} {
    set folder [file join $::root build tests runner $name]
    file delete -force $folder
    file mkdir $folder/tests $folder/signoff
    file copy $::root/tests/run.tcl $folder/tests/run.tcl
    set handle [open $folder/signoff/pending w]
    puts -nonewline $handle $pending
    close $handle
    if {$suite eq ""} {
        set suite {
            package require tcltest 2.5
            namespace import -force ::tcltest::*
            test good {passes} -body { expr {1 + 1} } -result 2
            test bad {fails} -body { expr {1 + 1} } -result 3
            cleanupTests
        }
    }
    set handle [open $folder/tests/sample.test w]
    puts $handle $suite
    close $handle
    return $folder
}

proc run_project {folder} {
    set status [catch {exec tclsh $folder/tests/run.tcl >$folder/out.txt 2>@1}]
    set handle [open $folder/out.txt]
    set output [string trim [read $handle]]
    close $handle
    list $status [lindex [split $output \n] end]
}

test runner-unlisted-failure {a failing case not in the pending list fails the run} -body {
    run_project [project unlisted ""]
} -result {1 {1 passed, 1 failed}}

test runner-listed-miss {a failing case listed as bobnul:miss does not fail the run} -body {
    run_project [project listed "bobnul:miss:bad  kept as a miss\n"]
} -result {0 {1 passed, 0 failed}}

test runner-stale-miss {a listed miss that passes fails the run} -body {
    run_project [project stale "bobnul:miss:bad  kept\nbobnul:miss:good  now passes\n"]
} -result {1 {1 passed, 1 failed}}

test runner-broken-suite {a suite that cannot load fails the run} -body {
    run_project [project broken "" "this is not tcl \{"]
} -result {1 {0 passed, 1 failed}}

cleanupTests
