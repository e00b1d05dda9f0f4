# ---------------------------------------------------------------------------
# run.tcl  own test runner with listed misses
# ---------------------------------------------------------------------------

package require tcltest 2.5

set self [file normalize [info script]]
set root [file normalize [file join [file dirname $self] ..]]
cd $root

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
# Run each suite in its own tclsh
# ---------------------------------------------------------------------------

if {[lindex $argv 0] eq "--one"} {
    tcltest::configure -verbose {pass error}
    source [lindex $argv 1]
    exit 0
}

# Suites named on the command line, or every suite.
if {[llength $argv]} {
    set files {}
    foreach name $argv { lappend files [file normalize $name] }
} else {
    set files [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
}
if {$files eq ""} {
    puts "no test files"
    puts "0 passed, 1 failed"
    exit 1
}
set text ""
foreach file $files {
    set status [catch {exec [info nameofexecutable] $self --one $file 2>@1} output]
    puts $output
    append text $output \n
    if {$status} { append text "==== [file tail $file] FAILED to run\n" }
}

# ---------------------------------------------------------------------------
# Tally
# ---------------------------------------------------------------------------

set passed {}
set failed {}
foreach line [split $text \n] {
    if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} { lappend passed $name }
    if {[regexp {^==== (\S+) FAILED} $line -> name]}     { lappend failed $name }
}

set misses   {}
set unlisted {}
foreach name $failed {
    if {$name in $listed} { lappend misses $name } else { lappend unlisted $name }
}
set stale {}
foreach name $listed {
    if {$name in $passed} { lappend stale $name }
}

foreach name $misses   { puts "listed miss: $name (signoff/pending)" }
foreach name $stale    { puts "listed miss now passes, remove its row: $name" }
foreach name $unlisted { puts "failed: $name" }

set bad [expr {[llength $unlisted] + [llength $stale]}]
puts "[llength $passed] passed, $bad failed"
exit [expr {$bad > 0}]
