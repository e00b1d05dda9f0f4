# ---------------------------------------------------------------------------
# make_check.test  one sign-off run in make check and CI
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc count {pattern text} {
    llength [regexp -all -inline -line -- $pattern $text]
}

test make_check-one-signoff {make -n check names signoff run exactly once} -body {
    set text [exec make -C $root -n check 2>@1]
    count {signoff run } $text
} -result 1

test make_check-ci-calls-make {CI calls make check and never signoff run itself} -body {
    set handle [open $root/.ci/run]
    set text [read $handle]
    close $handle
    list [count {signoff run} $text] [count {make check} $text] [count {\.\./shared} $text]
} -result {0 1 0}

cleanupTests
