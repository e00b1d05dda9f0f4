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
        reset_edges   {1     0       1000}
        samples       {1     1       1000}
        seed          {1     1       2147483646}
    }
    variable needed {t_bias slew_rate slew_step t_startup settle_level reset_edges samples seed}
    variable fourport {R1 R2 R3 G1 G2 G3 G4 G5 Cm Cn Csh fclk beta}

    # points of each clock period, release phases tried, and the most
    # clock periods a start may span, which bounds the work by count
    variable points  256
    variable phases  16
    variable periods 2000

    # a phase shorter than this many time constants leaves a residual
    variable settled 3.0

    # phases worked out, map products and points evaluated by one predict
    variable work [dict create phases 0 products 0 points 0]
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

proc bobnul::startup::whole {key value} {
    if {$value != floor($value)} { refuse $key $value "must be a whole number" }
    expr {entier($value)}
}

# Constants of one start, common to every sample: the clock, the time
# constants, bias and slew, and the instant the reset opens.
proc bobnul::startup::setup {values {coefficients {}}} {
    variable keys
    variable needed
    variable fourport
    variable periods
    bobnul::fourport::check $values $fourport
    check_table $keys $values $needed
    set fclk [dict get $values fclk]
    set t_startup [dict get $values t_startup]
    if {1.0 / $fclk > $t_startup} {
        refuse fclk $fclk [format "its period of %.4g us is longer than t_startup (%.4g us), so the start-up figure has no whole period" \
            [expr {1e6 / $fclk}] [expr {1e6 * $t_startup}]]
    }
    if {$t_startup * $fclk > $periods} {
        refuse t_startup $t_startup [format "longer than %d clock periods of fclk (%.4g Hz)" $periods $fclk]
    }
    set edges [whole reset_edges [dict get $values reset_edges]]
    whole samples [dict get $values samples]
    whole seed [dict get $values seed]
    set gains [bobnul::fourport::gains $values]
    dict with values {}
    set alpha_m [dict get $gains alpha_m]
    set alpha_n [dict get $gains alpha_n]
    set model [dict create \
        period   [expr {1.0 / $fclk}] \
        tau1     [expr {$Cn / $G5}] \
        tau2     [expr {$alpha_m * $Cm / $G4}] \
        ratio    [expr {$alpha_m / ($alpha_n * [dict get $gains A'_on])}] \
        gain_aux [dict get $gains A'_on] \
        edges    $edges \
        t_bias   $t_bias \
        t_start  [expr {$t_bias + $slew_step / $slew_rate}] \
        slew     $slew_step \
        rate     $slew_rate]
    sample $model [dict create main_raw 0.0 nulling_raw 0.0]
}

# The model of one sample, from the values its terms took in the offset
# module. Each amplifier starts from its raw offset, the nulling amplifier
# settles in phase 1 to its share of the residual with the hold terms of
# Cn, and in phase 2 the main error settles to that plus its own share with
# the hold terms of Cm. Leakage droops each hold node while it is open, by
# exactly the offset module's leakage term over half a period.
proc bobnul::startup::sample {model terms} {
    set value [dict create]
    foreach name {main_raw nulling_raw injection_m feedthrough_m ktc_m leakage_m
            injection_n feedthrough_n ktc_n leakage_n} {
        dict set value $name [expr {[dict exists $terms $name] ? [dict get $terms $name] : 0.0}]
    }
    dict with value {}
    set half [expr {0.5 * [dict get $model period]}]
    dict merge $model [dict create \
        main     [expr {$main_raw / [dict get $model ratio]}] \
        nulling  [expr {$nulling_raw * [dict get $model gain_aux]}] \
        held_n   [expr {$nulling_raw + $injection_n + $feedthrough_n + $ktc_n}] \
        residual [expr {$main_raw + $injection_m + $feedthrough_m + $ktc_m}] \
        droop_m  [expr {$leakage_m / $half}] \
        droop_n  [expr {$leakage_n / $half}]]
}

# The model of the sample that sits at the mean of every term.
proc bobnul::startup::nominal {values {coefficients {}}} {
    set means [dict create]
    foreach term [bobnul::offset::terms $values $coefficients] {
        dict set means [lindex $term 0] [lindex $term 1]
    }
    sample [setup $values $coefficients] $means
}

# The instant the reset opens for a release at the fraction phase of the
# clock period: at release when no edges are counted, else at the counted
# start of phase 1 after it.
proc bobnul::startup::opening {model phase} {
    set edges [dict get $model edges]
    if {$edges == 0} { return 0.0 }
    set first [expr {$phase > 0.0 ? 1.0 - $phase : 1.0}]
    expr {($first + $edges - 1) * [dict get $model period]}
}

# Phase 1 or 2 just after time t, for a release at the fraction phase of
# the clock period; phase 1 fills the first half of each period.
proc bobnul::startup::phase_at {model phase t} {
    set position [expr {fmod($t / [dict get $model period] + $phase, 1.0)}]
    expr {$position < 0.5 ? 1 : 2}
}

# The next phase edge after time t.
proc bobnul::startup::next_edge {model phase t} {
    set count [expr {floor(($t / [dict get $model period] + $phase) * 2.0 + 1e-9) + 1.0}]
    expr {($count * 0.5 - $phase) * [dict get $model period]}
}

# ---------------------------------------------------------------------------
# Phases in closed form
# ---------------------------------------------------------------------------

# A phase is an affine map {a b c d e f} of the state {error held}:
# error' = a error + b held + c, held' = d error + e held + f. In phase 1
# the nulling amplifier settles onto Cn with tau1 = Cn/G5 while Cm droops;
# in phase 2 the main error decays with tau2 = alpha_m Cm/G4 towards the
# held nulling error plus the main share, while Cn droops.
proc bobnul::startup::phase_map {model which span} {
    variable work
    dict incr work phases
    if {$which == 1} {
        set decay [expr {exp(-$span / [dict get $model tau1])}]
        return [list 1.0 0.0 [expr {[dict get $model droop_m] * $span}] \
            0.0 $decay [expr {(1.0 - $decay) * [dict get $model held_n]}]]
    }
    set decay [expr {exp(-$span / [dict get $model tau2])}]
    list $decay [expr {1.0 - $decay}] [expr {(1.0 - $decay) * [dict get $model residual]}] \
        0.0 1.0 [expr {[dict get $model droop_n] * $span}]
}

proc bobnul::startup::apply_map {map state} {
    lassign $map a b c d e f
    lassign $state error held
    list [expr {$a * $error + $b * $held + $c}] [expr {$d * $error + $e * $held + $f}]
}

# The map of inner followed by outer.
proc bobnul::startup::compose {outer inner} {
    variable work
    dict incr work products
    lassign $outer a b c d e f
    lassign $inner p q r s u v
    list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $u}] [expr {$a * $r + $b * $v + $c}] \
         [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $u}] [expr {$d * $r + $e * $v + $f}]
}

