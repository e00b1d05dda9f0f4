# ---------------------------------------------------------------------------
# geometry.tcl  grid steps, boxes and the list of shapes
# ---------------------------------------------------------------------------

# Shapes are collected and painted in layer order at the end, because
# Magic replaces a via or contact that a metal is painted over.
namespace eval layout {
    variable shapes {}
}

# ---------------------------------------------------------------------------
# Grid and box
# ---------------------------------------------------------------------------

# Magic is given and asked for microns only, because it may refine its
# internal grid while cells are generated.
proc layout::um {steps} {
    return [format %.3fum [expr {$steps * 0.005}]]
}

proc layout::steps {microns} {
    return [expr {round($microns / 0.005)}]
}

proc layout::set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc layout::get_box {} {
    return [lmap value [box values] {steps $value}]
}

proc layout::centre {a b} {
    expr {($a + $b) / 2}
}

proc layout::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Boxes are rounded inwards, so that shapes drawn to them stay on the
# terminal when the device sits on a finer grid.
proc layout::transform_rect {matrix rect} {
    lassign $matrix a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list \
        [expr {int(ceil([tcl::mathfunc::min {*}$xs] - 1e-6))}] \
        [expr {int(ceil([tcl::mathfunc::min {*}$ys] - 1e-6))}] \
        [expr {int(floor([tcl::mathfunc::max {*}$xs] + 1e-6))}] \
        [expr {int(floor([tcl::mathfunc::max {*}$ys] + 1e-6))}]]
}

# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

proc layout::add_rect {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc layout::add_square {layer x y size} {
    set half [expr {$size / 2}]
    add_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::add_via {level x y {pad 0}} {
    use via_size pad_size
    if {$pad == 0} {
        set pad $pad_size
    }
    add_square m$level $x $y $pad
    add_square m[expr {$level + 1}] $x $y $pad
    add_square via$level $x $y $via_size
}

proc layout::paint_shapes {} {
    variable shapes
    foreach layer {psd nsd m1 m2 m3 m4 psc nsc via1 via2 via3} {
        foreach shape $shapes {
            if {[lindex $shape 0] ne $layer} continue
            set_box {*}[lrange $shape 1 end]
            paint $layer
        }
    }
    set shapes {}
}
