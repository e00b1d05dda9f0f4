# ---------------------------------------------------------------------------
# tables.tcl  Table I and Table II of the Finvers paper
# ---------------------------------------------------------------------------

namespace eval bobnul::tables {
    namespace path ::bobnul

    # Table I symbol, key, dimension; beta has no unit, so it never
    # inherits the unit of the row above.
    variable table1_rows {
        R_1     R1    ohm
        R_2     R2    ohm
        R_3     R3    ohm
        G_1     G1    A/V
        G_2     G2    A/V
        G_3     G3    A/V
        G_4     G4    A/V
        G_5     G5    A/V
        C_m     Cm    F
        C_n     Cn    F
        C_{sh}  Csh   F
        f_s     fclk  Hz
        \u03b2  beta  1
    }

    # unit cells as the extracted text spells them
    variable table1_units {
        {$M\Omega$}   {ohm 1e6}
        {$\mu A/V$}   {A/V 1e-6}
        nF            {F   1e-9}
        Hz            {Hz  1.0}
    }

    # Table II row, figure, scale of the unit column
    variable table2_rows {
        A_{om}            A_om      10^6
        A'_{om}           A'_om     10^3
        A_{on}            A_on      10^3
        A'_{on}           A'_on     {}
        \u03b1_m          alpha_m   {}
        \u03b1_n          alpha_n   {}
        GBW               GBW       MHz
        {$G_5/2\pi C_m$}  held_m    Hz
        {$G_5/2\pi C_n$}  held_n    Hz
    }
    variable table2_scales {10^6 1e6 10^3 1e3 {} 1.0 MHz 1e6 Hz 1.0}

    variable names {
        A_om A_om  A'_om A'_om  A_on A_on  A'_on A'_on  alpha_m alpha_m
        alpha_n alpha_n  GBW GBW  held_m G5/2piCm  held_n G5/2piCn
    }

    # the unit each report row carries after the scale of its column
    variable printed_units {
        A_om V/V  A'_om V/V  A_on V/V  A'_on V/V  alpha_m S/S  alpha_n S/S
        GBW {}  held_m {}  held_n {}
    }

    variable models {1 2 3 4}
    variable pi 3.14159265358979323846
}

# ---------------------------------------------------------------------------
# Reading a copied table
# ---------------------------------------------------------------------------

proc bobnul::tables::lines {filename} {
    set rows {}
    foreach line [split [read_text fixture $filename] \n] {
        if {[string match "#*" $line]} continue
        lappend rows [split $line \t]
    }
    return $rows
}

# Table I as a dict: model -> key -> SI value. A blank unit cell takes the
# unit of the row above; "-" is a cell the paper leaves empty, and a
# footnote mark after a number is dropped.
proc bobnul::tables::table1 {filename} {
    variable table1_rows
    variable table1_units
    set symbols [dict create]
    foreach {symbol key dimension} $table1_rows {
        dict set symbols $symbol [list $key $dimension]
    }
    set table [dict create]
    set unit ""
    set seen {}
    foreach cells [lines $filename] {
        set symbol [lindex $cells 0]
        if {![dict exists $symbols $symbol]} continue
        lassign [dict get $symbols $symbol] key dimension
        if {$symbol in $seen} {
            refuse $symbol [join $cells " "] "row given twice"
        }
        if {[llength $cells] != 7} {
            refuse $symbol [join $cells " "] "expected five models and a unit"
        }
        set cell_unit [string trim [lindex $cells 6]]
        if {$dimension eq "1"} {
            set scale 1.0
        } else {
            if {$cell_unit ne ""} {
                if {![dict exists $table1_units $cell_unit]} {
                    refuse $symbol $cell_unit "unit not readable"
                }
                set unit $cell_unit
            }
            if {$unit eq ""} { refuse $symbol "" "no unit in this row or above" }
            lassign [dict get $table1_units $unit] unit_dimension scale
            if {$unit_dimension ne $dimension} {
                refuse $symbol $unit "unit is not a $dimension"
            }
        }
        foreach model {1 2 3 4 5} cell [lrange $cells 1 5] {
            set cell [string trim [regsub {\s*\[\S+\]$} $cell ""]]
            if {$cell eq "-"} continue
            if {![string is double -strict $cell]} {
                refuse "$symbol model $model" $cell "not a number"
            }
            dict set table $model $key [expr {$cell * $scale}]
        }
        lappend seen $symbol
    }
    dict for {symbol entry} $symbols {
        if {$symbol ni $seen} { refuse $symbol "" "row missing in $filename" }
    }
    return $table
}

