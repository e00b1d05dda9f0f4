# ---------------------------------------------------------------------------
# bobnul.tcl  namespace, input errors and text files
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval bobnul {
    variable version 0.1

    # the text of each key as the parameter file gave it
    variable given [dict create]
}

# Every refused input ends here, so a message always names the key and
# the value as it was given, not as it was read.
proc bobnul::refuse {key value reason} {
    variable given
    if {$value ne "" && [dict exists $given $key]} { set value [dict get $given $key] }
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
# Tables of keys
# ---------------------------------------------------------------------------

# A table maps each key to {dimension lower upper}. A positive lower bound
# also refuses zero and negative values as such.
proc bobnul::read_table {table texts} {
    set values [dict create]
    dict for {key text} $texts {
        if {![dict exists $table $key]} {
            refuse $key $text "unknown key"
        }
        set dimension [lindex [dict get $table $key] 0]
        dict set values $key [bobnul::units::value $key $text $dimension]
    }
    check_table $table $values [dict keys $values] $texts
}

# Holds every needed key present and inside its bounds. A message names
# the value as it was given, when the texts are known.
proc bobnul::check_table {table values needed {texts {}}} {
    foreach key $needed {
        if {![dict exists $table $key]} {
            refuse $key "" "unknown key"
        }
        if {![dict exists $values $key]} {
            refuse $key "" "missing"
        }
        set value [dict get $values $key]
        set given $value
        if {[dict exists $texts $key]} { set given [dict get $texts $key] }
        if {![finite $value]} {
            refuse $key $given "not a number"
        }
        lassign [dict get $table $key] dimension lower upper
        set unit [expr {$dimension eq "1" ? "" : " $dimension"}]
        if {$lower > 0 && $value <= 0} {
            refuse $key $given "must be greater than zero"
        }
        if {$value < $lower} {
            refuse $key $given "below $lower$unit"
        }
        if {$value > $upper} {
            refuse $key $given "above $upper$unit"
        }
    }
    return $values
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
