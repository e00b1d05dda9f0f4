# ---------------------------------------------------------------------------
# units.tcl  values with SI prefixes and units
# ---------------------------------------------------------------------------

namespace eval bobnul::units {
    variable prefixes {
        T 1e12  G 1e9  M 1e6  k 1e3  {} 1.0
        m 1e-3  u 1e-6  \u00b5 1e-6  n 1e-9  p 1e-12  f 1e-15
    }
    variable spellings {
        ohm   {Ohm ohm \u03a9}
        A/V   {A/V S}
        F     {F}
        Hz    {Hz}
        V     {V}
        V^2/Hz {V^2/Hz V2/Hz}
        1     {}
    }
}

# "500u", "500uA/V", "500 uS" or "0.5e-3" for a conductance give 5e-4.
proc bobnul::units::value {key text dimension} {
    variable prefixes
    variable spellings
    set text [string trim $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)$} $text -> number suffix]} {
        bobnul::refuse $key $text "not a number"
    }
    if {![dict exists $spellings $dimension]} {
        error "bobnul: unknown dimension $dimension"
    }
    foreach {prefix scale} $prefixes {
        foreach unit [concat [dict get $spellings $dimension] [list {}]] {
            if {$suffix eq "$prefix$unit"} {
                return [expr {$number * $scale}]
            }
        }
    }
    bobnul::refuse $key $text "unit not readable as $dimension"
}
