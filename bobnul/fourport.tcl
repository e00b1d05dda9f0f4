# ---------------------------------------------------------------------------
# fourport.tcl  four-port model of the CTAZ amplifier
# ---------------------------------------------------------------------------

namespace eval bobnul::fourport {
    namespace path ::bobnul

    # key, then dimension, lower and upper bound; the bounds keep every
    # figure of the model and of the noise sums a finite double
    variable keys {
        R1    {ohm  1.0     1e15}
        R2    {ohm  1.0     1e15}
        R3    {ohm  1.0     1e15}
        G1    {A/V  1e-15   10.0}
        G2    {A/V  1e-15   10.0}
        G3    {A/V  1e-15   10.0}
        G4    {A/V  1e-15   10.0}
        G5    {A/V  1e-15   10.0}
        Cm    {F    1e-18   1.0}
        Cn    {F    1e-18   1.0}
        Csh   {F    1e-18   1.0}
        fclk  {Hz   1.0     1e7}
        beta  {1    1e-6    1.0}
    }
    variable pi 3.14159265358979323846
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

# Reads a dict of key and text (with prefix and unit) into SI values.
proc bobnul::fourport::read {texts} {
    variable keys
    read_table $keys $texts
}

proc bobnul::fourport::check {values needed {texts {}}} {
    variable keys
    check_table $keys $values $needed $texts
}

# ---------------------------------------------------------------------------
# Gains and ratios, equations (5) to (10)
# ---------------------------------------------------------------------------

proc bobnul::fourport::gains {values} {
    variable pi
    check $values {R1 R2 R3 G1 G2 G3 G4 G5 Csh}
    dict with values {}
    set A_om   [expr {$G1 * $R1 * $G3 * $R2}]
    set A'_om  [expr {$G2 * $R1 * $G3 * $R2}]
    set A_on   [expr {$G4 * $R3}]
    set A'_on  [expr {$G5 * $R3}]
    set alpha_m [expr {$G1 / $G2}]
    set alpha_n [expr {$G4 / $G5}]
    set GBW    [expr {$A_om / (2.0 * $pi * $R1 * $Csh)}]
    return [dict create A_om $A_om A'_om ${A'_om} A_on $A_on A'_on ${A'_on} \
        alpha_m $alpha_m alpha_n $alpha_n GBW $GBW]
}

# ---------------------------------------------------------------------------
# Effective offset, equation (1)
# ---------------------------------------------------------------------------

proc bobnul::fourport::offset {vos_m vos_n alpha_m alpha_n gain_aux_n} {
    foreach {key value} [list Vos_m $vos_m Vos_n $vos_n] {
        if {![string is double -strict $value]} { refuse $key $value "not a number" }
    }
    foreach {key value} [list alpha_m $alpha_m alpha_n $alpha_n A'_on $gain_aux_n] {
        if {![string is double -strict $value]} { refuse $key $value "not a number" }
        if {$value <= 0} { refuse $key $value "must be greater than zero" }
    }
    expr {$vos_m * ($alpha_m / $alpha_n) / $gain_aux_n + $vos_n / $gain_aux_n}
}

# ---------------------------------------------------------------------------
# Baseband poles and zeros, equations (14) to (19)
# ---------------------------------------------------------------------------

# Nulling loop bandwidth: the lower of the hold-capacitor bandwidth
# G5/(4 pi Cn) and the switched limit 4 sqrt(2) fclk/pi of equation (30).
proc bobnul::fourport::nulling_bandwidth {values} {
    variable pi
    check $values {G5 Cn fclk}
    dict with values {}
    set held     [expr {$G5 / (4.0 * $pi * $Cn)}]
    set switched [expr {4.0 * sqrt(2.0) * $fclk / $pi}]
    expr {min($held, $switched)}
}

# Equation (15) as printed: the two terms summed as time constants.
proc bobnul::fourport::nulling_bandwidth_printed {values} {
    variable pi
    check $values {G5 Cn fclk}
    dict with values {}
    expr {1.0 / (4.0 * $pi * $Cn / $G5 + $pi / (4.0 * sqrt(2.0) * $fclk))}
}

proc bobnul::fourport::poles {values} {
    variable pi
    check $values {R1 R2 R3 G1 G2 G3 G4 G5 Cm Cn Csh fclk}
    set gains [gains $values]
    dict with values {}
    set f_b [nulling_bandwidth $values]
    set f_a [expr {$f_b / [dict get $gains A'_on]}]
    set f_c [expr {$G5 / (4.0 * $pi * $Cm)}]
    set f_e [expr {1.0 / (4.0 * $pi * $G1 * $Cm / ($G2 * $G4) + $pi / (4.0 * sqrt(2.0) * $fclk))}]
    set f_d [expr {$f_e / ($G2 * $G4 * $R3 / $G1)}]
    set f_f [expr {$G1 * $G3 * $R2 / (2.0 * $pi * $Csh)}]
    return [dict create f_a $f_a f_b $f_b f_c $f_c f_d $f_d f_e $f_e f_f $f_f]
}