# Table II as printed: figure -> model -> {text value}, value in SI.
proc bobnul::tables::table2_printed {filename} {
    variable table2_rows
    variable table2_scales
    set labels [dict create]
    foreach {label figure unit} $table2_rows {
        dict set labels $label [list $figure $unit]
    }
    set printed [dict create]
    foreach cells [lines $filename] {
        set label [lindex $cells 0]
        if {![dict exists $labels $label]} continue
        lassign [dict get $labels $label] figure unit
        if {[dict exists $printed $figure]} {
            refuse $label [join $cells " "] "row given twice"
        }
        if {[llength $cells] != 6 || [string trim [lindex $cells 5]] ne $unit} {
            refuse $label [join $cells " "] "expected four models and unit '$unit'"
        }
        foreach model {1 2 3 4} cell [lrange $cells 1 4] {
            dict set printed $figure $model [list $cell [printed_value $label $cell [dict get $table2_scales $unit]]]
        }
    }
    foreach {label figure unit} $table2_rows {
        if {![dict exists $printed $figure]} {
            refuse $label "" "row missing in $filename"
        }
    }
    return $printed
}

proc bobnul::tables::printed_value {label cell scale} {
    if {![regexp {^(\d+\.?\d*)(k?)$} $cell -> number suffix]} {
        refuse $label $cell "not a number"
    }
    expr {$number * ($suffix eq "k" ? 1e3 : 1.0) * $scale}
}

# ---------------------------------------------------------------------------
# Recomputed Table II
# ---------------------------------------------------------------------------

proc bobnul::tables::table2 {table1} {
    variable models
    variable pi
    set result [dict create]
    foreach model $models {
        if {![dict exists $table1 $model]} { refuse model $model "missing in Table I" }
        set values [dict get $table1 $model]
        set gains [bobnul::fourport::gains $values]
        bobnul::fourport::check $values {Cm Cn}
        dict set gains held_m [expr {[dict get $values G5] / (2.0 * $pi * [dict get $values Cm])}]
        dict set gains held_n [expr {[dict get $values G5] / (2.0 * $pi * [dict get $values Cn])}]
        dict for {figure value} $gains {
            dict set result $figure $model $value
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Printed digits
# ---------------------------------------------------------------------------

# A recomputed value agrees with a printed cell when, rounded at the
# printed cell's last significant digit, it gives the printed number.
# Trailing zeros of a whole number count only up to two significant digits
# (290 and 100 are read to the tens).
proc bobnul::tables::agrees {cell value scale} {
    if {![regexp {^(\d+)(?:\.(\d+))?(k?)$} $cell -> whole fraction suffix]} {
        refuse cell $cell "not a number"
    }
    if {![string is double -strict $value]} { refuse value $value "not a number" }
    set printed [expr {$fraction eq "" ? double($whole) : double("$whole.$fraction")}]
    if {$suffix eq "k"} { set scale [expr {$scale * 1e3}] }
    if {$fraction ne ""} {
        set step [expr {10.0 ** (-[string length $fraction])}]
    } elseif {$whole == 0} {
        set step 1.0
    } else {
        set digits [string length [string trimright $whole 0]]
        set step [expr {10.0 ** max(0, [string length $whole] - max(2, $digits))}]
    }
    set rounded [expr {round($value / $scale / $step) * $step}]
    expr {abs($rounded - $printed) < 0.5 * $step}
}

# Three significant digits, trailing zeros kept (1.00, 10.0, 2.57k).
proc bobnul::tables::format3 {value} {
    if {$value == 0} { return 0.00 }
    lassign [split [format %.2e $value] e] mantissa exponent
    set exponent [scan $exponent %d]
    set suffix ""
    if {$exponent >= 3} {
        incr exponent -3
        set suffix k
    }
    set decimals [expr {max(0, 2 - $exponent)}]
    return [format %.*f $decimals [expr {$mantissa * 10.0 ** $exponent}]]$suffix
}

proc bobnul::tables::report {table2} {
    variable table2_rows
    variable table2_scales
    variable models
    variable names
    variable printed_units
    set lines [list [format "%-14s %8s %8s %8s %8s  %s" figure {*}$models unit]]
    foreach {label figure unit} $table2_rows {
        set scale [dict get $table2_scales $unit]
        set cells {}
        foreach model $models {
            lappend cells [format3 [expr {[dict get $table2 $figure $model] / $scale}]]
        }
        lappend lines [format "%-14s %8s %8s %8s %8s  %s" [dict get $names $figure] {*}$cells \
            [string trim "$unit [dict get $printed_units $figure]"]]
    }
    join $lines \n
}
