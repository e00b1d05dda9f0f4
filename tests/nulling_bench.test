# ---------------------------------------------------------------------------
# nulling_bench.test  nulling and pd bench measurements on stand-ins
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [info script]] lib bench.tcl]

set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests nulling_bench]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Figures of a known error
# ---------------------------------------------------------------------------

# A start-up window that ends at 200 us would give 228.0 uV, and an
# offset over the last period alone 300 uV. The bench averages over its
# time points, 200 ns apart at most, which puts up to 0.6 uV on a step
# of the error.
test nulling_bench-offset {signed mean over the last two periods} -body {
    set figures [bench_on_stub $root benches/ctaz_amp/nulling.sp \
        tests/cases/nulling_stub.spice $folder/offset]
    near [dict get $figures offset_uv] 200.0 0.5
} -result 1

test nulling_bench-startup {mean magnitude over the period ending 200 us after release} -body {
    set figures [bench_on_stub $root benches/ctaz_amp/nulling.sp \
        tests/cases/nulling_stub.spice $folder/startup]
    near [dict get $figures startup_uv] 225.0 1.0
} -result 1

# 20 uA of the stand-in and 1 uA sourced into IBIAS from VDD
test nulling_bench-supply {average VDD current with IBIAS counted} -body {
    set figures [bench_on_stub $root benches/ctaz_amp/nulling.sp \
        tests/cases/nulling_stub.spice $folder/supply]
    near [dict get $figures idd_ua] 21.0 0.05
} -result 1

test nulling_bench-reset {hold levels when the reset opens, each on its own net} -body {
    set figures [bench_on_stub $root benches/ctaz_amp/nulling.sp \
        tests/cases/nulling_stub.spice $folder/reset]
    list [near [dict get $figures reset_open_us] 100.005 0.002] \
         [lmap name {nh_open_v nr_open_v mh_open_v mr_open_v vrefa_v} {
             format %.3f [dict get $figures $name] }]
} -result {1 {0.701 0.712 0.723 0.734 0.745}}

test nulling_bench-dead-time {dead time at each change of phase, in its own sense} -body {
    set figures [bench_on_stub $root benches/ctaz_amp/nulling.sp \
        tests/cases/nulling_stub.spice $folder/dead]
    list [near [dict get $figures dead_fall_ns] 120.0 0.5] [near [dict get $figures dead_rise_ns] 100.0 0.5]
} -result {1 1}

test nulling_bench-no-reset {a block whose reset never opens fails the run} -body {
    bench_on_stub $root benches/ctaz_amp/nulling.sp \
        tests/cases/nulling_stub_no_reset.spice $folder/no_reset
} -returnCodes error -match glob -result {bench failed on*}

test nulling_bench-missing-cell {a stand-in without ctaz_amp fails the run} -body {
    bench_on_stub $root benches/ctaz_amp/nulling.sp \
        tests/cases/core_stub_primary.spice $folder/missing
} -returnCodes error -match glob -result {bench failed on*}

# ---------------------------------------------------------------------------
# Power-down current
# ---------------------------------------------------------------------------

# The stand-in draws 10 uA from VDD and nothing through IBIAS, which the
# pd bench leaves open.
test nulling_bench-pd {VDD current with PD asserted, in nA} -body {
    set figures [bench_on_stub $root benches/ctaz_amp/pd.sp \
        tests/cases/nulling_stub.spice $folder/pd]
    list [near [dict get $figures ipd_na] 10000.0 1.0] [format %.3f [dict get $figures rst_v]]
} -result {1 1.200}

cleanupTests
