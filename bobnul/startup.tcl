# ---------------------------------------------------------------------------
# startup.tcl  error against time after power-down is released
# ---------------------------------------------------------------------------

namespace eval bobnul::startup {
    namespace path ::bobnul

    # key, then dimension, lower and upper bound
    variable keys {
        t_bias        {s     0       1e-3}
        slew_rate     {V/s   1e3     1e10}
        slew_step     {V     0       5.0}
        t_startup     {s     1e-6    1.0}
        settle_level  {V     1e-9    1.0}
    }
    variable needed   {t_bias slew_rate slew_step t_startup settle_level}
    variable fourport {R1 R2 R3 G1 G2 G3 G4 G5 Cm Cn Csh fclk beta}

    # samples of each clock period, release phases tried, and the most
    # clock periods a start may span, which bounds the work by count
    variable samples 512
    variable phases  16
    variable periods 2000
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Constants of one start: both hold capacitors start at VREFA, so each
# amplifier starts from its full raw offset, taken as |V_sys| + 6 sigma.
proc bobnul::startup::setup {values {coefficients {}}} {
    variable keys
    variable needed
    variable fourport
    variable periods
    bobnul::fourport::check $values $fourport
    check_table $keys $values $needed
    check_table $bobnul::offset::keys $values {vsys_m vsys_n i_leak}
    if {[dict get $values t_startup] * [dict get $values fclk] > $periods} {
        refuse t_startup [dict get $values t_startup] "longer than $periods clock periods"
    }
    set gains [bobnul::fourport::gains $values]
    set sigmas $bobnul::offset::sigmas
    set main    [expr {abs([dict get $values vsys_m])
        + $sigmas * [dict get [bobnul::offset::raw_sigma $values m $coefficients] total]}]
    set nulling [expr {abs([dict get $values vsys_n])
        + $sigmas * [dict get [bobnul::offset::raw_sigma $values n $coefficients] total]}]
    dict with values {}
    set alpha_m [dict get $gains alpha_m]
    set alpha_n [dict get $gains alpha_n]
    set gain_aux [dict get $gains A'_on]
    dict create \
        period   [expr {1.0 / $fclk}] \
        tau1     [expr {$Cn / $G5}] \
        tau2     [expr {$alpha_m * $Cm / $G4}] \
        main     $main \
        nulling  $nulling \
        held_n   [expr {$nulling / (1.0 + $gain_aux)}] \
        residual [expr {$main * $alpha_m / ($alpha_n * $gain_aux)}] \
        droop_m  [expr {$i_leak / ($alpha_m * $Cm)}] \
        droop_n  [expr {$i_leak / ($alpha_n * $Cn)}] \
        t_bias   $t_bias \
        t_start  [expr {$t_bias + $slew_step / $slew_rate}] \
        slew     $slew_step \
        rate     $slew_rate
}

# Phase 1 or 2 just after time t, for a release at the fraction phase of
# the clock period; phase 1 fills the first half of each period.
proc bobnul::startup::phase_at {model phase t} {
    set position [expr {fmod($t / [dict get $model period] + $phase, 1.0)}]
    expr {$position < 0.5 ? 1 : 2}
}

# The next phase edge after time t.
proc bobnul::startup::next_edge {model phase t} {
    set half [expr {0.5 * [dict get $model period]}]
    set count [expr {floor(($t / [dict get $model period] + $phase) * 2.0 + 1e-9) + 1.0}]
    expr {($count * 0.5 - $phase) * [dict get $model period]}
}

# Advances {error held} from t0 to t1. In phase 1 the nulling amplifier
# settles onto Cn with tau1 = Cn/G5 while Cm droops; in phase 2 the main
# error decays with tau2 = alpha_m Cm/G4 towards the nulling amplifier's
# residual and the finite-gain term of equation (1), while Cn droops.
proc bobnul::startup::advance {model phase state t0 t1} {
    lassign $state error held
    set t $t0
    while {$t < $t1} {
        set stop $t1
        if {$t < [dict get $model t_start]} {
            set stop [expr {min($t1, [dict get $model t_start])}]
            set t $stop
            continue
        }
        set stop [expr {min($t1, [next_edge $model $phase $t])}]
        set span [expr {$stop - $t}]
        if {[phase_at $model $phase [expr {$t + 0.5 * $span}]] == 1} {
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
    list $error $held
}

# The output error at each time of an ascending list: the held error plus
# what the output has still to slew.
proc bobnul::startup::trajectory {model phase times} {
    set state [list [dict get $model main] [dict get $model nulling]]
    set t 0.0
    set errors {}
    foreach time $times {
        if {$time < $t} { error "bobnul: startup times must ascend" }
        set state [advance $model $phase $state $t $time]
        set t $time
        set slewing [dict get $model slew]
        if {$time >= [dict get $model t_bias]} {
            set slewing [expr {max(0.0, $slewing - [dict get $model rate] * ($time - [dict get $model t_bias]))}]
        }
        lappend errors [expr {[lindex $state 0] + $slewing}]
    }
    return $errors
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# The start-up figure: the mean of |error| over the clock period that ends
# at t_startup, by the midpoint rule.
proc bobnul::startup::figure {model phase t_startup} {
    variable samples
    set period [dict get $model period]
    set first [expr {$t_startup - $period}]
    if {$first < 0} { refuse t_startup $t_startup "shorter than one clock period" }
    set times {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend times [expr {$first + ($index + 0.5) * $period / $samples}]
    }
    set sum 0.0
    foreach value [trajectory $model $phase $times] { set sum [expr {$sum + abs($value)}] }
    expr {$sum / $samples}
}

# The first time after which |error| stays below level up to t_end, or
# an empty string when it does not get there.
proc bobnul::startup::settle_time {model phase level t_end} {
    variable samples
    set step [expr {[dict get $model period] / $samples}]
    set times {}
    for {set t 0.0} {$t <= $t_end} {set t [expr {$t + $step}]} { lappend times $t }
    set last ""
    foreach time $times value [trajectory $model $phase $times] {
        if {abs($value) >= $level} { set last $time }
    }
    if {$last eq ""} { return 0.0 }
    if {$last >= [lindex $times end]} { return "" }
    expr {$last + $step}
}

# The worst of a list {phase figure ...}: the largest figure, the first of
# equal figures.
proc bobnul::startup::worst {figures} {
    set worst ""
    foreach {phase figure} $figures {
        if {$worst eq "" || $figure > [lindex $worst 1]} { set worst [list $phase $figure] }
    }
    return $worst
}

proc bobnul::startup::predict {values {coefficients {}}} {
    variable phases
    set model [setup $values $coefficients]
    set t_startup [dict get $values t_startup]
    set figures {}
    for {set index 0} {$index < $phases} {incr index} {
        set phase [expr {double($index) / $phases}]
        lappend figures $phase [finite_result startup [figure $model $phase $t_startup]]
    }
    lassign [worst $figures] phase figure
    dict create model $model figures $figures worst_phase $phase figure $figure \
        settle [settle_time $model $phase [dict get $values settle_level] $t_startup] \
        level [dict get $values settle_level] t_startup $t_startup
}

proc bobnul::startup::report {result} {
    set model [dict get $result model]
    set lines {}
    lappend lines [format "start    = %.4g mV main, %.4g mV nulling  |V_sys| + 6 sigma" \
        [expr {1e3 * [dict get $model main]}] [expr {1e3 * [dict get $model nulling]}]]
    lappend lines [format "tau1     = %.4g us  Cn/G5" [expr {1e6 * [dict get $model tau1]}]]
    lappend lines [format "tau2     = %.4g us  alpha_m Cm/G4" [expr {1e6 * [dict get $model tau2]}]]
    lappend lines [format "t_start  = %.4g us  bias and slew" [expr {1e6 * [dict get $model t_start]}]]
    lappend lines [format "%-8s %s" phase "startup (uV)"]
    foreach {phase figure} [dict get $result figures] {
        lappend lines [format "%-8.4f %.4f" $phase [expr {1e6 * $figure}]]
    }
    lappend lines [format "startup  = %.4f uV  worst release phase %.4f of the period, mean |error| over the period ending at %.4g us" \
        [expr {1e6 * [dict get $result figure]}] [dict get $result worst_phase] \
        [expr {1e6 * [dict get $result t_startup]}]]
    set settle [dict get $result settle]
    if {$settle eq ""} {
        lappend lines [format "settle   = not below %.4g uV by %.4g us" \
            [expr {1e6 * [dict get $result level]}] [expr {1e6 * [dict get $result t_startup]}]]
    } else {
        lappend lines [format "settle   = %.4g us  to below %.4g uV at the worst release phase" \
            [expr {1e6 * $settle}] [expr {1e6 * [dict get $result level]}]]
    }
    join $lines \n
}
