# ---------------------------------------------------------------------------
# startup.test  start-up error against time
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul
source [file join $root tests lib command.tcl]

set scratch [file join $root build tests startup]
file mkdir $scratch
set kit {nmos 0.0039 pmos 0.0022}

proc near {value expected {relative 1e-3}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# No hold terms, wide windows and steering limits, so that a start is set
# by its raw offsets and time constants alone.
set quiet {
    sigma_m 1e-6 sigma_n 1e-6 q_inj 0.0 q_mismatch 0.0 c_replica_m 1e-6
    c_replica_n 1e-6 c_overlap 0.0 v_clock 0.0 i_leak 0.0 temp 300.0
    window_low_n 0.6 window_high_n 0.9 box_half 0.15 vrefa 0.75
    i_aux_m 1e-3 i_aux_n 1e-3 offset_limit 150e-6
    t_bias 0.0 slew_rate 1e6 slew_step 0.0 t_startup 200e-6 settle_level 0.1e-3
    reset_edges 0 samples 40 seed 1
}

# A 20 kHz clock (T/2 = 25 us), tau2 = alpha_m Cm/G4 = 5 x 1 pF / 5 uS =
# 1 us and tau1 = Cn/G5 = 1 us. The main amplifier starts at its raw
# offset of 1 mV, the nulling amplifier at 6 uV. alpha_m = alpha_n = 5 and
# A'on = 1 uS x 1 Gohm = 1000, so the main share of equation (1) is 1 mV x
# (5/5)/1000 = 1 uV and the nulling amplifier holds 6 uV/1000 = 6 nV.
set start [dict merge $quiet {
    R1 20e6 R2 0.2e6 R3 1e9 G1 25e-6 G2 5e-6 G3 500e-6 G4 5e-6 G5 1e-6
    Cm 1e-12 Cn 1e-12 Csh 10e-9 fclk 20e3 beta 1.0
    vsys_m 1e-3 vsys_n 6e-6
}]

proc nominal {values} {
    bobnul::startup::nominal $values $::kit
}

proc at {values phase times} {
    bobnul::startup::trajectory [nominal $values] $phase $times
}

# ---------------------------------------------------------------------------
# Inside the decay
# ---------------------------------------------------------------------------

# Released at the start of phase 2 (phase 0.5), so phase 2 runs from 0 to
# 25 us. The target is 6 uV + 1 uV, and at 3 tau2
#   e = 7 uV + (1000 - 7) uV x e^-3 = 7 + 49.44 = 56.44 uV.
# With tau2 doubled it would be 228.6 uV, and with the phases swapped the
# error would stay at 1 mV.
test startup-decay-inside {three tau2 into the first phase 2, by hand 56.44 uV} -body {
    near [lindex [at $start 0.5 {3e-6}] 0] 56.44e-6 0.01
} -result 1

# After one whole phase 2 of 25 us the decay is e^-25, so only the target
# of 7 uV is left.
test startup-one-phase {one phase 2 of 25 us with tau2 = 1 us} -body {
    near [lindex [at $start 0.5 {24.9e-6}] 0] 7.0e-6 0.01
} -result 1

# Released at the start of phase 1: the nulling amplifier settles first
# with tau1 = Cn/G5 = 1 us while the main error holds at 1 mV.
test startup-phase-1-first {phase 1 first leaves the main error at 1 mV} -body {
    near [lindex [at $start 0.0 {20e-6}] 0] 1e-3 1e-9
} -result 1

# Phase 1 first: by the start of phase 2 at 25 us the nulling amplifier
# holds 6 nV, so 3 us later
#   e = 1.006 uV + (1000 - 1.006) uV x e^-3 = 50.74 uV.
test startup-phase-2-after-1 {three tau2 into phase 2 after a phase 1, by hand 50.74 uV} -body {
    near [lindex [at $start 0.0 {28e-6}] 0] 50.74e-6 0.01
} -result 1

# ---------------------------------------------------------------------------
# Unequal time constants and alpha
# ---------------------------------------------------------------------------

# alpha_m = 40/10 = 4, alpha_n = 10/2 = 5, A'on = 2 uS x 250 Mohm = 500,
# tau2 = 4 x 1 pF / 10 uS = 0.4 us, tau1 = 20 pF / 2 uS = 10 us. Raw
# offsets 2 mV (main) and 1 mV (nulling), phase 1 first from release:
#   held at 25 us  2 uV + (1000 - 2) uV x e^-2.5      = 83.921 uV
#   target          83.921 uV + 2 mV x (4/5)/500       = 87.121 uV
#   at 26.2 us      87.121 + (2000 - 87.121) e^-3      = 182.357 uV
#   at 50 us        the target, 87.121 uV
# With tau1 taken from G4 (2 us) the held level is near 2 uV, with tau1
# and tau2 swapped the error at 26.2 us is near 2 mV, and with alpha_m and
# alpha_n swapped in the main share the target is 88.921 uV.
set unequal [dict merge $start {
    G1 40e-6 G2 10e-6 G4 10e-6 G5 2e-6 R3 250e6 Cm 1e-12 Cn 20e-12
    vsys_m 2e-3 vsys_n 1e-3
}]

test startup-hand-unequal {tau1 apart from tau2 and alpha_m apart from alpha_n, by hand} -body {
    set model [nominal $unequal]
    set state [bobnul::startup::advance $model 0.0 [list 2e-3 1e-3] 0.0 25e-6]
    lassign [bobnul::startup::trajectory $model 0.0 {26.2e-6 49.9e-6}] inside settled
    list [near [lindex $state 1] 83.921e-6 1e-4] [near $inside 182.357e-6 1e-4] [near $settled 87.121e-6 1e-4]
} -result {1 1 1}

test startup-hand-unequal-constants {tau1 = Cn/G5 and tau2 = alpha_m Cm/G4} -body {
    set model [nominal $unequal]
    list [format %.4g [dict get $model tau1]] [format %.4g [dict get $model tau2]]
} -result {1e-05 4e-07}

# ---------------------------------------------------------------------------
# Half period near two time constants
# ---------------------------------------------------------------------------

# fclk = 200 kHz (T = 5 us), Cm = 10 pF, alpha_m = 100/20 = 5, G4 = 40 uS,
# so tau2 = 5 x 10 pF / 40 uS = 1.25 us and T/2 = 2.5 us = 2 tau2.
# Cn = 1 pF and G5 = 8 uS give tau1 = 0.125 us, and A'on = 8 uS x 50 Mohm
# = 400. Raw offsets 1 mV and 0.4 mV. One counted edge: released at the
# start of phase 1, the reset opens at 5 us, where phase 1 begins again.
#   phase 1, 5 to 7.5 us     held 0.4 mV/400 + 399 uV e^-20 = 1.000 uV
#   target                    1 uV + 1 mV x (5/5)/400        = 3.500 uV
#   at 8.75 us (one tau2)     3.5 + 996.5 e^-1               = 370.09 uV
#   end of cycle 1, 10 us     3.5 + 996.5 e^-2 = 3.5 + 134.862 = 138.362 uV
#   phase 1, 10 to 12.5 us    held, 138.362 uV
#   end of cycle 2, 15 us     3.5 + 134.862 e^-2 = 3.5 + 18.252 = 21.752 uV
# The mean |error| over the period from 10 us to 15 us is half of 138.362
# uV plus half of the mean of phase 2, 3.5 + 134.862 x (1 - e^-2)/2 =
# 61.805 uV, so 100.083 uV. Half a period alone would give 138.362 uV or
# 61.805 uV.
set fast [dict merge $start {
    G1 100e-6 G2 20e-6 G4 40e-6 G5 8e-6 R3 50e6 Cm 10e-12 Cn 1e-12 fclk 200e3
    vsys_m 1e-3 vsys_n 0.4e-3 reset_edges 1 t_startup 15e-6
}]

test startup-carried-residual {the residual carried over two cycles at T/2 = 2 tau2, by hand} -body {
    set errors [at $fast 0.0 {4.9e-6 8.75e-6 10e-6 12.4e-6 15e-6}]
    lmap value $errors { format %.3f [expr {1e6 * $value}] }
} -result {1000.000 370.092 138.362 138.362 21.752}

test startup-carried-figure {the figure over the whole period, by hand 100.083 uV} -body {
    lassign [bobnul::startup::figure [nominal $fast] 0.0 15e-6] mean largest
    list [near $mean 100.083e-6 1e-4] [near $largest 138.362e-6 1e-4]
} -result {1 1}

# The same start with every offset negative: the figure is the mean of
# |error|, not of the signed error.
test startup-carried-figure-negative {a negative error counts by its size} -body {
    set values [dict merge $fast {vsys_m -1e-3 vsys_n -0.4e-3}]
    lassign [bobnul::startup::figure [nominal $values] 0.0 15e-6] mean largest
    near $mean 100.083e-6 1e-4
} -result 1

test startup-carried-warning {a half period below 3 tau2 is named} -body {
    set result [bobnul::startup::predict [dict merge $fast {samples 2}] $kit]
    lsearch -inline -all [dict get $result warnings] {*tau2*}
} -result {{T/2 = 2.5 us is below 3 tau2 = 3.75 us, so each phase leaves a residual that is carried to the next}}

# tau2 just below and just above T/6
foreach {name cm count} {inside 16.6664e-12 0 past 16.6670e-12 1} {
    test startup-warning-$name "the warning just $name 3 tau2 = T/2" -body {
        set values [dict merge $fast {G4 100e-6 samples 2}]
        dict set values Cm $cm
        llength [lsearch -all [dict get [bobnul::startup::predict $values $kit] warnings] {*tau2*}]
    } -result $count
}

# ---------------------------------------------------------------------------
# Leakage droop
# ---------------------------------------------------------------------------

# 10 pA on Cm = 1 pF with alpha_m = 5 droops 10 pA/(5 x 1 pF) = 2 V/s, so
# 50 uV over a phase 1 of 25 us, upwards, which is the leakage term of the
# offset module. Cn droops 2 V/s too (alpha_n = 5) in phase 2.
test startup-droop-main {Cm droops upwards over phase 1 by the leakage term} -body {
    set model [nominal [dict merge $start {i_leak 10e-12}]]
    lassign [bobnul::startup::trajectory $model 0.0 {150e-6 174.99e-6}] first last
    format %.2f [expr {1e6 * ($last - $first)}]
} -result 49.98

test startup-droop-nulling {Cn droops upwards over phase 2} -body {
    set model [nominal [dict merge $start {i_leak 10e-12}]]
    set state [bobnul::startup::advance $model 0.0 [list 0.0 0.0] 0.0 25e-6]
    set after [bobnul::startup::advance $model 0.0 $state 25e-6 50e-6]
    format %.2f [expr {1e6 * ([lindex $after 1] - [lindex $state 1])}]
} -result 50.00

# ---------------------------------------------------------------------------
# Release and reset
# ---------------------------------------------------------------------------

# Two counted edges at 20 kHz: released at the start of phase 1, the reset
# opens 100 us later; released a quarter period in, 87.5 us later.
test startup-reset-opening {the reset opens at the counted start of phase 1} -body {
    set model [nominal [dict merge $start {reset_edges 2}]]
    list [format %.4g [bobnul::startup::opening $model 0.0]] [format %.4g [bobnul::startup::opening $model 0.25]] \
         [format %.4g [bobnul::startup::opening [nominal $start] 0.25]]
} -result {0.0001 8.75e-05 0}

test startup-reset-held {the error holds at the raw offset until the reset opens} -body {
    set model [nominal [dict merge $start {reset_edges 2}]]
    lmap value [bobnul::startup::trajectory $model 0.0 {99.9e-6 128e-6}] { format %.4g [expr {1e6 * $value}] }
} -result {1000 50.74}

# Main offset 0 and nulling offset 5 mV with tau2 = 20 us (Cm = 20 pF):
# released in phase 2, the first phase 2 pulls the main error towards the
# unnulled 5 mV, and three more phases 2 do not bring it back by 200 us.
# Released in phase 1, the nulling amplifier nulls itself first. So the
# worst release phase lies in the second half of the period.
test startup-release-second-half {the worst release phase is searched over the whole period} -body {
    set values [dict merge $start {Cm 20e-12 vsys_m 0.0 vsys_n 5e-3}]
    lassign [bobnul::startup::release [nominal $values] 200e-6] phase figure largest
    set early 0.0
    foreach first {0.0 0.125 0.25 0.375} {
        set early [expr {max($early, [lindex [bobnul::startup::figure [nominal $values] $first 200e-6] 0])}]
    }
    list [expr {$phase >= 0.5}] [expr {$figure > 10.0 * $early}] [format %.4f $phase]
} -result {1 1 0.5000}

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

# Settled long before 200 us and without leakage, every sample's figure is
# the size of its own residual, the sum of its sampled terms.
test startup-samples-residual {each sample settles to its own residual, sign kept} -body {
    set values [dict merge $start {sigma_m 1.5e-3 sigma_n 1e-3 vsys_m 3e-3 vsys_n -0.5e-3
        q_inj 0.1e-15 q_mismatch 0.1 c_replica_m 1.001e-12 c_replica_n 1.001e-12 samples 8}]
    set result [bobnul::startup::predict $values $kit]
    set checks {}
    set signs {}
    foreach row [dict get $result rows] {
        lassign $row index main nulling residual phase figure largest
        lappend checks [near $figure [expr {abs($residual)}] 1e-6]
        lappend signs [expr {$residual > 0}]
    }
    list [lsort -unique $checks] [lsort -unique $signs]
} -result {1 {0 1}}

test startup-samples-worst {the row's figure is the worst sample, with the mean beside it} -body {
    set values [dict merge $start {sigma_m 1.5e-3 sigma_n 1e-3 samples 8}]
    set result [bobnul::startup::predict $values $kit]
    set figures [lmap row [dict get $result rows] { lindex $row 5 }]
    set mean [expr {[tcl::mathop::+ {*}$figures] / 8.0}]
    list [expr {[dict get $result figure] == [tcl::mathfunc::max {*}$figures]}] \
         [near [dict get $result mean] $mean 1e-12] [dict get $result seed] \
         [expr {[dict get $result largest] >= (1.0 - 1e-12) * [dict get $result figure]}]
} -result {1 1 1 1}

test startup-samples-seed {another seed draws other samples} -body {
    set values [dict merge $start {sigma_m 1.5e-3 sigma_n 1e-3 samples 4}]
    expr {[dict get [bobnul::startup::predict $values $kit] rows]
        ne [dict get [bobnul::startup::predict [dict replace $values seed 2] $kit] rows]}
} -result 1

test startup-worst-order {the worst release phase, in both orders} -body {
    list [bobnul::startup::worst {0.0 1e-6 0.5 2e-6}] [bobnul::startup::worst {0.5 2e-6 0.0 1e-6}]
} -result {{0.5 2e-6} {0.5 2e-6}}

test startup-worst-tie {equal figures: the first wins} -body {
    list [bobnul::startup::worst {3 1e-6 5 1e-6}] [bobnul::startup::worst {5 1e-6 3 1e-6}]
} -result {{3 1e-6} {5 1e-6}}

# ---------------------------------------------------------------------------
# Settling and slew
# ---------------------------------------------------------------------------

# Below 0.1 mV: tau2 ln((1000 - 7)/(100 - 7)) = 2.368 us, on a grid of
# T/256 = 195 ns, so 2.34 us to 2.57 us.
test startup-settle {the time to fall below 0.1 mV} -body {
    set time [bobnul::startup::settle_time [nominal $start] 0.5 0.1e-3 100e-6]
    expr {$time >= 2.34e-6 && $time <= 2.57e-6}
} -result 1

test startup-settle-never {a level below the residual is not reached} -body {
    bobnul::startup::settle_time [nominal $start] 0.5 1e-9 100e-6
} -result {}

# Long after the decay the error is the target of equation (1): the
# nulling amplifier's 6 nV plus the main share of 1 uV.
test startup-figure-settled {the figure at 200 us is the residual} -body {
    near [lindex [bobnul::startup::figure [nominal $start] 0.5 200e-6] 0] 1.006e-6 0.01
} -result 1

# Slew of 0.6 V at 0.6 V/us after 2 us of bias: the output error is
# 0.6 V until 2 us, 0.3 V at 2.5 us, and the held 1 mV at 3 us.
test startup-slew {bias time and slew come before the decay} -body {
    set values [dict merge $start {t_bias 2e-6 slew_rate 6e5 slew_step 0.6}]
    lmap value [at $values 0.0 {1e-6 2.5e-6 3e-6}] { format %.4g $value }
} -result {0.601 0.301 0.001}

# The decay waits for the slew: 3 us of bias and slew, then phase 2 from
# release at 0.5, so at 6 us the error is 7 + 993 e^-3 uV = 56.44 uV.
test startup-slew-delays-decay {the loops start when bias and slew end} -body {
    set values [dict merge $start {t_bias 2e-6 slew_rate 6e5 slew_step 0.6}]
    near [lindex [at $values 0.5 {6e-6}] 0] 56.44e-6 0.01
} -result 1

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test startup-clock-slow {a clock whose period is longer than t_startup} -body {
    bobnul::startup::setup [dict replace $start fclk 1e3] $kit
} -returnCodes error -result {bobnul: fclk = '1e3': its period of 1000 us is longer than t_startup (200 us), so the start-up figure has no whole period}

# 2000 periods of 20 kHz are 100 ms; a longer start is refused rather
# than run.
test startup-periods-inside {a start of exactly 2000 clock periods is accepted} -body {
    dict get [bobnul::startup::setup [dict replace $start t_startup 0.1] $kit] period
} -result 5e-5

test startup-periods-past {a start just past 2000 clock periods is refused} -body {
    bobnul::startup::setup [dict replace $start t_startup 0.10001] $kit
} -returnCodes error -result {bobnul: t_startup = '0.10001': longer than 2000 clock periods of fclk (2e+04 Hz)}

test startup-missing-key {a start without slew_rate} -body {
    bobnul::startup::setup [dict remove $start slew_rate] $kit
} -returnCodes error -result {bobnul: slew_rate = '': missing}

test startup-edges-fraction {a count of edges that is not whole} -body {
    bobnul::startup::setup [dict replace $start reset_edges 1.5] $kit
} -returnCodes error -result {bobnul: reset_edges = '1.5': must be a whole number}

test startup-times-order {times that do not ascend} -body {
    bobnul::startup::trajectory [nominal $start] 0.5 {2e-6 1e-6}
} -returnCodes error -result {bobnul: startup times must ascend}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

set baseline [file join $root doc examples baseline.txt]

test startup-command-baseline {predict startup on the baseline example} -body {
    lassign [bobnul_run $scratch predict startup $baseline] code output error
    list $code [regexp -line {^startup  = \S+ uV  worst of 40 samples, sample \d+ at release phase} $output] \
         [regexp -line {^tau2     = 1\.029 us  alpha_m Cm/G4$} $output] \
         [regexp -line {^samples  = 40  drawn with seed 1 } $output] $error
} -result {0 1 1 1 {}}

test startup-command-slow-clock {a 1 kHz clock blames fclk, as given} -body {
    set path [text_variant $baseline $scratch/slow.txt {^fclk .*$} {fclk = 1kHz}]
    bobnul_run $scratch predict startup $path
} -result {1 {} {bobnul: fclk = '1kHz': its period of 1000 us is longer than t_startup (200 us), so the start-up figure has no whole period}}

# The texts of one command's file do not reach a later call.
test startup-command-given-cleared {a value as given is forgotten after the command} -body {
    set path [text_variant $baseline $scratch/slow2.txt {^fclk .*$} {fclk = 1kHz}]
    bobnul::cli::main [list predict startup $path]
    bobnul::startup::setup [dict replace $start fclk 1e3] $kit
} -returnCodes error -match glob -result {bobnul: fclk = '1e3': *}

# Every figure of the report against the result it was printed from.
test startup-report-units {each printed figure carries its unit factor} -body {
    set values [dict merge $fast {sigma_m 0.2e-3 sigma_n 0.1e-3 samples 3 reset_edges 2 t_startup 40e-6}]
    set result [bobnul::startup::predict $values $kit]
    set text [bobnul::startup::report $result]
    set model [dict get $result model]
    set checks {}
    regexp -line {^tau1     = (\S+) us} $text -> tau1
    regexp -line {^tau2     = (\S+) us} $text -> tau2
    regexp -line {^t_start  = (\S+) us} $text -> t_start
    regexp -line {^t_open   = (\S+) us to (\S+) us} $text -> open_early open_late
    lappend checks [near $tau1 [expr {1e6 * [dict get $model tau1]}]] [near $tau2 [expr {1e6 * [dict get $model tau2]}]] \
        [expr {$t_start == 1e6 * [dict get $model t_start]}] [near $open_early 5.0] [near $open_late 10.0]
    foreach row [dict get $result rows] {
        lassign $row index main nulling residual phase figure largest
        regexp -line "^$index\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\$" $text -> a b c d e f
        lappend checks [near $a [expr {1e3 * $main}]] [near $b [expr {1e3 * $nulling}]] \
            [near $c [expr {1e6 * $residual}]] [near $e [expr {1e6 * $figure}]] [near $f [expr {1e6 * $largest}]]
    }
    regexp -line {^startup  = (\S+) uV .* ending at (\S+) us} $text -> figure end
    regexp -line {^mean     = (\S+) uV} $text -> mean
    regexp -line {^largest  = (\S+) uV} $text -> largest
    regexp -line {^settle   = (\S+) us  to below (\S+) uV} $text -> settle level
    lappend checks [near $figure [expr {1e6 * [dict get $result figure]}]] [near $end 40.0] \
        [near $mean [expr {1e6 * [dict get $result mean]}]] [near $largest [expr {1e6 * [dict get $result largest]}]] \
        [near $settle [expr {1e6 * [dict get $result settle]}]] [near $level 100.0]
    list [llength $checks] [lsort -unique $checks]
} -result {26 1}

# ---------------------------------------------------------------------------
# Work bounded by count
# ---------------------------------------------------------------------------

# Second method: every phase from release stepped one by one, then point
# to point, with the phase taken from the parity of the half period.
proc reference_walk {model phase times} {
    set period [dict get $model period]
    set begin [expr {max([dict get $model t_start], [bobnul::startup::opening $model $phase])}]
    set error [dict get $model main]
    set held [dict get $model nulling]
    set t 0.0
    set errors {}
    foreach time $times {
        if {$t < $begin} { set t [expr {min($time, $begin)}] }
        while {$t < $time} {
            set half [expr {entier(floor(($t / $period + $phase) * 2.0 + 1e-9))}]
            set stop [expr {min($time, (($half + 1) * 0.5 - $phase) * $period)}]
            set span [expr {$stop - $t}]
            if {$half % 2 == 0} {
                set final [dict get $model held_n]
                set held [expr {$final + ($held - $final) * exp(-$span / [dict get $model tau1])}]
                set error [expr {$error + [dict get $model droop_m] * $span}]
            } else {
                set target [expr {$held + [dict get $model residual]}]
                set error [expr {$target + ($error - $target) * exp(-$span / [dict get $model tau2])}]
                set held [expr {$held + [dict get $model droop_n] * $span}]
            }
            set t $stop
        }
        lappend errors [expr {$error + [bobnul::startup::slewing $model $time]}]
    }
    return $errors
}

proc reference_figure {model phase t_startup} {
    set period [dict get $model period]
    set times {}
    for {set index 0} {$index < 256} {incr index} {
        lappend times [expr {$t_startup - $period + ($index + 0.5) * $period / 256}]
    }
    set sum 0.0
    foreach value [reference_walk $model $phase $times] { set sum [expr {$sum + abs($value)}] }
    expr {$sum / 256}
}

proc reference_settle {model phase level t_end} {
    set step [expr {[dict get $model period] / 256}]
    set times {}
    for {set index 0} {$index * $step <= $t_end * (1.0 + 1e-12)} {incr index} { lappend times [expr {$index * $step}] }
    set last ""
    foreach time $times value [reference_walk $model $phase $times] {
        if {abs($value) >= $level} { set last $time }
    }
    if {$last eq ""} { return 0.0 }
    if {$last >= [lindex $times end]} { return "" }
    expr {$last + $step}
}

# The model of one drawn sample of a parameter file.
proc drawn {values index} {
    set coefficients [bobnul::offset::coefficients $values $::kit]
    set draws [bobnul::offset::draw [bobnul::offset::terms $values $coefficients] \
        [expr {entier([dict get $values seed])}] $index]
    bobnul::startup::sample [bobnul::startup::setup $values $coefficients] [lindex $draws end]
}

proc parameters {path} {
    set table [dict merge $bobnul::fourport::keys $bobnul::offset::keys $bobnul::startup::keys]
    bobnul::cli::read_parameters $path $table
}

# The most work one predict may take: per sample and release phase the
# points of one period, the phases between them and a few more, and the
# products of the period's map by squaring; the settle time walks two
# phases a period and bisects twice.
proc work_bound {values} {
    set samples [dict get $values samples]
    set periods [expr {entier(ceil([dict get $values t_startup] * [dict get $values fclk]))}]
    set bits [expr {entier(ceil(log($periods + 1) / log(2)))}]
    dict create \
        phases   [expr {$samples * 16 * (256 + 8) + 2 * $periods + 4}] \
        products [expr {$samples * 16 * (2 * $bits + 1)}] \
        points   [expr {$samples * 16 * 256 + 2 * (2 * $periods + 4) + 64}]
}

proc within {work bound} {
    lmap key {phases products points} { expr {[dict get $work $key] <= [dict get $bound $key]} }
}

# 10 MHz gives 2000 periods to t_startup and took 12.5 s when every phase
# was stepped.
set fast_file [text_variant $baseline $scratch/fast.txt {^fclk .*$} {fclk = 10MHz}]
set many_file [text_variant $baseline $scratch/many.txt {^samples .*$} {samples = 1000}]

test startup-power {a map to the power 0, 1 and 13 against repeated composition} -body {
    set map {0.5 0.25 1e-3 0.125 0.75 -2e-3}
    set repeated {1.0 0.0 0.0 0.0 1.0 0.0}
    set checks {}
    for {set count 1} {$count <= 13} {incr count} {
        set repeated [bobnul::startup::compose $map $repeated]
        if {$count in {1 13}} {
            foreach a [bobnul::startup::power $map $count] b $repeated { lappend checks [near $a $b 1e-12] }
        }
    }
    list [bobnul::startup::power $map 0] [lsort -unique $checks]
} -result {{1.0 0.0 0.0 0.0 1.0 0.0} 1}

# Over 1999.3 periods released a third of the way into a period, so the
# jump starts and ends inside a phase.
test startup-advance-jump {whole periods by squaring against every phase stepped} -body {
    set model [drawn [parameters $fast_file] 13]
    set checks {}
    foreach phase {0.0 0.33 0.5625 0.9375} {
        set end [expr {1999.3 * [dict get $model period]}]
        set jumped [bobnul::startup::advance $model $phase [list [dict get $model main] [dict get $model nulling]] 0.0 $end]
        lappend checks [near [lindex $jumped 0] [lindex [reference_walk $model $phase [list $end]] 0] 1e-9]
    }
    lsort -unique $checks
} -result 1

test startup-fast-clock {10 MHz: the figure and settle time against every phase stepped} -body {
    set values [parameters $fast_file]
    set result [bobnul::startup::predict $values $kit]
    set model [drawn $values [dict get $result worst_sample]]
    set phase [dict get $result worst_phase]
    list [dict get $result worst_sample] $phase [format %.4f [expr {1e6 * [dict get $result figure]}]] \
        [near [dict get $result figure] [reference_figure $model $phase 200e-6] 1e-9] \
        [near [dict get $result settle] [reference_settle $model $phase 1e-3 200e-6] 1e-9] \
        [within [dict get $result work] [work_bound $values]]
} -result {13 0.625 48.9587 1 1 {1 1 1}}

test startup-many-samples {1000 samples: the figure against every phase stepped} -body {
    set values [parameters $many_file]
    set result [bobnul::startup::predict $values $kit]
    set model [drawn $values [dict get $result worst_sample]]
    set phase [dict get $result worst_phase]
    list [dict get $result worst_sample] $phase [format %.4f [expr {1e6 * [dict get $result figure]}]] \
        [near [dict get $result figure] [reference_figure $model $phase 200e-6] 1e-9] \
        [near [dict get $result settle] [reference_settle $model $phase 1e-3 200e-6] 1e-9] \
        [within [dict get $result work] [work_bound $values]]
} -result {932 0.5625 60.8107 1 1 {1 1 1}}

# The baseline as documented: 49.1339 uV from sample 13 at release phase
# 0.5625, settled below 1 mV at 97.85 us.
test startup-baseline-figures {the baseline figure, mean and settle time} -body {
    set values [parameters $baseline]
    set result [bobnul::startup::predict $values $kit]
    set model [drawn $values 13]
    list [dict get $result worst_sample] [dict get $result worst_phase] \
        [format %.4f [expr {1e6 * [dict get $result figure]}]] [format %.4f [expr {1e6 * [dict get $result mean]}]] \
        [format %.4g [expr {1e6 * [dict get $result settle]}]] \
        [near [dict get $result figure] [reference_figure $model 0.5625 200e-6] 1e-9]
} -result {13 0.5625 49.1339 16.5944 97.85 1}

# The old count stepped every phase of every release: 40 x 16 x 4000
# phases at 10 MHz. The bound of the work is below a tenth of that.
test startup-work-fast {the work at 10 MHz by count} -body {
    set values [parameters $fast_file]
    set work [dict get [bobnul::startup::predict $values $kit] work]
    list [within $work [work_bound $values]] [expr {[dict get $work phases] < 40 * 16 * 4000 / 10}]
} -result {{1 1 1} 1}

test startup-work-bound-past {one phase too many is past the bound} -body {
    set values [parameters $baseline]
    set work [dict get [bobnul::startup::predict $values $kit] work]
    set bound [work_bound $values]
    dict set bound phases [expr {[dict get $work phases] - 1}]
    within $work $bound
} -result {0 1 1}

# Slew of 0.6 V at 0.6 V/us from 2 us, the reset open from 100 us and a
# main offset of -2 mV: below 1 mV the output stays at -2 mV from the end
# of the slew until the loops start, so the settle time lies after
# 100 us; below 0.5 V it is left during the slew at 2.163 us, which is
# the grid point 2.344 us (12 steps of 195.3 ns).
test startup-settle-before-loops {settle with the slew and a held negative offset} -body {
    set values [dict merge $start {t_bias 2e-6 slew_rate 6e5 slew_step 0.6 reset_edges 2 vsys_m -2e-3}]
    set model [nominal $values]
    set checks {}
    foreach phase {0.0 0.5} level {1e-3 0.1e-3} {
        lappend checks [near [bobnul::startup::settle_time $model $phase $level 200e-6] \
            [reference_settle $model $phase $level 200e-6] 1e-9]
    }
    list $checks [expr {[bobnul::startup::settle_time $model 0.0 1e-3 200e-6] > 100e-6}] \
        [format %.4g [expr {1e6 * [bobnul::startup::settle_time $model 0.0 0.5 200e-6]}]]
} -result {{1 1} 1 2.344}

# With +1 mV held the output falls below 0.5 V once the slew has less
# than 0.499 V left, at 2.168 us, so again at the grid point 2.344 us.
test startup-settle-slew-only {a level above the held offset is left during the slew} -body {
    set values [dict merge $start {t_bias 2e-6 slew_rate 6e5 slew_step 0.6 reset_edges 2}]
    set model [nominal $values]
    list [format %.4g [expr {1e6 * [bobnul::startup::settle_time $model 0.0 0.5 200e-6]}]] \
        [near [bobnul::startup::settle_time $model 0.0 0.5 200e-6] [reference_settle $model 0.0 0.5 200e-6] 1e-9]
} -result {2.344 1}

# 10 pA on 1 pF droops the held main error by 50 uV over every phase 1,
# so it rises through 30 uV late in each phase 1 and the start never
# stays below that level by 200 us: a phase that ends above the level
# while it began below is the last one to count. Ended at 160 us instead,
# phase 2 takes the 51 uV at 150 us towards 1 uV with tau2 = 1 us and
# passes 30 uV after ln(50/29) us = 0.545 us, so the last grid point
# above is 770 steps of 0.1953 us (150.39 us) and the start settles at
# 150.59 us.
test startup-settle-droop-rises {a level crossed upwards by the droop is never settled} -body {
    set model [nominal [dict merge $start {i_leak 10e-12}]]
    list [bobnul::startup::settle_time $model 0.5 30e-6 200e-6] [reference_settle $model 0.5 30e-6 200e-6] \
        [format %.5g [expr {1e6 * [bobnul::startup::settle_time $model 0.5 30e-6 160e-6]}]]
} -result {{} {} 150.59}

test startup-last-true {the bisection at each end and inside} -body {
    set run [list apply {{limit index} { expr {$index <= $limit} }}]
    list [bobnul::startup::last_true [linsert $run end 0] 0 9] [bobnul::startup::last_true [linsert $run end 4] 0 9] \
         [bobnul::startup::last_true [linsert $run end 9] 0 9] [bobnul::startup::last_true [linsert $run end 3] 3 3]
} -result {0 4 9 3}

test startup-samples-inside {1000 samples, the stated bound, are accepted} -body {
    dict get [bobnul::startup::setup [dict replace $start samples 1000] $kit] period
} -result 5e-5

test startup-samples-past {1001 samples are refused with the key and value} -body {
    set path [text_variant $baseline $scratch/past.txt {^samples .*$} {samples = 1001}]
    bobnul_run $scratch predict startup $path
} -result {1 {} {bobnul: samples = '1001': above 1000}}

# The target of phase 2 moves with the droop of Cn. Taken point by point
# the main error follows it, but a phase taken whole settles towards the
# level Cn held at its start, so the error entering the last period
# misses the droop of the phase 2 before it. With 10 pA on 1 pF
# (50 uV a half period) the second method, carried on 15 points for each
# point of the grid from release, gives 51.0 uV where the model gives
# 25.9 uV. A listed miss until the phase map carries the droop.
proc fine_figure {model phase split} {
    set period [dict get $model period]
    set step [expr {$period / 256.0 / $split}]
    set times {}
    for {set index 0} {$index < 1024 * $split} {incr index} { lappend times [expr {($index + 0.5) * $step}] }
    set values [reference_walk $model $phase $times]
    set sum 0.0
    for {set point 0} {$point < 256} {incr point} {
        set sum [expr {$sum + abs([lindex $values [expr {(768 + $point) * $split + ($split - 1) / 2}]])}]
    }
    expr {$sum / 256}
}

test startup-droop-carried {the droop of Cn in phase 2 reaches the main error} -body {
    set model [nominal [dict merge $start {i_leak 10e-12}]]
    near [lindex [bobnul::startup::figure $model 0.0 200e-6] 0] [fine_figure $model 0.0 15] 0.05
} -result 1

cleanupTests
