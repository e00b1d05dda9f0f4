# ---------------------------------------------------------------------------
# run.tcl  own test runner with listed misses
# ---------------------------------------------------------------------------

package require tcltest 2.5

set self [file normalize [info script]]
set root [file normalize [file join [file dirname $self] ..]]
cd $root

# ---------------------------------------------------------------------------
# One suite in this tclsh
# ---------------------------------------------------------------------------

if {[lindex $argv 0] eq "--one"} {
    tcltest::configure -verbose {pass error skip}
    source [lindex $argv 1]
    exit 0
}

# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------

set listed {}
if {[file exists signoff/pending]} {
    set handle [open signoff/pending]
    foreach line [split [read $handle] \n] {
        if {[regexp {^bobnul:miss:(\S+)} $line -> name]} { lappend listed $name }
    }
    close $handle
}

# ---------------------------------------------------------------------------
# Suite check
# ---------------------------------------------------------------------------

# Reads the output of one suite. Gives a dict of the passed, failed and
# skipped test names and the reasons the suite as a whole failed.
proc check_suite {suite output status code} {
    set passed  {}
    set failed  {}
    set skipped {}
    set totals  {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> name]} {
            lappend skipped $name
        } elseif {[regexp {^\S+:\tTotal\t} $line]} {
            lappend totals $line
        }
    }

    set reasons {}
    if {$status} {
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend reasons "exit status [lindex $code 2]"
        } else {
            lappend reasons "could not run"
        }
    }

    # Totals line of cleanupTests
    set skip_count 0
    if {[llength $totals] == 0} {
        lappend reasons "no totals line"
    } elseif {[llength $totals] > 1} {
        lappend reasons "[llength $totals] totals lines"
    } elseif {![regexp {^(\S+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
            [lindex $totals 0] -> name total pass_count skip_count fail_count]} {
        lappend reasons "unparsed totals line"
    } else {
        if {$name ne $suite} {
            lappend reasons "totals line names $name"
        }
        if {$total == 0} {
            lappend reasons "no tests"
        }
        if {$total != $pass_count + $fail_count + $skip_count
                || $pass_count != [llength $passed]
                || $fail_count != [llength $failed]
                || $skip_count != [llength $skipped]} {
            lappend reasons [format "totals %d passed %d failed %d skipped of %d,\
                    lines %d passed %d failed %d skipped" $pass_count $fail_count \
                    $skip_count $total [llength $passed] [llength $failed] \
                    [llength $skipped]]
        }
    }

    # Skips
    if {[llength $skipped]} {
        lappend reasons "skipped [join $skipped {, }]"
    } elseif {$skip_count > 0} {
        lappend reasons "$skip_count skipped"
    }

    dict create passed $passed failed $failed skipped $skipped reasons $reasons
}

# ---------------------------------------------------------------------------
# Run each suite in its own tclsh
# ---------------------------------------------------------------------------

# Suites named on the command line, or every suite.
set full [expr {[llength $argv] == 0}]
if {$full} {
    set files [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
} else {
    set files {}
    foreach name $argv { lappend files [file normalize $name] }
}
if {$files eq ""} {
    puts "no test files"
    puts "0 passed, 1 failed"
    exit 1
}

set passed  {}
set failed  {}
set broken  {}
set seen    [dict create]
foreach file $files {
    set suite [file tail $file]
    set status [catch {exec [info nameofexecutable] $self --one $file 2>@1} output options]
    puts $output
    set code {}
    if {$status} { set code [dict get $options -errorcode] }
    set result [check_suite $suite $output $status $code]

    lappend passed {*}[dict get $result passed]
    lappend failed {*}[dict get $result failed]
    foreach name [concat [dict get $result passed] [dict get $result failed] \
            [dict get $result skipped]] {
        dict lappend seen $name $suite
    }
    if {[llength [dict get $result reasons]]} {
        lappend broken $suite [join [dict get $result reasons] {, }]
    }
}

# ---------------------------------------------------------------------------
# Tally
# ---------------------------------------------------------------------------

set misses   {}
set unlisted {}
foreach name $failed {
    if {$name in $listed} { lappend misses $name } else { lappend unlisted $name }
}

set stale  {}
set unseen {}
foreach name $listed {
    if {$name in $passed} { lappend stale $name }
    if {![dict exists $seen $name]} { lappend unseen $name }
}

# A miss row names one test, so a name seen twice is ambiguous.
set repeated {}
dict for {name suites} $seen {
    if {[llength $suites] > 1} { lappend repeated $name $suites }
}

foreach name $misses { puts "listed miss: $name (signoff/pending)" }
foreach name $stale  { puts "listed miss now passes, remove its row: $name" }

# Only the full run can tell a renamed test from a suite left out.
foreach name $unseen {
    if {$full} {
        puts "listed miss not seen in any suite: $name"
    } else {
        puts "listed miss not in these suites: $name"
    }
}

foreach name $unlisted { puts "failed: $name" }
foreach {name suites} $repeated {
    puts "test name seen more than once: $name ([join $suites {, }])"
}
foreach {suite reason} $broken { puts "failed suite: $suite ($reason)" }

set bad [expr {[llength $unlisted] + [llength $stale] + [llength $repeated] / 2
        + [llength $broken] / 2}]
if {$full} { incr bad [llength $unseen] }
puts "[llength $passed] passed, $bad failed"
exit [expr {$bad > 0}]
