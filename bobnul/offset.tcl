# ---------------------------------------------------------------------------
# offset.tcl  residual offset, correctable range and phase-2 loop
# ---------------------------------------------------------------------------

namespace eval bobnul::offset {
    namespace path ::bobnul

    variable pi        3.14159265358979323846
    variable boltzmann 1.380649e-23

    # key, then dimension, lower and upper bound
    variable keys {
        sigma_m       {V     1e-6    0.1}
        sigma_n       {V     1e-6    0.1}
        pair_area_m   {m^2   1e-14   1e-8}
        pair_area_n   {m^2   1e-14   1e-8}
        load_area_m   {m^2   1e-14   1e-8}
        load_area_n   {m^2   1e-14   1e-8}
        aux_area_m    {m^2   1e-14   1e-8}
        aux_area_n    {m^2   1e-14   1e-8}
        gm_load_m     {A/V   1e-9    1e-2}
        gm_load_n     {A/V   1e-9    1e-2}
        vsys_m        {V     -0.1    0.1}
        vsys_n        {V     -0.1    0.1}
        q_inj         {C     0       1e-12}
        q_mismatch    {1     0       1.0}
        c_replica_m   {F     1e-18   1.0}
        c_replica_n   {F     1e-18   1.0}
        c_overlap     {F     0       1e-12}
        v_clock       {V     0       5.0}
        i_leak        {A     0       1e-9}
        temp          {K     200     450}
        window_low_n  {V     0       5.0}
        window_high_n {V     0       5.0}
        box_half      {V     1e-3    1.0}
        vrefa         {V     0       5.0}
        i_aux_m       {A     1e-9    1e-2}
        i_aux_n       {A     1e-9    1e-2}
        steer_m       {V     1e-4    1.0}
        steer_n       {V     1e-4    1.0}
        offset_limit  {V     1e-7    0.1}
    }

    # keys every offset prediction needs; the raw offset of each amplifier
    # is sigma_X, or else the three areas and gm_load_X, and its steering
    # limit is steer_X, or else i_aux_X over the primary gm
    variable needed {
        vsys_m vsys_n q_inj q_mismatch c_replica_m c_replica_n c_overlap v_clock
        i_leak temp window_low_n window_high_n box_half vrefa offset_limit
    }
    variable fourport {R1 R2 R3 G1 G2 G3 G4 G5 Cm Cn Csh fclk beta}

    # multiple of the raw sigma in the range and steering rules
    variable sigmas 6.0

    # rules held in volts, in the order that breaks a tie of margins
    variable voltage_rules {offset range_m range_n steer_m steer_n}
}

# ---------------------------------------------------------------------------
# Raw offset of each amplifier
# ---------------------------------------------------------------------------

# Pelgrom coefficients of the kit's low-voltage MOS in V um, from
# sg13g2_moslv_mismatch.lib, where delvto_mm/sqrt(W L m) is the sigma of
# one device's threshold, not of a pair.
proc bobnul::offset::pelgrom {{path ""}} {
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)]} { refuse PDK_ROOT "" "not set, so the kit's mismatch library cannot be read" }
        set path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
    }
    set text [read_text mismatch_library $path]
    set result [dict create]
    foreach kind {nmos pmos} {
        if {![regexp -line "^\\.param\\s+sg13g2_lv_${kind}_delvto_mm\\s*=\\s*(\\S+)\\s*$" $text -> value]
                || ![finite $value] || $value <= 0} {
            refuse mismatch_library $path "no delvto_mm of the lv $kind"
        }
        dict set result $kind $value
    }
    return $result
}

