# ---------------------------------------------------------------------------
# units.tcl  values with SI prefixes and units
# ---------------------------------------------------------------------------

namespace eval bobnul::units {
    namespace path ::bobnul

    # SI prefixes as powers of ten, and the SPICE spelling of mega
    variable prefixes {
        T      12   G      9    Meg    6    meg    6    MEG    6
        M      6    k      3    {}     0    m      -3   u      -6
        \u00b5 -6   \u03bc -6   n      -9   p      -12  f      -15
    }

    # dimension, then its spellings and the power the prefix is raised to
    variable spellings {
        ohm     {{Ohm ohm \u03a9}                1}
        A/V     {{A/V S}                        1}
        F       {{F}                            1}
        Hz      {{Hz}                           1}
        V       {{V}                            1}
        V^2/Hz  {{V^2/Hz V2/Hz V\u00b2/Hz}      2}
        C       {{C}                            1}
        A       {{A}                            1}
        s       {{s}                            1}
        V/s     {{V/s}                          1}
        K       {{K}                            1}
        m^2     {{m^2 m2 m\u00b2}               2}
        1       {{}                             1}
    }

    # a noise density in V/sqrt(Hz), read as its square
    variable densities {V/rtHz V/sqrtHz V/sqrt(Hz) V/\u221aHz}
}

# "500u", "500uA/V", "500 uS" or "0.5e-3" for a conductance give 5e-4.
# "200nV^2/Hz" is 200e-18 V^2/Hz, because the prefix is squared with the
# volt, and "4nV/rtHz" is (4e-9)^2 V^2/Hz.
proc bobnul::units::value {key text dimension} {
    variable prefixes
    variable spellings
    variable densities
    if {![dict exists $spellings $dimension]} {
        error "bobnul: unknown dimension $dimension"
    }
    set text [string trim $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)$} $text -> number suffix]} {
        refuse $key $text "not a number"
    }
    # scan reads 010 as ten, where expr would read it as octal
    set number [scan $number %g]
    if {![finite $number]} { refuse $key $text "too large for a number" }
    lassign [dict get $spellings $dimension] units power

    # bare M and m mean mega in SI and milli in SPICE
    if {$suffix in {M m}} {
        refuse $key $text "ambiguous, SPICE reads M and m as milli and SI reads M as mega, so write Meg, a unit (MOhm, mS) or an exponent"
    }
    if {$dimension eq "1"} {
        if {$suffix ne ""} { refuse $key $text "a plain number is expected" }
        return $number
    }

    foreach {prefix exponent} $prefixes {
        foreach unit [concat $units [list {}]] {
            if {$suffix eq "$prefix$unit"} {
                return [scale $number [expr {$exponent * $power}]]
            }
        }
        if {$dimension eq "V^2/Hz"} {
            foreach unit $densities {
                if {$suffix eq "$prefix$unit"} {
                    return [scale [expr {$number * $number}] [expr {2 * $exponent}]]
                }
            }
        }
    }
    refuse $key $text "unit not readable as $dimension"
}

# Powers of ten up to 1e22 are exact doubles, so a division by one rounds
# once (100u gives 1e-4, not 9.999999999999999e-5).
proc bobnul::units::scale {number exponent} {
    if {$exponent >= 0} {
        return [expr {$number * 10.0 ** $exponent}]
    }
    expr {$number / 10.0 ** (-$exponent)}
}
