# ---------------------------------------------------------------------------
# box_bench.test  box bench measurement on linear stand-ins
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib bench.tcl]

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests box_bench]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Levels around the generated VREFA
# ---------------------------------------------------------------------------

# VREFA 0.70 V, OUT 60 mV below it, AUXP at it and AUXN 60 mV above. The
# stand-in gives OUT = 0.74 V + 10 Mohm x the sum of its currents, so the
# sum is -10 nA, the auxiliary pair adds 10 uS x -60 mV = -0.6 uA and the
# primary pair 0.59 uA, and INN sits 11.8 mV below INP. With AUXN 60 mV
# below VREFA it would sit 12.2 mV above.
foreach {name dauxn inn} {above 0.06 -11.8 below -0.06 12.2} {
    test box_bench-levels-$name "OUT and AUXN are set apart from VREFA (AUXN $name)" -body {
        set figures [bench_on_stub $root benches/az_core/box.sp tests/cases/box_stub.spice \
            $folder/levels_$name 1.2 [dict create dout -0.06 dauxn $dauxn]]
        list [near [dict get $figures vrefa_v] 0.70 1e-6] [near [dict get $figures out_mv] -60.0 0.5] \
            [near [dict get $figures inn_mv] $inn 0.05] [near [dict get $figures aux_gain_db] 40.0 0.01]
    } -result {1 1 1 1}
}

# VREFA 0.76 V and OUT 60 mV above it, at 0.82 V, so the sum is 8 nA and
# the primary pair adds 0.608 uA against the auxiliary pair's -0.6 uA.
test box_bench-follows {the box moves with the level of the reference} -body {
    set figures [bench_on_stub $root benches/az_core/box.sp tests/cases/box_stub_high.spice \
        $folder/follows 1.2 {dout 0.06 dauxn 0.06}]
    list [near [dict get $figures vrefa_v] 0.76 1e-6] [near [dict get $figures out_mv] 60.0 0.5] \
        [near [dict get $figures inn_mv] -12.16 0.05]
} -result {1 1 1}

# 1.2 V across 1 Mohm and 1 uA into IBIAS
test box_bench-supply {the reference's own supply current counts its IBIAS} -body {
    set figures [bench_on_stub $root benches/az_core/box.sp tests/cases/box_stub.spice $folder/supply]
    near [dict get $figures ref_idd_ua] 2.2 0.01
} -result 1

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

test box_bench-unknown-level {a level the deck does not set fails} -body {
    bench_on_stub $root benches/az_core/box.sp tests/cases/box_stub.spice $folder/unknown 1.2 {vout 0.7}
} -returnCodes error -result {bench_on_stub: benches/az_core/box.sp sets no .param vout}

test box_bench-missing-reference {a stand-in without vrefa_ref fails the run} -body {
    bench_on_stub $root benches/az_core/box.sp tests/cases/box_stub_no_reference.spice $folder/missing
} -returnCodes error -match glob -result {bench failed on*}

cleanupTests
