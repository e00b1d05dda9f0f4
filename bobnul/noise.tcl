# ---------------------------------------------------------------------------
# noise.tcl  noise shaping of the CTAZ amplifier
# ---------------------------------------------------------------------------

namespace eval bobnul::noise {
    namespace path ::bobnul
    variable pi 3.14159265358979323846

    # noise keys, then dimension, lower and upper bound (zero: may be 0)
    variable keys {
        S_BB  {V^2/Hz  1e-30  1.0}
        fk    {Hz      zero   1e9}
    }

    # frequencies and image range that keep the sums finite
    variable frequency_bounds {1e-9 1e10}
    variable range_bound      1000
}

# ---------------------------------------------------------------------------
# Complex numbers as {re im}
# ---------------------------------------------------------------------------

proc bobnul::noise::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc bobnul::noise::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc bobnul::noise::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc bobnul::noise::cabs2 {a} {
    lassign $a re im
    expr {$re * $re + $im * $im}
}

# cosh and sinh overflow above about 710, where coth is 1 to the last digit
proc bobnul::noise::coth {x} {
    if {abs($x) > 20.0} { return [expr {$x > 0 ? 1.0 : -1.0}] }
    expr {cosh($x) / sinh($x)}
}

# 1 / (1 + j w), the first-order factor that every transfer function uses
proc bobnul::noise::pole {w} {
    cdiv {1.0 0.0} [list 1.0 $w]
}

# ---------------------------------------------------------------------------
# Input noise, Section II.A
# ---------------------------------------------------------------------------

proc bobnul::noise::check {noise} {
    variable keys
    dict for {key value} $noise {
        if {![dict exists $keys $key]} { refuse $key $value "unknown key" }
    }
    dict for {key entry} $keys {
        if {![dict exists $noise $key]} { refuse $key "" "missing" }
        check_value $key [dict get $noise $key]
    }
    return $noise
}

# One noise input inside its bounds, named as the caller gives it.
proc bobnul::noise::check_value {key value {name ""} {given ""}} {
    variable keys
    if {$name eq ""} { set name $key }
    if {$given eq ""} { set given $value }
    lassign [dict get $keys $key] dimension lower upper
    if {![finite $value]} { refuse $name $given "not a number" }
    if {$lower eq "zero"} {
        if {$value < 0} { refuse $name $given "must not be negative" }
    } elseif {$value <= 0} {
        refuse $name $given "must be greater than zero"
    } elseif {$value < $lower} {
        refuse $name $given "below $lower $dimension"
    }
    if {$value > $upper} { refuse $name $given "above $upper $dimension" }
    return $value
}

# A frequency inside the bounds, named as given.
proc bobnul::noise::check_frequency {key f {given ""}} {
    variable frequency_bounds
    lassign $frequency_bounds lower upper
    if {$given eq ""} { set given $f }
    if {![finite $f]} { refuse $key $given "not a number" }
    if {$f <= 0} { refuse $key $given "must be a frequency above zero" }
    if {$f < $lower} { refuse $key $given "below $lower Hz" }
    if {$f > $upper} { refuse $key $given "above $upper Hz" }
    return $f
}

proc bobnul::noise::check_range {range {key range}} {
    variable range_bound
    if {![regexp {^[0-9]{1,9}$} $range] || [scan $range %d] > $range_bound} {
        refuse $key $range "must be a whole number from 0 to $range_bound"
    }
    scan $range %d
}

# S(f) = S_BB (1 + fk/|f|)
proc bobnul::noise::input {noise f} {
    set S_BB [dict get $noise S_BB]
    set fk   [dict get $noise fk]
    if {$fk == 0} { return $S_BB }
    if {$f == 0} { refuse f $f "the flicker term is infinite at 0 Hz" }
    expr {$S_BB * (1.0 + $fk / abs($f))}
}

# ---------------------------------------------------------------------------
# Baseband transfer functions, equations (12) and (13)
# ---------------------------------------------------------------------------

