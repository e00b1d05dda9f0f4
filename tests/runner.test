# ---------------------------------------------------------------------------
# runner.test  own test runner on small projects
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

# Writes a file of the project exactly as given.
proc write {folder path text} {
    set handle [open [file join $folder $path] w]
    puts -nonewline $handle $text
    close $handle
}

# Runs the runner on every suite, or on the suites named; gives the exit
# status and the closing line.
proc run_project {folder args} {
    set status [catch {exec tclsh $folder/tests/run.tcl {*}$args >$folder/out.txt 2>@1}]
    set handle [open $folder/out.txt]
    set output [string trim [read $handle]]
    close $handle
    list $status [lindex [split $output \n] end]
}

# Lines of the last run that match a glob pattern
proc said {folder pattern} {
    set handle [open $folder/out.txt]
    set lines [split [read $handle] \n]
    close $handle
    lsearch -all -inline -glob $lines $pattern
}

# ---------------------------------------------------------------------------
# Failures and listed misses
# ---------------------------------------------------------------------------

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


# ---------------------------------------------------------------------------
# Suites that ran nothing
# ---------------------------------------------------------------------------

test runner-zero-tests {a suite that defines no test fails the run} -body {
    set folder [project zero "" {
        package require tcltest 2.5
        namespace import -force ::tcltest::*
        cleanupTests
    }]
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {0 passed, 1 failed} {failed suite: sample.test (no tests)}}

test runner-empty-suite {an empty suite file fails the run} -body {
    set folder [project empty ""]
    write $folder tests/sample.test ""
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {0 passed, 1 failed} {failed suite: sample.test (no totals line)}}

test runner-early-exit {a suite that exits part way fails the run} -body {
    set folder [project early "" {
        package require tcltest 2.5
        namespace import -force ::tcltest::*
        test good {passes} -body { expr {1 + 1} } -result 2
        exit 0
        test bad {fails} -body { expr {1 + 1} } -result 3
        cleanupTests
    }]
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {1 passed, 1 failed} {failed suite: sample.test (no totals line)}}

test runner-exit-status {a suite that exits non-zero after its totals fails the run} -body {
    set folder [project status "" {
        package require tcltest 2.5
        namespace import -force ::tcltest::*
        test good {passes} -body { expr {1 + 1} } -result 2
        cleanupTests
        exit 3
    }]
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {1 passed, 1 failed} {failed suite: sample.test (exit status 3)}}

test runner-repeated-totals {a suite that prints two totals lines fails the run} -body {
    set folder [project repeated "" {
        package require tcltest 2.5
        namespace import -force ::tcltest::*
        test good {passes} -body { expr {1 + 1} } -result 2
        cleanupTests
        cleanupTests
    }]
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {1 passed, 1 failed} {failed suite: sample.test (2 totals lines)}}

test runner-counts-mismatch {totals that disagree with the test lines fail the run} -body {
    set folder [project mismatch "" {
        package require tcltest 2.5
        namespace import -force ::tcltest::*
        test good {passes} -body { expr {1 + 1} } -result 2
        puts "++++ ghost PASSED"
        cleanupTests
    }]
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {2 passed, 1 failed} {failed suite: sample.test (totals 1 passed 0 failed 0 skipped of 1, lines 2 passed 0 failed 0 skipped)}}

test runner-skipped {a test skipped by a constraint fails the run} -body {
    set folder [project skipped "" {
        package require tcltest 2.5
        namespace import -force ::tcltest::*
        test good {passes} -body { expr {1 + 1} } -result 2
        test quiet {never runs} -constraints nosuchthing -body { expr {1} } -result 1
        cleanupTests
    }]
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {1 passed, 1 failed} {failed suite: sample.test (skipped quiet)}}

# ---------------------------------------------------------------------------
# Miss rows that excuse nothing
# ---------------------------------------------------------------------------

set passing {
    package require tcltest 2.5
    namespace import -force ::tcltest::*
    test good {passes} -body { expr {1 + 1} } -result 2
    cleanupTests
}

test runner-renamed-miss {a listed miss seen in no suite fails the full run} -body {
    set folder [project renamed "bobnul:miss:gone  renamed since\n" $passing]
    concat [run_project $folder] [said $folder "listed miss*"]
} -result {1 {1 passed, 1 failed} {listed miss not seen in any suite: gone}}

test runner-renamed-miss-subset {a listed miss outside the named suites is shown, not counted} -body {
    set folder [project renamed_subset "bobnul:miss:gone  renamed since\n" $passing]
    concat [run_project $folder tests/sample.test] [said $folder "listed miss*"]
} -result {0 {1 passed, 0 failed} {listed miss not in these suites: gone}}

test runner-subset-failure {an unlisted failure in a named suite fails the run} -body {
    set folder [project subset ""]
    concat [run_project $folder tests/sample.test] [said $folder "failed:*"]
} -result {1 {1 passed, 1 failed} {failed: bad}}

test runner-suite-as-miss {a miss row naming a suite file does not excuse the suite} -body {
    set folder [project suite_miss "bobnul:miss:sample.test  crashes\n" "this is not tcl \{"]
    concat [run_project $folder] [said $folder "failed suite:*"]
} -result {1 {0 passed, 2 failed} {failed suite: sample.test (exit status 1, no totals line)}}

# ---------------------------------------------------------------------------
# Test names seen twice
# ---------------------------------------------------------------------------

test runner-name-two-suites {a test name seen in two suites fails the run} -body {
    set folder [project two_suites "" $passing]
    write $folder tests/other.test $passing
    concat [run_project $folder] [said $folder "test name*"]
} -result {1 {2 passed, 1 failed} {test name seen more than once: good (other.test, sample.test)}}

test runner-name-one-suite {a test name seen twice in one suite fails the run} -body {
    set folder [project one_suite "bobnul:miss:bad  kept as a miss\n" {
        package require tcltest 2.5
        namespace import -force ::tcltest::*
        test good {passes} -body { expr {1 + 1} } -result 2
        test bad {fails} -body { expr {1 + 1} } -result 3
        test bad {passes} -body { expr {1 + 1} } -result 2
        cleanupTests
    }]
    concat [run_project $folder] [said $folder "test name*"]
} -result {1 {2 passed, 2 failed} {test name seen more than once: bad (sample.test, sample.test)}}

cleanupTests