# A map applied count times, by squaring: at most twice the bits of count
# products.
proc bobnul::startup::power {map count} {
    set result {1.0 0.0 0.0 0.0 1.0 0.0}
    while {$count > 0} {
        if {$count & 1} { set result [compose $map $result] }
        set count [expr {$count >> 1}]
        if {$count > 0} { set map [compose $map $map] }
    }
    return $result
}

# The instant the loops start: bias and slew done and the reset open.
proc bobnul::startup::begin {model phase} {
    expr {max([dict get $model t_start], [opening $model $phase])}
}

# One phase, or the part of it up to t1: {t state which}.
proc bobnul::startup::step {model phase state t t1} {
    set stop [expr {min($t1, [next_edge $model $phase $t])}]
    set span [expr {$stop - $t}]
    set which [phase_at $model $phase [expr {$t + 0.5 * $span}]]
    list $stop [apply_map [phase_map $model $which $span] $state] $which
}

# Advances {error held} from t0 to t1. Nothing moves before the loops
# start. The phase under way is run to its edge, whole clock periods go
# at once as a power of the period's map, and the rest phase by phase.
proc bobnul::startup::advance {model phase state t0 t1} {
    set period [dict get $model period]
    set t [expr {max($t0, min($t1, [begin $model $phase]))}]
    if {$t < $t1} {
        lassign [step $model $phase $state $t $t1] t state
    }
    set count [expr {$t < $t1 ? entier(floor(($t1 - $t) / $period)) : 0}]
    if {$count > 0} {
        set half [expr {0.5 * $period}]
        set first [phase_at $model $phase [expr {$t + 0.25 * $period}]]
        set map [compose [phase_map $model [expr {3 - $first}] $half] [phase_map $model $first $half]]
        set state [apply_map [power $map $count] $state]
        set t [expr {$t + $count * $period}]
    }
    while {$t < $t1} {
        lassign [step $model $phase $state $t $t1] t state
    }
    return $state
}

