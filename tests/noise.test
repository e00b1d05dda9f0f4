# ---------------------------------------------------------------------------
# noise.test  noise shaping, equation (27) and foldover
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul
source [file join $root tests lib command.tcl]

set pi [expr {acos(-1.0)}]

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

set table1 [bobnul::tables::table1 [file join $root tests fixtures finvers_table1.txt]]
set model1 [dict get $table1 1]
set model3 [dict get $table1 3]
set white   {S_BB 1.0 fk 0.0}
set flicker {S_BB 200e-18 fk 2e4}

# Model 1 of Table I with hold capacitors of 198.9 pF at a 1 kHz clock, so
# x0 = G5/(2 pi C fclk) = 4: the nulling loop (G5/(4 pi Cn) = 2 kHz) is
# well above the clock and its image roll-off ends well inside |x| <= 20.
set hold [expr {5e-6 / (2.0 * $pi * 4.0 * 1000.0)}]
set fast [dict replace $model1 Cm $hold Cn $hold fclk 1000.0]

# ---------------------------------------------------------------------------
# Image sums by hand
# ---------------------------------------------------------------------------

# White input of unit density, Cm = Cn, u = x/x0, coth(pi x0/2) = 1, over
# |x| <= 20. The sums the hand values use:
#   odd x,  |x| <= 19:  sum 1/(1 + u^2) = 5.4942,  sum 1/(x pi)^2 = 0.24494
#   even x, 0 < |x| <= 20:  sum 1/(1 + u^2) = 4.5309
# Nulling noise, (20): |j/(x pi) + 1.5/(1 - j u)|^2
#   = 1/(x pi)^2 + (2.25 + 3/(pi x0))/(1 + u^2), summed: 13.918
# Main noise, (21): |j/(x pi) + 0.5/(1 - j u)|^2
#   = 1/(x pi)^2 + (0.25 + 1/(pi x0))/(1 + u^2), summed: 2.0557
# Even images, (22) and (23), both 0.25/(1 + u^2) with Cm = Cn: 1.1327
# Roll-off of the odd images 1/(1 + (f/fc)^2) with fc = G5/(4 pi Cm) =
# 2 kHz, of the even ones 1/(1 + (f/2fc)^2):
#   f = 100 Hz:   0.99751 and 0.99938
#   f = 1500 Hz:  0.64000 and 0.87671
foreach {name source images f expected} {
    odd            n  odd   100   13.884
    even           n  even  100   1.1320
    main-odd       m  odd   100   2.0506
    main-even      m  even  100   1.1320
    rolloff-odd    n  odd   1500  8.9078
    rolloff-main   m  odd   1500  1.3156
    rolloff-even   n  even  1500  0.99307
} {
    test noise-image-sum-$name "$images images of source $source at $f Hz, by hand $expected" -body {
        near [bobnul::noise::psd $fast $white $f 20 $source $images] $expected 0.03
    } -result 1
}

# Baseband (12) at 100 Hz: (1/A'on)^2 |1 + j f/fa|^2/|1 + j f/fb|^2 /
# (1 + (f/fc)^2) with fb = 1800.6 Hz and fa = 18.006 Hz is 0.0031665, so
# the nulling sum is 15.019. The foldover estimate with the loop's noise
# bandwidth B = G5/(4 Cn) is 2B/fclk = G5/(2 Cn fclk) = pi x0 = 12.566,
# and the ratio 1.1952.
test noise-foldover-ratio {equation (11) over the AZ foldover estimate is 1.195} -body {
    set psd [bobnul::noise::psd $fast $white 100.0 20 n]
    set bandwidth [bobnul::noise::nulling_noise_bandwidth $fast]
    set ratio [expr {$psd / [bobnul::noise::foldover az $bandwidth 1000.0 1.0]}]
    puts [format "image sum %.3f: odd %.3f, even %.3f, baseband %.4f; foldover ratio %.3f" $psd \
        [bobnul::noise::psd $fast $white 100.0 20 n odd] \
        [bobnul::noise::psd $fast $white 100.0 20 n even] \
        [bobnul::noise::psd $fast $white 100.0 20 n baseband] $ratio]
    list [near $ratio 1.1952 0.03] \
         [near [bobnul::noise::psd $fast $white 100.0 20 n baseband] 0.0031665 0.03]
} -result {1 1}

