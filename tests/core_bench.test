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

test core_bench-loop {the servo holds the output at vout} -body {
    set figures [bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_primary.spice $folder/loop]
    near [dict get $figures out_v] 0.745 0.001
} -result 1

# OUT at 0.70 V, AUXP at 0.70 V and AUXN at 0.76 V. The auxiliary pair
# adds 10 uS x -60 mV = -0.6 uA at OUT, and OUT = 0.74 V + 10 Mohm x the
# sum, so the primary pair must add 0.6 uA - 4 nA and INP - INN is
# 0.596 uA/50 uS = 11.92 mV. With AUXP and AUXN swapped INN would sit
# 12.08 mV above INP.
test core_bench-levels {vout, vauxp and vauxn set OUT and the auxiliary inputs apart} -body {
    set figures [bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_primary.spice $folder/levels 1.2 \
        {vout 0.70 vauxp 0.70 vauxn 0.76}]
    list [near [dict get $figures out_v] 0.70 0.001] [near [dict get $figures inn_mv] -11.92 0.05] \
         [near [dict get $figures aux_gain_db] 40.0 0.01]
} -result {1 1 1}

test core_bench-unknown-level {a level the deck does not set fails} -body {
    bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_primary.spice $folder/unknown 1.2 {vaux 0.7}
} -returnCodes error -result {bench_on_stub: benches/az_core/core.sp sets no .param vaux}

# ---------------------------------------------------------------------------
# Missing cell
# ---------------------------------------------------------------------------

test core_bench-missing-cell {a stand-in without az_core fails the run} -body {
    bench_on_stub $root benches/az_core/core.sp \
        tests/cases/core_stub_wrong_name.spice $folder/missing
} -returnCodes error -match glob -result {bench failed on*}

cleanupTests
