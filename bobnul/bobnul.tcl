# ---------------------------------------------------------------------------
# bobnul.tcl  namespace and input errors
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval bobnul {
    variable version 0.1
}

# Every refused input ends here, so a message always names the key and
# the value that was given.
proc bobnul::refuse {key value reason} {
    return -code error -errorcode [list BOBNUL INPUT $key] \
        "bobnul: $key = '$value': $reason"
}