# A feedback factor of 0.5 scales every image by 1/beta = 2, so the sum
# by four: 4 x 13.884 = 55.535.
test noise-image-beta-half {odd images at beta = 0.5, by hand 55.535} -body {
    near [bobnul::noise::psd [dict replace $fast beta 0.5] $white 100.0 20 n odd] 55.535 0.03
} -result 1

test noise-image-range {the sum grows with its range, counted not timed} -body {
    set short [bobnul::noise::psd $fast $white 100.0 4 n]
    set long  [bobnul::noise::psd $fast $white 100.0 20 n]
    expr {$short < $long}
} -result 1

test noise-negative-images {images on both sides are summed} -body {
    set odd [bobnul::noise::psd $fast $white 100.0 20 n odd]
    set one [bobnul::noise::cabs2 [bobnul::noise::image $fast n 1 100.0]]
    set other [bobnul::noise::cabs2 [bobnul::noise::image $fast n -1 100.0]]
    list [near $one $other 0.2] [expr {$odd > 2 * $one}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Even images with Cn apart from Cm
# ---------------------------------------------------------------------------

# Model 1 of Table I with Cn = 0.2 uF against Cm = 0.1 uF, a white input of
# S_BB = 1e-16 V^2/Hz, the even images 0 < |x| <= 20 at f = 100 Hz, from
# (22) and (23) of Noise Analysis of a Continuous-Time Auto-Zeroed
# Amplifier, section III.B. With G5 = 5 uS and fclk = 100 Hz,
# 2 pi x Cm fclk/G5 = 4 pi x and 2 pi x Cn fclk/G5 = 8 pi x, and the
# roll-off at 100 Hz is |1/(1 + j 2 pi f Cm/G5)|^2 = 1/(1 + (4 pi)^2)
# = 6.2927e-3. With a = 8 pi x the bracket of (22) is
#   1/(1 - j a) - 1/(2 (1 - j a/2)) = ((2 - a^2) + j 3a)/((1 + a^2)(4 + a^2)),
# whose squared size is 1/((1 + a^2)(4 + a^2)), near 1/a^4: the leading
# terms of the two hold capacitors cancel, so the nulling source is weak.
# The bracket of (23) squared is 0.25/(1 + (4 pi x)^2). Over x = +-2 ...
# +-20:
#   source n  sum 1/((1 + a^2)(4 + a^2)) = 3.3836e-7 (x = 2 gives 1.5634e-7)
#   source m  sum 0.25/(1 + (4 pi x)^2)  = 1.2254e-3 (x = 2 gives 3.9516e-4)
# so 1e-16 x 6.2927e-3 x 3.3836e-7 = 2.1292e-25 V^2/Hz for source n and
# 1e-16 x 6.2927e-3 x 1.2254e-3 = 7.7111e-22 V^2/Hz for source m. With
# the sources swapped in (22) and (23) the two figures trade places, a
# factor of 3622; with Cn = Cm both brackets would be 0.25/(1 + (4 pi x)^2).
set apart [dict replace $model1 Cn 0.2e-6]

foreach {name source expected} {n n 2.129e-25 m m 7.711e-22} {
    test noise-even-apart-$name "even images of source $source with Cn = 2 Cm, by hand $expected V^2/Hz" -body {
        near [bobnul::noise::psd $apart {S_BB 1e-16 fk 0.0} 100.0 20 $source even] $expected 1e-3
    } -result 1
}

# The closed forms above summed here, against the module's complex sums.
test noise-even-apart-closed-form {even images with Cn = 2 Cm against the closed forms} -body {
    set rolloff [expr {1.0 / (1.0 + 16.0 * $pi * $pi)}]
    set nulling 0.0
    set main 0.0
    for {set x -20} {$x <= 20} {incr x 2} {
        if {$x == 0} continue
        set a2 [expr {64.0 * $pi * $pi * $x * $x}]
        set nulling [expr {$nulling + 1.0 / ((1.0 + $a2) * (4.0 + $a2))}]
        set main [expr {$main + 0.25 / (1.0 + $a2 / 4.0)}]
    }
    list [near [bobnul::noise::psd $apart {S_BB 1e-16 fk 0.0} 100.0 20 n even] [expr {1e-16 * $rolloff * $nulling}] 1e-9] \
         [near [bobnul::noise::psd $apart {S_BB 1e-16 fk 0.0} 100.0 20 m even] [expr {1e-16 * $rolloff * $main}] 1e-9]
} -result {1 1}

# ---------------------------------------------------------------------------
# One image with flicker noise
# ---------------------------------------------------------------------------

# Image x = 1 at f = 250 Hz takes the input at f - fclk = -750 Hz, where
# S = 1 + 2e4/750 = 27.667 for S_BB = 1. |T_1|^2 = |j/pi + 1.5/(1 - j/4)|^2
# x 1/(1 + (250/2000)^2) = 2.4437 x 0.98462 = 2.4061, so the term is 66.569.
# Image x = -1 has the same |T|^2 and takes S(1250 Hz) = 17, a ratio of
# 1.6275 between the two.
test noise-term-shift {image +1 takes the input at f - fclk, by hand 66.569} -body {
    set noise {S_BB 1.0 fk 2e4}
    set plus  [bobnul::noise::term $fast $noise n 1 250.0]
    set minus [bobnul::noise::term $fast $noise n -1 250.0]
    list [near $plus 66.569 0.03] [near [expr {$plus / $minus}] 1.6275 0.03]
} -result {1 1}

# ---------------------------------------------------------------------------
# Baseband poles and levels
# ---------------------------------------------------------------------------

# Equations (17) and (18) as printed, model 1:
#   f_e = 1/(4 pi G1 Cm/(G2 G4) + pi/(4 sqrt 2 fclk)) = 1/(0.25133 + 0.0055536)
#       = 3.8929 Hz
#   f_d = f_e/(G2 G4 R3/G1) = 3.8929/100 = 0.038929 Hz
test noise-poles-d-e {f_d and f_e of model 1 by hand} -body {
    set poles [bobnul::fourport::poles $model1]
    list [near [dict get $poles f_e] 3.8929 1e-4] [near [dict get $poles f_d] 0.038929 1e-4]
} -result {1 1}

# Model 3 has alpha_m = 700/43 = 16.279 and alpha_n = 300/21 = 14.286, so
# the levels of (12) and (13) differ: (1/A'on)^2 = 1/294^2 = 1.1569e-5 and
# (alpha_m/(A'on alpha_n))^2 = 1.5023e-5. At 1e-6 Hz both shapes are 1.
test noise-baseband-levels {baseband levels of model 3 by hand} -body {
    set f 1e-6
    list [near [bobnul::noise::psd $model3 $white $f 0 n] 1.1569e-5 1e-3] \
         [near [bobnul::noise::psd $model3 $white $f 0 m] 1.5023e-5 1e-3]
} -result {1 1}

# With beta = 0.5 the main pole of (13) sits at beta f_f = 0.5 x 795.77 kHz.
# There (1/(beta A'on alpha_n/alpha_m))^2 = 0.02^2, the zero and pole pair
# gives (f_e/f_d)^2 = 1e4 and the pole itself 1/2, so |T0|^2 = 2.0.
test noise-baseband-feedback-pole {main baseband at beta f_f with beta = 0.5, by hand 2.0} -body {
    set values [dict replace $model1 beta 0.5]
    near [bobnul::noise::psd $values $white [expr {0.5 * 795774.72}] 0 m] 2.0 0.03
} -result 1

# ---------------------------------------------------------------------------
# Equation (27)
# ---------------------------------------------------------------------------

# f_a of model 1 is 0.0398 Hz, so 1e-7 Hz is deep in the low-frequency limit.
test noise-eq27-limit {(27) equals |T0|^2 S from (12) and (13) as f -> 0} -body {
    set baseband [bobnul::noise::psd $model1 $flicker 1e-7 0]
    near [bobnul::noise::low_frequency $model1 $flicker 1e-7] $baseband 1e-6
} -result 1

# 1/(beta A'on)^2 = 1e-4 against the printed 1/(beta A'on) = 1e-2
test noise-eq27-printed {the printed (27) without squares is 100 times higher for model 1} -body {
    set squared [bobnul::noise::low_frequency $model1 $flicker 1.0]
    set printed [bobnul::noise::low_frequency_printed $model1 $flicker 1.0]
    near [expr {$printed / $squared}] 100.0 1e-9
} -result 1

# Model 3 at 0.1 Hz: S = 200e-18 (1 + 2e4/0.1) = 4.0000e-11 V^2/Hz, and
# S/294^2 + S/(294 x 14.286/16.279)^2 = 4.6277e-16 + 6.0093e-16.
test noise-eq27-model3 {(27) for model 3 at 0.1 Hz, by hand 1.0637e-15 V^2/Hz} -body {
    near [bobnul::noise::low_frequency $model3 $flicker 0.1] 1.0637e-15 1e-3
} -result 1

test noise-input-model {S(f) = S_BB (1 + fk/|f|)} -body {
    list [near [bobnul::noise::input $flicker 2e4] 400e-18 1e-12] \
         [near [bobnul::noise::input $flicker -2e4] 400e-18 1e-12]
} -result {1 1}

# ---------------------------------------------------------------------------
# Foldover estimates
# ---------------------------------------------------------------------------

# 2 x 500 Hz / 1 kHz x 1 = 1, and twice that for CDS
test noise-foldover-hand {AZ and CDS foldover by hand} -body {
    list [bobnul::noise::foldover az 500.0 1000.0 1.0] [bobnul::noise::foldover cds 500.0 1000.0 1.0]
} -result {1.0 2.0}

test noise-foldover-zero-bandwidth {a bandwidth of zero is refused} -body {
    bobnul::noise::foldover az 0 1000.0 1.0
} -returnCodes error -result {bobnul: B = '0': must be greater than zero}

test noise-foldover-clock-past {a clock just above 10 MHz is refused} -body {
    bobnul::noise::foldover az 500.0 1.0001e7 1.0
} -returnCodes error -result {bobnul: fclk = '1.0001e7': outside 1 Hz to 1e7 Hz}

test noise-foldover-clock-inside {a clock of 10 MHz is accepted} -body {
    bobnul::noise::foldover az 5e6 1e7 1.0
} -result 1.0

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test noise-missing-sbb {a noise model without S_BB} -body {
    bobnul::noise::psd $model1 {fk 2e4} 1.0
} -returnCodes error -result {bobnul: S_BB = '': missing}

test noise-negative-corner {a negative flicker corner} -body {
    bobnul::noise::psd $model1 {S_BB 1e-16 fk -1} 1.0
} -returnCodes error -result {bobnul: fk = '-1': must not be negative}

test noise-missing-parameter {a four-port set without Cm} -body {
    bobnul::noise::psd [dict remove $model1 Cm] $flicker 1.0
} -returnCodes error -result {bobnul: Cm = '': missing}

test noise-range-garbled {a range that is not a whole number} -body {
    bobnul::noise::psd $model1 $flicker 1.0 2.5
} -returnCodes error -result {bobnul: range = '2.5': must be a whole number from 0 to 1000}

test noise-range-zero {a range of 0 gives the baseband alone} -body {
    expr {[bobnul::noise::psd $model1 $flicker 1.0 0] == [bobnul::noise::psd $model1 $flicker 1.0 20 {n m} baseband]}
} -result 1

test noise-range-negative {a range of -1 is refused} -body {
    bobnul::noise::psd $model1 $flicker 1.0 -1
} -returnCodes error -result {bobnul: range = '-1': must be a whole number from 0 to 1000}

test noise-on-clock-multiple {a frequency on a clock multiple with flicker noise} -body {
    bobnul::noise::psd $model1 $flicker 200.0
} -returnCodes error -result {bobnul: f = '200.0': on a multiple of fclk, where an image of the flicker term is infinite}

proc noise_command {args} {
    bobnul_run [file join $::root build tests noise] noise {*}$args
}

test noise-command-model1 {the command prints the PSD and the estimates} -body {
    lassign [noise_command 1 --freq 0.1,10] status output
    list $status [llength [regexp -all -line -inline {^\S+\s+\S+e-\d+\s+\S+e-\d+$} $output]] \
         [regexp -line {^az_fold  = 5e-17 V\^2/Hz$} $output]
} -result {0 2 1}

foreach {name list message} {
    empty     ""       {bobnul: --freq = '': no frequency given}
    negative  "1,-10"  {bobnul: --freq = '-10': must be a frequency above zero}
    letters   "1,ten"  {bobnul: --freq = 'ten': not a number}
} {
    test noise-command-freq-$name "the command refuses a $name frequency list" -body {
        noise_command 1 --freq $list
    } -result [list 1 {} $message]
}

test noise-command-model-missing {a model that Table I does not hold} -body {
    lindex [noise_command 7 --freq 1] 0
} -result 1

# ---------------------------------------------------------------------------
# Committed plot
# ---------------------------------------------------------------------------

test noise-plot-current {the committed PSD plot is what its script writes now} -body {
    set built [file join $root build tests noise psd.svg]
    file mkdir [file dirname $built]
    exec tclsh $root/doc/plots/noise_psd.tcl $built
    set texts {}
    foreach name [list $built $root/doc/plots/noise_psd_model1.svg] {
        set handle [open $name]
        lappend texts [read $handle]
        close $handle
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

cleanupTests