# Input-referred raw sigma of amplifier m or n, in V: sigma_X as given, or
# from the areas, each pair's difference sqrt(2) A/sqrt(W L m) referred to
# the primary input, the load by gm_load/gm of the primary device and the
# auxiliary pair by 1/alpha. Gives {total primary load auxiliary}.
proc bobnul::offset::raw_sigma {values amplifier {coefficients {}}} {
    variable keys
    if {[dict exists $values sigma_$amplifier]} {
        check_table $keys $values sigma_$amplifier
        set sigma [dict get $values sigma_$amplifier]
        return [dict create total $sigma primary {} load {} auxiliary {}]
    }
    set area_keys [list pair_area_$amplifier load_area_$amplifier aux_area_$amplifier gm_load_$amplifier]
    foreach key $area_keys {
        if {![dict exists $values $key]} {
            refuse sigma_$amplifier "" "missing, and so is $key for the areas"
        }
    }
    check_table $keys $values $area_keys
    if {$coefficients eq ""} { set coefficients [pelgrom] }
    set gains [bobnul::fourport::gains $values]
    if {$amplifier eq "m"} {
        set gm [dict get $values G1]
        set alpha [dict get $gains alpha_m]
    } else {
        set gm [dict get $values G4]
        set alpha [dict get $gains alpha_n]
    }

    # areas in um^2, as the coefficients are in V um
    set pair [expr {sqrt(2.0) * [dict get $coefficients nmos] / sqrt(1e12 * [dict get $values pair_area_$amplifier])}]
    set load [expr {sqrt(2.0) * [dict get $coefficients pmos] / sqrt(1e12 * [dict get $values load_area_$amplifier])
        * [dict get $values gm_load_$amplifier] / $gm}]
    set auxiliary [expr {sqrt(2.0) * [dict get $coefficients nmos] / sqrt(1e12 * [dict get $values aux_area_$amplifier]) / $alpha}]
    dict create total [expr {sqrt($pair * $pair + $load * $load + $auxiliary * $auxiliary)}] \
        primary $pair load $load auxiliary $auxiliary
}

# ---------------------------------------------------------------------------
# Terms of the residual offset
# ---------------------------------------------------------------------------

# Each term as {name mean sigma}, in V at the input of the amplifier.
# Equation (1) carries the raw offsets, and each hold term is referred
# through the alpha of the amplifier whose auxiliary input it moves: an
# error on Cm offsets the main amplifier, and an error on Cn offsets the
# nulling amplifier, which then nulls the main one to it.
proc bobnul::offset::terms {values {coefficients {}}} {
    variable keys
    variable needed
    variable fourport
    variable boltzmann
    bobnul::fourport::check $values $fourport
    check_table $keys $values $needed
    set gains [bobnul::fourport::gains $values]
    dict with gains {}
    dict with values {}
    set gain_aux ${A'_on}

    set sigma_main    [dict get [raw_sigma $values m $coefficients] total]
    set sigma_nulling [dict get [raw_sigma $values n $coefficients] total]
    set ratio [expr {$alpha_m / $alpha_n}]

    set terms {}
    lappend terms [list main_raw \
        [expr {$vsys_m * $ratio / $gain_aux}] [expr {$sigma_main * $ratio / $gain_aux}]]
    lappend terms [list nulling_raw \
        [expr {$vsys_n / $gain_aux}] [expr {$sigma_nulling / $gain_aux}]]

    foreach amplifier {m n} hold [list $Cm $Cn] replica [list $c_replica_m $c_replica_n] \
            alpha [list $alpha_m $alpha_n] {
        set difference [expr {1.0 / $hold - 1.0 / $replica}]
        lappend terms [list injection_$amplifier \
            [expr {$q_inj * $difference / $alpha}] [expr {$q_inj * $q_mismatch / $hold / $alpha}]]
        lappend terms [list feedthrough_$amplifier \
            [expr {$c_overlap * $v_clock * $difference / $alpha}] \
            [expr {$c_overlap * $v_clock * $q_mismatch / $hold / $alpha}]]
        lappend terms [list leakage_$amplifier \
            [expr {$i_leak / (2.0 * $fclk * $hold) / $alpha}] 0.0]
        lappend terms [list ktc_$amplifier \
            0.0 [expr {sqrt($boltzmann * $temp * (1.0 / $hold + 1.0 / $replica)) / $alpha}]]
    }
    return $terms
}

# ---------------------------------------------------------------------------
# Residual offset
# ---------------------------------------------------------------------------

# |mean| + 3 sigma of the terms, and each term's share of it: |mean| plus
# 3 sigma_i^2/sigma, which add up to the figure when the means share a sign.
# The binding term has the largest share; the first of equal shares wins.
proc bobnul::offset::residual {terms limit} {
    set mean 0.0
    set variance 0.0
    foreach term $terms {
        lassign $term name term_mean term_sigma
        set mean [expr {$mean + $term_mean}]
        set variance [expr {$variance + $term_sigma * $term_sigma}]
    }
    set sigma [expr {sqrt($variance)}]
    set figure [finite_result offset [expr {abs($mean) + 3.0 * $sigma}]]
    set shares {}
    set binding ""
    set largest -1.0
    foreach term $terms {
        lassign $term name term_mean term_sigma
        set share [expr {abs($term_mean) + ($sigma > 0 ? 3.0 * $term_sigma * $term_sigma / $sigma : 0.0)}]
        lappend shares $name $share
        if {$share > $largest} {
            set largest $share
            set binding $name
        }
    }
    dict create mean $mean sigma $sigma figure $figure limit $limit \
        margin [expr {$limit - $figure}] shares $shares binding $binding
}

# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

# Park-Miller generator, so that a seed draws the same samples on every
# host and Tcl version.
proc bobnul::offset::uniform {stateName} {
    upvar 1 $stateName state
    set state [expr {(16807 * $state) % 2147483647}]
    expr {double($state) / 2147483647.0}
}

# COUNT samples of the terms, each a dict of name and value, mean plus
# sigma times a normal draw (Box-Muller). The draws of a sample come in the
# order of the terms, so a term added at the end leaves the others alone.
proc bobnul::offset::draw {terms seed count} {
    variable pi
    if {![string is integer -strict $seed] || $seed < 1 || $seed > 2147483646} {
        refuse seed $seed "must be a whole number from 1 to 2147483646"
    }
    if {![string is integer -strict $count] || $count < 1} {
        refuse samples $count "must be a whole number from 1"
    }
    set state $seed
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set sample [dict create]
        foreach term $terms {
            lassign $term name mean sigma
            set radius [expr {sqrt(-2.0 * log([uniform state]))}]
            set normal [expr {$radius * cos(2.0 * $pi * [uniform state])}]
            dict set sample $name [expr {$mean + $sigma * $normal}]
        }
        lappend samples $sample
    }
    return $samples
}

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

