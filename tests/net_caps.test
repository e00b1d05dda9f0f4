# ---------------------------------------------------------------------------
# net_caps.test  wiring capacitance of two extracted nets
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches az_core net_caps.tcl]

# A flat extracted cell whose inputs carry FIRST and SECOND femtofarads,
# 2 fF of it between the two inputs.
proc netlist {first second} {
    set to_first [expr {$first - 2.0}]
    set to_second [expr {$second - 2.0}]
    return "* stub, extracted by Magic
.subckt stub VDD VSS INP INN
X0 xl INP tailp VSS sg13_lv_nmos w=2.5u l=16u
Cw0 INN INP 2e-15
Cw1 INP VSS ${to_first}e-15
Cw2 INN VSS ${to_second}e-15
Cw3 xl VSS 5.5f
.ends stub"
}

proc held {first second} {
    set sums [net_caps::totals [net_caps::parse [netlist $first $second]] {INP INN}]
    lindex [net_caps::report $sums 10.0] 0
}

# ---------------------------------------------------------------------------
# Sums
# ---------------------------------------------------------------------------

test net_caps-sums {a capacitor between the inputs counts for both} -body {
    set sums [net_caps::totals [net_caps::parse [netlist 30 48]] {INP INN}]
    list [format %.2f [expr {[dict get $sums INP] * 1e15}]] [format %.2f [expr {[dict get $sums INN] * 1e15}]]
} -result {30.00 48.00}

test net_caps-case {net names match whatever their case} -body {
    set sums [net_caps::totals [net_caps::parse [netlist 30 30]] {inp Inn}]
    format %.2f [expr {[dict get $sums inp] * 1e15}]
} -result 30.00

test net_caps-suffix {a value with a suffix is read in farads} -body {
    list [net_caps::farads 5.5f] [net_caps::farads 1.2p] [net_caps::farads 3e-15] [net_caps::farads 2x]
} -result {5.5e-15 1.2e-12 3e-15 {}}

test net_caps-continued {a line continued with + is one capacitor} -body {
    set sums [net_caps::totals [net_caps::parse "Cw0 INP VSS\n+ 7f\nCw1 INN VSS 7f"] {INP INN}]
    expr {[dict get $sums INP] * 1e15}
} -result 7.0

# ---------------------------------------------------------------------------
# Limit
# ---------------------------------------------------------------------------

test net_caps-equal {equal nets hold} -body {
    held 40 40
} -result 1

test net_caps-at-limit {10 % apart holds} -body {
    held 40 44
} -result 1

test net_caps-past-limit {just past 10 % fails} -body {
    held 40 44.01
} -result 0

test net_caps-first-larger {INP 60 % above INN fails} -body {
    held 48 30
} -result 0

test net_caps-second-larger {INN 60 % above INP fails} -body {
    held 30 48
} -result 0

# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------

test net_caps-missing-net {a net that no capacitor touches fails} -body {
    net_caps::totals [net_caps::parse [netlist 30 30]] {INP INM}
} -returnCodes error -result {net_caps: no capacitor on the net INM}

test net_caps-garbled-value {a capacitor whose value is not a number fails} -body {
    net_caps::parse [string map {2e-15 2e-1x5} [netlist 30 30]]
} -returnCodes error -match glob -result {net_caps: line 4 has no capacitance: Cw0 INN INP 2e-1x5}

test net_caps-short-line {a capacitor without its value fails} -body {
    net_caps::parse "Cw0 INN INP\nCw1 INP VSS 3f"
} -returnCodes error -match glob -result {net_caps: line 1 is not a whole capacitor*}

test net_caps-no-capacitor {a netlist without capacitors fails} -body {
    net_caps::parse "* empty\n.subckt stub A B\n.ends stub"
} -returnCodes error -result {net_caps: the netlist holds no capacitor}

test net_caps-no-file {a missing netlist fails} -body {
    net_caps::main [list [file join [temporaryDirectory] no_such.spice]]
} -returnCodes error -match glob -result {net_caps: no netlist *}

cleanupTests
