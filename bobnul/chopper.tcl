# ---------------------------------------------------------------------------
# chopper.tcl  chopper gain loss with finite amplifier bandwidth
# ---------------------------------------------------------------------------

# Low Frequency Disturbances: Offset and Flicker Noise, section "Chopper
# modulation: analysis in the frequency domain". The square wave m(t) has
# |C_k| = 2/(pi k) for odd k and 0 for even k, and an amplifier that passes
# the harmonics up to N keeps alpha = sum over k = -N..N of |C_k|^2.
namespace eval bobnul::chopper {
    namespace path ::bobnul

    variable pi     3.14159265358979323846
    variable direct 1000

    # copied table: row label, name in messages
    variable rows {
        N           N
        \u03b1      alpha
        {$1/\alpha$} 1/alpha
    }
}

# ---------------------------------------------------------------------------
# Gain loss
# ---------------------------------------------------------------------------

# Gives N as a decimal integer. Leading zeros are stripped because expr
# in Tcl 8.6 would read 010 as octal.
proc bobnul::chopper::harmonics {text} {
    if {![regexp {^[0-9]+$} $text]} {
        refuse N $text "must be a positive integer"
    }
    set number [string trimleft $text 0]
    if {$number eq ""} {
        refuse N $text "must be a positive integer"
    }
    return $number
}

# Above N = 1000 the odd terms past the last harmonic are taken from the
# asymptotic series of the trigamma function instead of being summed, so
# a large N costs no time. The neglected terms are below 1e-20.
proc bobnul::chopper::alpha {N} {
    variable pi
    variable direct
    set N [harmonics $N]

    if {$N <= $direct} {
        set sum 0.0
        for {set k 1} {$k <= $N} {incr k 2} {
            set sum [expr {$sum + 1.0 / ($k * $k)}]
        }
        return [expr {8.0 * $sum / ($pi * $pi)}]
    }

    # tail of the odd terms from the first odd k above N
    set first [expr {$N % 2 ? $N + 2 : $N + 1}]
    set x [expr {$first / 2.0}]
    set trigamma [expr {1.0 / $x + 1.0 / (2.0 * $x**2) + 1.0 / (6.0 * $x**3)
        - 1.0 / (30.0 * $x**5) + 1.0 / (42.0 * $x**7)}]
    expr {1.0 - 2.0 * $trigamma / ($pi * $pi)}
}

# One row {N alpha 1/alpha} for each N, in the order given.
proc bobnul::chopper::table {harmonics} {
    if {[llength $harmonics] == 0} {
        refuse N "" "no N given"
    }
    set rows {}
    foreach N $harmonics {
        set alpha [alpha $N]
        lappend rows [list [harmonics $N] $alpha [expr {1.0 / $alpha}]]
    }
    return $rows
}

# Digits as in the notes. 1/alpha lies between 1 and 1.234, so three
# decimals give its four significant digits.
proc bobnul::chopper::report {rows} {
    set lines [list [format "%-8s %8s %8s" N alpha 1/alpha]]
    foreach row $rows {
        lassign $row N alpha inverse
        lappend lines [format "%-8s %8.4f %8.3f" $N $alpha $inverse]
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# Copied table
# ---------------------------------------------------------------------------

# The printed cells as text: N -> {alpha CELL inverse CELL}.
proc bobnul::chopper::printed {filename} {
    variable rows
    set names [dict create]
    foreach {label name} $rows {
        dict set names $label $name
    }

    set cells [dict create]
    foreach line [bobnul::tables::lines $filename] {
        set label [lindex $line 0]
        if {![dict exists $names $label]} continue
        if {[dict exists $cells [dict get $names $label]]} {
            refuse [dict get $names $label] [join [lrange $line 1 end] " "] "row given twice"
        }
        dict set cells [dict get $names $label] [lrange $line 1 end]
    }
    foreach {label name} $rows {
        if {![dict exists $cells $name]} {
            refuse $name "" "row missing in $filename"
        }
    }

    # every row one cell for each N
    set harmonics {}
    foreach N [dict get $cells N] {
        lappend harmonics [harmonics $N]
    }
    set table [dict create]
    foreach name {alpha 1/alpha} key {alpha inverse} {
        set values [dict get $cells $name]
        if {[llength $values] != [llength $harmonics]} {
            refuse $name [join $values " "] "expected [llength $harmonics] cells, one for each N"
        }
        foreach N $harmonics cell $values {
            if {![regexp {^[0-9]+\.[0-9]+$} $cell]} {
                refuse "$name N $N" $cell "not a number"
            }
            dict set table $N $key $cell
        }
    }
    return $table
}