# The hold range of either amplifier: its hold node is driven by the
# nulling core's output, so it is the box of az_core around VREFA, cut by
# the window in which az_core holds its gain. Gives the distance from VREFA
# to the nearer edge, negative when VREFA lies outside the window.
proc bobnul::offset::hold_range {values} {
    variable keys
    check_table $keys $values {window_low_n window_high_n box_half vrefa}
    dict with values {}
    if {$window_low_n >= $window_high_n} {
        refuse window_low_n $window_low_n "not below window_high_n ($window_high_n V)"
    }
    dict create low [expr {max($window_low_n, $vrefa - $box_half)}] \
        high [expr {min($window_high_n, $vrefa + $box_half)}] \
        distance [expr {min($box_half, $vrefa - $window_low_n, $window_high_n - $vrefa)}]
}

# alpha (6 sigma + |V_sys|) against the distance from VREFA to the nearer
# edge of the hold range. The excursion is never zero (sigma is at least
# 1 uV), so VREFA outside the window, or on its edge, misses.
proc bobnul::offset::range {values amplifier {coefficients {}}} {
    variable keys
    variable sigmas
    check_table $keys $values [list vsys_$amplifier]
    set gains [bobnul::fourport::gains $values]
    set alpha [dict get $gains [expr {$amplifier eq "m" ? "alpha_m" : "alpha_n"}]]
    set sigma [dict get [raw_sigma $values $amplifier $coefficients] total]
    set distance [dict get [hold_range $values] distance]
    set excursion [expr {$alpha * ($sigmas * $sigma + abs([dict get $values vsys_$amplifier]))}]
    dict create excursion $excursion distance $distance margin [expr {$distance - $excursion}] \
        pass [expr {$excursion <= $distance}] alpha $alpha sigma $sigma
}