# The slew the output has still to make at time t.
proc bobnul::startup::slewing {model t} {
    set slewing [dict get $model slew]
    if {$t >= [dict get $model t_bias]} {
        set slewing [expr {max(0.0, $slewing - [dict get $model rate] * ($t - [dict get $model t_bias]))}]
    }
    return $slewing
}

# The output error at each time of an ascending list: the held error plus
# what the output has still to slew.
proc bobnul::startup::trajectory {model phase times} {
    variable work
    set state [list [dict get $model main] [dict get $model nulling]]
    set t 0.0
    set errors {}
    foreach time $times {
        if {$time < $t} { error "bobnul: startup times must ascend" }
        set state [advance $model $phase $state $t $time]
        set t $time
        dict incr work points
        lappend errors [expr {[lindex $state 0] + [slewing $model $time]}]
    }
    return $errors
}

# ---------------------------------------------------------------------------
# Points within a phase
# ---------------------------------------------------------------------------

# The error at offset u into a phase that starts from state.
proc bobnul::startup::error_at {model which state u} {
    variable work
    dict incr work points
    lassign $state error held
    if {$which == 1} { return [expr {$error + [dict get $model droop_m] * $u}] }
    set target [expr {$held + [dict get $model residual]}]
    expr {$target + ($error - $target) * exp(-$u / [dict get $model tau2])}
}

# The last index from low to high at which test holds, where it holds at
# low and the indices at which it holds are a run that starts there.
proc bobnul::startup::last_true {test low high} {
    while {$high > $low} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[{*}$test $middle]} { set low $middle } else { set high [expr {$middle - 1}]}
    }
    return $low
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# The start-up figure, the mean of |error| over the clock period that ends
# at t_startup by the midpoint rule on its points, and the largest |error|
# there. The state reaches the first point in closed form and is then
# carried from point to point.
proc bobnul::startup::figure {model phase t_startup} {
    variable points
    set period [dict get $model period]
    set first [expr {$t_startup - $period}]
    if {$first < 0} { refuse t_startup $t_startup "shorter than one clock period" }

    set times {}
    for {set index 0} {$index < $points} {incr index} {
        lappend times [expr {$first + ($index + 0.5) * $period / $points}]
    }
    set start [lindex $times 0]
    set state [advance $model $phase [list [dict get $model main] [dict get $model nulling]] 0.0 $start]
    set sum 0.0
    set largest 0.0
    foreach value [walk $model $phase $state $start $times] {
        set sum [expr {$sum + abs($value)}]
        set largest [expr {max($largest, abs($value))}]
    }
    list [expr {$sum / $points}] $largest
}

# The output error at each time of an ascending list, carried point by
# point from state at t. Between two points an open hold node moves by
# its droop while the other loop settles towards the level it held at
# the first point, the same step as advance takes over a phase. The
# phase is worked out once for every edge, not for every point.
proc bobnul::startup::walk {model phase state t times} {
    variable work
    set tau1     [dict get $model tau1]
    set tau2     [dict get $model tau2]
    set final    [dict get $model held_n]
    set residual [dict get $model residual]
    set droop_m  [dict get $model droop_m]
    set droop_n  [dict get $model droop_n]
    set begin    [begin $model $phase]
    set slewed   [dict get $model t_start]
    lassign $state error held

    set edge -Inf
    set steps 0
    set errors {}
    foreach time $times {
        while {$t < $time} {
            if {$t < $begin} {
                set t [expr {min($time, $begin)}]
                continue
            }
            if {$t >= $edge} {
                set edge [next_edge $model $phase $t]
                set which [phase_at $model $phase [expr {0.5 * ($t + $edge)}]]
            }
            set stop [expr {min($time, $edge)}]
            set span [expr {$stop - $t}]
            if {$which == 1} {
                set held [expr {$final + ($held - $final) * exp(-$span / $tau1)}]
                set error [expr {$error + $droop_m * $span}]
            } else {
                set target [expr {$held + $residual}]
                set error [expr {$target + ($error - $target) * exp(-$span / $tau2)}]
                set held [expr {$held + $droop_n * $span}]
            }
            incr steps
            set t $stop
        }
        if {$time >= $slewed} {
            lappend errors $error
        } else {
            lappend errors [expr {$error + [slewing $model $time]}]
        }
    }
    dict incr work phases $steps
    dict incr work points [llength $times]
    return $errors
}

