# ---------------------------------------------------------------------------
# net_caps.tcl  wiring capacitance of two extracted nets
# ---------------------------------------------------------------------------

namespace eval net_caps {
    variable netlist build/extracted/az_core.spice
    variable nets    {INP INN}
    variable limit   10.0
}

# ---------------------------------------------------------------------------
# Reading the netlist
# ---------------------------------------------------------------------------

# SPICE number to farads
proc net_caps::farads {text} {
    set scales {meg 1e6 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        return ""
    }
    set scale [expr {$suffix eq "" ? 1.0 : ""}]
    foreach {unit factor} $scales {
        if {$suffix ne "" && [string first $unit [string tolower $suffix]] == 0} {
            set scale $factor
            break
        }
    }
    if {$scale eq ""} { return "" }
    expr {$number * $scale}
}

# Every capacitor as {name first second farads}. A capacitor line that
# lacks a node or a value, or whose value is not a number, stops the
# reading with its line number.
proc net_caps::parse {text} {
    regsub -all {\n[ \t]*\+} $text " " text
    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [regsub {[;$].*$} $line ""]]
        if {![llength $words] || ![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            error "net_caps: line $number is not a whole capacitor: $line"
        }
        lassign $words name first second value
        set value [farads $value]
        if {$value eq "" || $value < 0} {
            error "net_caps: line $number has no capacitance: $line"
        }
        lappend capacitors [list $name [string toupper $first] [string toupper $second] $value]
    }
    if {![llength $capacitors]} { error "net_caps: the netlist holds no capacitor" }
    return $capacitors
}

# ---------------------------------------------------------------------------
# Sums and comparison
# ---------------------------------------------------------------------------

# Total capacitance on each net in farads. A capacitor between the two
# nets counts for both, as it does for a driver of either. A net that no
# capacitor touches is a misspelt or missing net.
proc net_caps::totals {capacitors nets} {
    set sums [dict create]
    foreach net $nets {
        set key [string toupper $net]
        set sum 0.0
        set found 0
        foreach capacitor $capacitors {
            lassign $capacitor - first second value
            if {$first eq $key} { set sum [expr {$sum + $value}]; set found 1 }
            if {$second eq $key} { set sum [expr {$sum + $value}]; set found 1 }
        }
        if {!$found} { error "net_caps: no capacitor on the net $net" }
        dict set sums $net $sum
    }
    return $sums
}

# Difference in percent of the smaller figure.
proc net_caps::difference {first second} {
    if {$first <= 0 || $second <= 0} { error "net_caps: a net with no capacitance" }
    expr {100.0 * abs($first - $second) / min($first, $second)}
}

proc net_caps::report {sums limit} {
    lassign [dict keys $sums] first second
    set spread [difference [dict get $sums $first] [dict get $sums $second]]
    set lines {}
    dict for {net value} $sums {
        lappend lines [format "%-8s %8.2f fF" $net [expr {$value * 1e15}]]
    }
    lappend lines [format "%-8s %8.2f %%  (limit %.1f %%)" difference $spread $limit]
    list [expr {$spread <= $limit}] [join $lines \n]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh benches/az_core/net_caps.tcl [--limit 10] [NETLIST [NET NET]]
proc net_caps::main {arguments} {
    variable netlist
    variable nets
    variable limit
    if {[lindex $arguments 0] eq "--limit"} {
        set limit [lindex $arguments 1]
        if {![string is double -strict $limit]} { error "net_caps: --limit needs a number" }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] ni {0 1 3}} {
        error "usage: tclsh benches/az_core/net_caps.tcl \[--limit 10\] \[NETLIST \[NET NET\]\]"
    }
    if {[llength $arguments]} { set netlist [lindex $arguments 0] }
    if {[llength $arguments] == 3} { set nets [lrange $arguments 1 2] }
    if {![file exists $netlist]} { error "net_caps: no netlist $netlist" }

    set handle [open $netlist]
    set text [read $handle]
    close $handle
    lassign [report [totals [parse $text] $nets] $limit] held lines
    puts $lines
    return $held
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {net_caps::main $argv} held]} {
        puts stderr $held
        exit 2
    }
    exit [expr {$held ? 0 : 1}]
}