# The auxiliary pair is fully steered at a primary-input offset of about
# its tail current over the primary gm, or at a measured limit. 6 sigma +
# |V_sys| must stay within half of it.
proc bobnul::offset::steering {values amplifier {coefficients {}}} {
    variable keys
    variable sigmas
    set gm [expr {$amplifier eq "m" ? "G1" : "G4"}]
    set given [dict exists $values steer_$amplifier]
    set current [dict exists $values i_aux_$amplifier]
    if {$given && $current} {
        refuse steer_$amplifier [dict get $values steer_$amplifier] "given with i_aux_$amplifier, give one of the two"
    }
    if {$given} {
        check_table $keys $values [list steer_$amplifier]
        set limit [dict get $values steer_$amplifier]
        set source measured
    } elseif {$current} {
        check_table $keys $values [list i_aux_$amplifier]
        bobnul::fourport::check $values [list $gm]
        set limit [expr {[dict get $values i_aux_$amplifier] / [dict get $values $gm]}]
        set source "i_aux_$amplifier/$gm"
    } else {
        refuse steer_$amplifier "" "missing, and so is i_aux_$amplifier"
    }
    check_table $keys $values [list vsys_$amplifier]
    set sigma [dict get [raw_sigma $values $amplifier $coefficients] total]
    set needed [expr {$sigmas * $sigma + abs([dict get $values vsys_$amplifier])}]
    dict create needed $needed limit $limit half [expr {0.5 * $limit}] source $source \
        margin [expr {0.5 * $limit - $needed}] pass [expr {$needed <= 0.5 * $limit}]
}

# The phase-2 loop crosses unity near G4/(2 pi alpha_m Cm), which also
# places its zero. It must stay below a third of the main GBW, or the loop
# rings, and below a tenth of it, or the zero costs phase margin.
proc bobnul::offset::loop {values} {
    variable pi
    bobnul::fourport::check $values {R1 R2 R3 G1 G2 G3 G4 G5 Cm Csh}
    set gains [bobnul::fourport::gains $values]
    set crossover [expr {[dict get $values G4] / (2.0 * $pi * [dict get $gains alpha_m] * [dict get $values Cm])}]
    set gbw [dict get $gains GBW]
    dict create crossover $crossover gbw $gbw \
        ringing_limit [expr {$gbw / 3.0}] zero_limit [expr {$gbw / 10.0}] \
        ringing_pass [expr {$crossover <= $gbw / 3.0}] zero_pass [expr {$crossover <= $gbw / 10.0}]
}

