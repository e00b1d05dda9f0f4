# ---------------------------------------------------------------------------
# bobnul.tcl  namespace, input errors and text files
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

# A double that is neither infinite nor NaN.
proc bobnul::finite {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan} $value]} {
        return 0
    }
    expr {double($value) > -Inf && double($value) < Inf}
}

# Refuses a computed figure that came out infinite or NaN.
proc bobnul::finite_result {name value} {
    if {![finite $value]} { refuse $name $value "result is not finite" }
    return $value
}

# ---------------------------------------------------------------------------
# Text files
# ---------------------------------------------------------------------------

# The whole of a UTF-8 text file. Tcl's own decoder maps a stray byte to
# the character of the same code (0xb5 to a micro sign), so the bytes are
# decoded and encoded again and must come back unchanged.
proc bobnul::read_text {key filename} {
    if {[file isdirectory $filename]} { refuse $key $filename "is a folder, not a file" }
    if {![file isfile $filename] || ![file readable $filename]} {
        refuse $key $filename "cannot be read"
    }
    set handle [open $filename rb]
    set bytes [read $handle]
    close $handle
    set text [encoding convertfrom utf-8 $bytes]
    if {[encoding convertto utf-8 $text] ne $bytes} {
        set number 0
        foreach line [split $bytes \n] {
            incr number
            set decoded [encoding convertfrom utf-8 $line]
            if {[encoding convertto utf-8 $decoded] ne $line} break
        }
        refuse $key $filename "line $number is not UTF-8 text"
    }
    return $text
}
