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

# Advances {error held} from t0 to t1. Nothing moves before the bias, the
# slew and the reset are done. In phase 1 the nulling amplifier settles
# onto Cn with tau1 = Cn/G5 while Cm droops; in phase 2 the main error
# decays with tau2 = alpha_m Cm/G4 towards the held nulling error plus
# the main share, while Cn droops.
proc bobnul::startup::advance {model phase state t0 t1} {
    lassign $state error held
    set begin [expr {max([dict get $model t_start], [opening $model $phase])}]
    set t $t0
    while {$t < $t1} {
        if {$t < $begin} {
            set t [expr {min($t1, $begin)}]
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

# The start-up figure, the mean of |error| over the clock period that ends
# at t_startup by the midpoint rule, and the largest |error| there.
proc bobnul::startup::figure {model phase t_startup} {
    variable points
    set period [dict get $model period]
    set first [expr {$t_startup - $period}]
    if {$first < 0} { refuse t_startup $t_startup "shorter than one clock period" }
    set times {}
    for {set index 0} {$index < $points} {incr index} {
        lappend times [expr {$first + ($index + 0.5) * $period / $points}]
    }
    set sum 0.0
    set largest 0.0
    foreach value [trajectory $model $phase $times] {
        set sum [expr {$sum + abs($value)}]
        set largest [expr {max($largest, abs($value))}]
    }
    list [expr {$sum / $points}] $largest
}

# The first time after which |error| stays below level up to t_end, or
# an empty string when it does not get there.
proc bobnul::startup::settle_time {model phase level t_end} {
    variable points
    set step [expr {[dict get $model period] / $points}]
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
        level [dict get $values settle_level] t_startup $t_startup warnings $warnings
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