# The rule to name: the least margin in volts, the first of equal margins.
# A rule in volts is missed exactly when its margin is negative, so a
# missed one comes before any met one. The loop rules are in hertz and are
# named only when missed and no rule in volts is, ringing first.
proc bobnul::offset::least {margins passes} {
    set chosen ""
    foreach {rule margin} $margins {
        if {$chosen eq "" || $margin < [dict get $margins $chosen]} { set chosen $rule }
    }
    if {$chosen ne "" && ![dict get $passes $chosen]} { return $chosen }
    foreach rule {loop_ringing loop_zero} {
        if {[dict exists $passes $rule] && ![dict get $passes $rule]} { return $rule }
    }
    return $chosen
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# The kit's coefficients, read once, when an amplifier's raw sigma comes
# from its areas.
proc bobnul::offset::coefficients {values coefficients} {
    if {$coefficients eq "" && !([dict exists $values sigma_m] && [dict exists $values sigma_n])} {
        set coefficients [pelgrom]
    }
    return $coefficients
}

proc bobnul::offset::predict {values {coefficients {}}} {
    variable voltage_rules
    set coefficients [coefficients $values $coefficients]
    set terms [terms $values $coefficients]
    set result [residual $terms [dict get $values offset_limit]]
    dict set result terms $terms
    foreach amplifier {m n} {
        dict set result range_$amplifier [range $values $amplifier $coefficients]
        dict set result steer_$amplifier [steering $values $amplifier $coefficients]
    }
    dict set result hold [hold_range $values]
    dict set result loop [loop $values]

    set margins [dict create offset [dict get $result margin]]
    set passes [dict create offset [expr {[dict get $result margin] >= 0.0}]]
    foreach rule [lrange $voltage_rules 1 end] {
        dict set margins $rule [dict get $result $rule margin]
        dict set passes $rule [dict get $result $rule pass]
    }
    dict set passes loop_ringing [dict get $result loop ringing_pass]
    dict set passes loop_zero [dict get $result loop zero_pass]
    dict set result margins $margins
    dict set result passes $passes
    dict set result missed [lmap {rule pass} $passes { expr {$pass ? [continue] : $rule} }]
    dict set result binding_rule [least $margins $passes]
    return $result
}

proc bobnul::offset::verdict {pass} {
    expr {$pass ? "met" : "MISSED"}
}

proc bobnul::offset::report {result} {
    set lines {}
    lappend lines [format "%-14s %12s %12s %12s" term "mean (uV)" "sigma (uV)" "share (uV)"]
    foreach term [dict get $result terms] {
        lassign $term name mean sigma
        lappend lines [format "%-14s %12.3f %12.3f %12.3f" $name [expr {1e6 * $mean}] \
            [expr {1e6 * $sigma}] [expr {1e6 * [dict get $result shares $name]}]]
    }
    lappend lines [format "mean     = %.3f uV" [expr {1e6 * [dict get $result mean]}]]
    lappend lines [format "sigma    = %.3f uV" [expr {1e6 * [dict get $result sigma]}]]
    lappend lines [format "offset   = %.3f uV  |mean| + 3 sigma, limit %.1f uV, margin %.3f uV, %s" \
        [expr {1e6 * [dict get $result figure]}] [expr {1e6 * [dict get $result limit]}] \
        [expr {1e6 * [dict get $result margin]}] [verdict [dict get $result passes offset]]]
    lappend lines "binds    = [dict get $result binding]  largest share"
    set hold [dict get $result hold]
    if {[dict get $hold distance] > 0.0} {
        lappend lines [format "hold     = %.4f V to %.4f V  box of az_core around VREFA inside its window, %.2f mV from VREFA to the nearer edge" \
            [dict get $hold low] [dict get $hold high] [expr {1e3 * [dict get $hold distance]}]]
    } else {
        lappend lines [format "hold     = none  VREFA lies outside the window of az_core or on its edge, %.2f mV from the nearer edge" \
            [expr {1e3 * [dict get $hold distance]}]]
    }
    foreach amplifier {m n} {
        set range [dict get $result range_$amplifier]
        lappend lines [format "range_%s  = %.2f mV  alpha %.3f x (6 x %.3f mV + |V_sys|), against %.2f mV, margin %.2f mV, %s" \
            $amplifier [expr {1e3 * [dict get $range excursion]}] [dict get $range alpha] \
            [expr {1e3 * [dict get $range sigma]}] [expr {1e3 * [dict get $range distance]}] \
            [expr {1e3 * [dict get $range margin]}] [verdict [dict get $range pass]]]
    }
    foreach amplifier {m n} {
        set steer [dict get $result steer_$amplifier]
        lappend lines [format "steer_%s  = %.3f mV  6 sigma + |V_sys|, against half of %.3f mV (%s), margin %.3f mV, %s" \
            $amplifier [expr {1e3 * [dict get $steer needed]}] [expr {1e3 * [dict get $steer limit]}] \
            [dict get $steer source] [expr {1e3 * [dict get $steer margin]}] [verdict [dict get $steer pass]]]
    }
    set loop [dict get $result loop]
    lappend lines [format "loop     = %.4g Hz  G4/(2 pi alpha_m Cm), against GBW/3 = %.4g Hz (%s) and GBW/10 = %.4g Hz (%s)" \
        [dict get $loop crossover] [dict get $loop ringing_limit] [verdict [dict get $loop ringing_pass]] \
        [dict get $loop zero_limit] [verdict [dict get $loop zero_pass]]]
    set missed [dict get $result missed]
    lappend lines "missed   = [expr {$missed eq "" ? "none" : [join $missed " "]}]"
    set rule [dict get $result binding_rule]
    if {[dict exists $result margins $rule]} {
        lappend lines [format "rule     = %s  least margin, %.4f mV" $rule [expr {1e3 * [dict get $result margins $rule]}]]
    } else {
        lappend lines "rule     = $rule  missed loop rule"
    }
    join $lines \n
}