# The first time after which |error| stays below level up to t_end, or
# an empty string when it does not get there, on a grid of the period
# over its points. The last grid point at or above the level is found
# phase by phase: the error is monotonic within a phase and before the
# loops start, so each part needs its two end points and a bisection.
proc bobnul::startup::settle_time {model phase level t_end} {
    variable points
    set step [expr {[dict get $model period] / $points}]
    set final [expr {entier(floor($t_end / $step + 1e-9))}]
    set begin [begin $model $phase]
    set state [list [dict get $model main] [dict get $model nulling]]

    set last ""
    set count [expr {$begin > $t_end ? $final + 1 : min($final + 1, entier(ceil($begin / $step - 1e-9)))}]
    if {$count > 0} {
        set above [list held_above $model [lindex $state 0] $step $level]
        if {[{*}$above [expr {$count - 1}]]} {
            set last [expr {$count - 1}]
        } elseif {[{*}$above 0]} {
            set last [last_true $above 0 [expr {$count - 1}]]
        }
    }

    set t $begin
    set done $count
    while {$done <= $final} {
        lassign [step $model $phase $state $t $t_end] stop next which
        set end [expr {$stop >= $t_end ? $final : min($final, entier(ceil($stop / $step - 1e-9)) - 1)}]
        if {$end >= $done} {
            set offset [expr {$done * $step - $t}]
            set above [list phase_above $model $which $state $offset $step $level]
            set span [expr {$end - $done}]
            if {[{*}$above $span]} {
                set last $end
            } elseif {[{*}$above 0]} {
                set last [expr {$done + [last_true $above 0 $span]}]
            }
            set done [expr {$end + 1}]
        }
        if {$stop >= $t_end} break
        set t $stop
        set state $next
    }

    if {$last eq ""} { return 0.0 }
    if {$last >= $final} { return "" }
    expr {($last + 1) * $step}
}

# |error| at or above level at grid point index, before the loops start
# and inside one phase.
proc bobnul::startup::held_above {model error step level index} {
    variable work
    dict incr work points
    expr {abs($error + [slewing $model [expr {$index * $step}]]) >= $level}
}

proc bobnul::startup::phase_above {model which state offset step level index} {
    expr {abs([error_at $model $which $state [expr {$offset + $index * $step}]]) >= $level}
}


# The worst of a list {key figure ...}: the largest figure, the first of
# equal figures.
proc bobnul::startup::worst {figures} {
    set worst ""
    foreach {key figure} $figures {
        if {$worst eq "" || $figure > [lindex $worst 1]} { set worst [list $key $figure] }
    }
    return $worst
}

# The worst release phase of one sample model: {phase figure largest}.
proc bobnul::startup::release {model t_startup} {
    variable phases
    set figures {}
    set peaks [dict create]
    for {set index 0} {$index < $phases} {incr index} {
        set phase [expr {double($index) / $phases}]
        lassign [figure $model $phase $t_startup] mean largest
        lappend figures $phase [finite_result startup $mean]
        dict set peaks $phase $largest
    }
    lassign [worst $figures] phase figure
    list $phase $figure [dict get $peaks $phase]
}