proc bobnul::noise::baseband {values source f} {
    set gains [bobnul::fourport::gains $values]
    set poles [bobnul::fourport::poles $values]
    set beta  [dict get $values beta]
    dict with poles {}
    if {$source eq "n"} {
        set level [expr {1.0 / ($beta * [dict get $gains A'_on])}]
        set shape [cmul [cdiv [list 1.0 [expr {$f / $f_a}]] [list 1.0 [expr {$f / $f_b}]]] \
            [pole [expr {$f / $f_c}]]]
    } else {
        set level [expr {1.0 / ($beta * [dict get $gains A'_on]
            * [dict get $gains alpha_n] / [dict get $gains alpha_m])}]
        set shape [cmul [cdiv [list 1.0 [expr {$f / $f_d}]] [list 1.0 [expr {$f / $f_e}]]] \
            [pole [expr {$f / ($beta * $f_f)}]]]
    }
    cmul [list $level 0.0] $shape
}

# ---------------------------------------------------------------------------
# Image transfer functions, equations (20) to (23)
# ---------------------------------------------------------------------------

# The third term of (20) is printed with n in place of x; it is read as x.
proc bobnul::noise::image {values source x f} {
    variable pi
    if {$x == 0} { return [baseband $values $source $f] }
    dict with values {}
    set scale [expr {1.0 / $beta}]
    set held_n [pole [expr {-2.0 * $pi * $x * $Cn * $fclk / $G5}]]
    set held_m [cmul {0.5 0.0} [pole [expr {-2.0 * $pi * $x * $Cm * $fclk / $G5}]]]
    if {$x % 2} {
        set sum [list 0.0 [expr {1.0 / ($x * $pi)}]]
        if {$source eq "n"} {
            set sum [cadd $sum [cmul [list [coth [expr {$G5 / (4.0 * $Cn * $fclk)}]] 0.0] $held_n]]
            set sum [cadd $sum [cmul [list [coth [expr {$G5 / (4.0 * $Cm * $fclk)}]] 0.0] $held_m]]
        } else {
            set sum [cadd $sum $held_m]
        }
        set rolloff [pole [expr {4.0 * $pi * $f * $Cm / $G5}]]
    } else {
        if {$source eq "n"} {
            set sum [cadd $held_n [cmul {-1.0 0.0} $held_m]]
        } else {
            set sum $held_m
        }
        set rolloff [pole [expr {2.0 * $pi * $f * $Cm / $G5}]]
    }
    cmul [list $scale 0.0] [cmul $sum $rolloff]
}

# ---------------------------------------------------------------------------
# Output PSD, equation (11)
# ---------------------------------------------------------------------------

# One term of (11), |T_x(f)|^2 S(f - x fclk), for source n or m.
proc bobnul::noise::term {values noise source x f} {
    set shifted [expr {$f - $x * [dict get $values fclk]}]
    expr {[cabs2 [image $values $source $x $f]] * [input $noise $shifted]}
}

# Sum over -range <= x <= range of the terms of (11) for the chosen
# sources (n nulling, m main) and images (all, baseband, odd, even).
proc bobnul::noise::psd {values noise f {range 20} {sources {n m}} {images all}} {
    bobnul::fourport::check $values {R1 R2 R3 G1 G2 G3 G4 G5 Cm Cn Csh fclk beta}
    check $noise
    check_frequency f $f
    set range [check_range $range]
    foreach source $sources {
        if {$source ni {n m}} { refuse source $source "must be n or m" }
    }
    if {$images ni {all baseband odd even}} { refuse images $images "must be all, baseband, odd or even" }
    set fclk [dict get $values fclk]
    set nearest [expr {round($f / $fclk)}]
    if {[dict get $noise fk] > 0 && $nearest != 0 && abs($nearest) <= $range
            && abs($f - $nearest * $fclk) <= 1e-12 * $f} {
        refuse f $f "on a multiple of fclk, where an image of the flicker term is infinite"
    }
    set total 0.0
    for {set x [expr {-$range}]} {$x <= $range} {incr x} {
        switch -- $images {
            baseband { if {$x != 0} continue }
            odd      { if {$x % 2 == 0} continue }
            even     { if {$x == 0 || $x % 2} continue }
        }
        foreach source $sources {
            set total [expr {$total + [term $values $noise $source $x $f]}]
        }
    }
    finite_result psd $total
}

# ---------------------------------------------------------------------------
# Low-frequency noise, equation (27)
# ---------------------------------------------------------------------------

# Low-frequency gains of the nulling and main noise, beta A'on and
# beta A'on alpha_n/alpha_m.
proc bobnul::noise::suppression {values} {
    bobnul::fourport::check $values {beta}
    set gains [bobnul::fourport::gains $values]
    set nulling [expr {[dict get $values beta] * [dict get $gains A'_on]}]
    list $nulling [expr {$nulling * [dict get $gains alpha_n] / [dict get $gains alpha_m]}]
}

# Squared form, the f -> 0 limit of |T0|^2 S from (12) and (13). The paper
# prints (27) without the squares.
proc bobnul::noise::low_frequency {values noise f} {
    check_frequency f $f
    lassign [suppression $values] nulling main
    set S [input [check $noise] $f]
    expr {$S / ($nulling * $nulling) + $S / ($main * $main)}
}

proc bobnul::noise::low_frequency_printed {values noise f} {
    check_frequency f $f
    lassign [suppression $values] nulling main
    set S [input [check $noise] $f]
    expr {$S / $nulling + $S / $main}
}

# ---------------------------------------------------------------------------
# Foldover estimates of the lecture notes
# ---------------------------------------------------------------------------

# Nulling loop noise bandwidth in phase 1: a first-order loop with corner
# G5/(2 pi Cn), so B = (pi/2) G5/(2 pi Cn) = G5/(4 Cn).
proc bobnul::noise::nulling_noise_bandwidth {values} {
    bobnul::fourport::check $values {G5 Cn}
    expr {[dict get $values G5] / (4.0 * [dict get $values Cn])}
}

proc bobnul::noise::foldover {kind bandwidth fclk S_BB} {
    foreach {key value} [list B $bandwidth fclk $fclk S_BB $S_BB] {
        if {![finite $value]} { refuse $key $value "not a number" }
        if {$value <= 0} { refuse $key $value "must be greater than zero" }
    }
    if {$fclk < 1.0 || $fclk > 1e7} { refuse fclk $fclk "outside 1 Hz to 1e7 Hz" }
    switch -- $kind {
        az      { expr {2.0 * $bandwidth / $fclk * $S_BB} }
        cds     { expr {4.0 * $bandwidth / $fclk * $S_BB} }
        default { refuse kind $kind "must be az or cds" }
    }
}
