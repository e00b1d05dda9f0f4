# ---------------------------------------------------------------------------
# core_bench.test  core bench measurement on linear stand-ins
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib bench.tcl]

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests core_bench]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Gains of a known stand-in
# ---------------------------------------------------------------------------

# 20 log10(50 uS x 10 Mohm) = 53.98 dB, 20 log10(10 uS x 10 Mohm) = 40 dB
test core_bench-primary {primary gain stronger than auxiliary} -body {
    set figures [bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_primary.spice $folder/primary]
    list [near [dict get $figures gain_db] 53.979 0.01] \
         [near [dict get $figures aux_gain_db] 40.0 0.01] \
         [near [dict get $figures alpha] 5.0 0.005]
} -result {1 1 1}

test core_bench-auxiliary {auxiliary gain stronger than primary} -body {
    set figures [bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_auxiliary.spice $folder/auxiliary]
    list [near [dict get $figures gain_db] 40.0 0.01] \
         [near [dict get $figures aux_gain_db] 53.979 0.01] \
         [near [dict get $figures alpha] 0.2 0.0005]
} -result {1 1 1}

test core_bench-loop {auxiliary loop holds the output at the auxiliary level} -body {
    set figures [bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_primary.spice $folder/loop]
    near [dict get $figures out_v] 0.74 0.002
} -result 1

# ---------------------------------------------------------------------------
# Missing cell
# ---------------------------------------------------------------------------

test core_bench-missing-cell {a stand-in without az_core fails the run} -body {
    bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_wrong_name.spice $folder/missing
} -returnCodes error -match glob -result {bench failed on*}

cleanupTests