proc bobnul::startup::predict {values {coefficients {}}} {
    variable settled
    variable work
    set work [dict create phases 0 products 0 points 0]
    set coefficients [bobnul::offset::coefficients $values $coefficients]
    set model [setup $values $coefficients]
    set t_startup [dict get $values t_startup]
    set terms [bobnul::offset::terms $values $coefficients]
    set seed [expr {entier([dict get $values seed])}]
    set count [expr {entier([dict get $values samples])}]
    set draws [bobnul::offset::draw $terms $seed $count]

    set rows {}
    set figures {}
    set sum 0.0
    set index 0
    foreach draw $draws {
        incr index
        set sampled [sample $model $draw]
        lassign [release $sampled $t_startup] phase figure largest
        set residual [expr {0.0}]
        dict for {name value} $draw { set residual [expr {$residual + $value}] }
        lappend rows [list $index [dict get $sampled main] [dict get $sampled nulling] $residual $phase $figure $largest]
        lappend figures $index $figure
        set sum [expr {$sum + $figure}]
    }
    lassign [worst $figures] index figure
    set row [lindex $rows [expr {$index - 1}]]
    lassign $row -> main nulling residual phase figure largest
    set worst_model [sample $model [lindex $draws [expr {$index - 1}]]]

    set warnings {}
    set half [expr {0.5 * [dict get $model period]}]
    foreach tau {tau1 tau2} {
        if {$half < $settled * [dict get $model $tau]} {
            lappend warnings [format "T/2 = %.4g us is below 3 %s = %.4g us, so each phase leaves a residual that is carried to the next" \
                [expr {1e6 * $half}] $tau [expr {3e6 * [dict get $model $tau]}]]
        }
    }
    if {[dict get $model edges] > 0 && [opening $model 0.0] < [dict get $model t_start]} {
        lappend warnings [format "the reset opens at %.4g us or earlier, before bias and slew end at %.4g us" \
            [expr {1e6 * [opening $model 0.0]}] [expr {1e6 * [dict get $model t_start]}]]
    }
    dict create model $model rows $rows worst_sample $index worst_phase $phase figure $figure \
        largest $largest mean [expr {$sum / $count}] seed $seed samples $count \
        settle [settle_time $worst_model $phase [dict get $values settle_level] $t_startup] \
        level [dict get $values settle_level] t_startup $t_startup warnings $warnings work $work
}

proc bobnul::startup::report {result} {
    set model [dict get $result model]
    set lines {}
    lappend lines [format "samples  = %d  drawn with seed %d from the means and sigmas of the offset terms" \
        [dict get $result samples] [dict get $result seed]]
    lappend lines [format "tau1     = %.4g us  Cn/G5" [expr {1e6 * [dict get $model tau1]}]]
    lappend lines [format "tau2     = %.4g us  alpha_m Cm/G4" [expr {1e6 * [dict get $model tau2]}]]
    lappend lines [format "t_start  = %.4g us  bias and slew" [expr {1e6 * [dict get $model t_start]}]]
    set edges [dict get $model edges]
    if {$edges == 0} {
        lappend lines "t_open   = 0 us  the reset opens at release"
    } else {
        lappend lines [format "t_open   = %.4g us to %.4g us  the reset opens at the start of phase 1 after %d clock periods" \
            [expr {1e6 * [opening $model 0.9999999]}] [expr {1e6 * [opening $model 0.0]}] $edges]
    }
    foreach warning [dict get $result warnings] {
        lappend lines "warning  = $warning"
    }
    lappend lines [format "%-8s %12s %12s %14s %8s %14s %14s" sample "main (mV)" "nulling (mV)" \
        "residual (uV)" phase "startup (uV)" "largest (uV)"]
    foreach row [dict get $result rows] {
        lassign $row index main nulling residual phase figure largest
        lappend lines [format "%-8d %12.4f %12.4f %14.4f %8.4f %14.4f %14.4f" $index [expr {1e3 * $main}] \
            [expr {1e3 * $nulling}] [expr {1e6 * $residual}] $phase [expr {1e6 * $figure}] [expr {1e6 * $largest}]]
    }
    lappend lines [format "startup  = %.4f uV  worst of %d samples, sample %d at release phase %.4f, mean |error| over the period ending at %.4g us" \
        [expr {1e6 * [dict get $result figure]}] [dict get $result samples] [dict get $result worst_sample] \
        [dict get $result worst_phase] [expr {1e6 * [dict get $result t_startup]}]]
    lappend lines [format "mean     = %.4f uV  mean of the samples' figures" [expr {1e6 * [dict get $result mean]}]]
    lappend lines [format "largest  = %.4f uV  largest |error| in that period, worst sample" \
        [expr {1e6 * [dict get $result largest]}]]
    set settle [dict get $result settle]
    if {$settle eq ""} {
        lappend lines [format "settle   = not below %.4g uV by %.4g us, worst sample" \
            [expr {1e6 * [dict get $result level]}] [expr {1e6 * [dict get $result t_startup]}]]
    } else {
        lappend lines [format "settle   = %.4g us  to below %.4g uV, worst sample at its release phase" \
            [expr {1e6 * $settle}] [expr {1e6 * [dict get $result level]}]]
    }
    join $lines \n
}
