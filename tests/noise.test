# ---------------------------------------------------------------------------
# noise.test  noise shaping, equation (27) and foldover
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul

set pi [expr {acos(-1.0)}]

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# Model 1 of Table I with hold capacitors of 198.9 pF at a 1 kHz clock, so
# x0 = G5/(2 pi C fclk) = 4: the nulling loop (G5/(4 pi Cn) = 2 kHz) is
# well above the clock and its image roll-off ends well inside |x| <= 20.
set hold [expr {5e-6 / (2.0 * $pi * 4.0 * 1000.0)}]
set fast [dict create R1 20e6 R2 0.2e6 R3 20e6 G1 500e-6 G2 5e-6 G3 500e-6 \
    G4 500e-6 G5 5e-6 Cm $hold Cn $hold Csh 10e-9 fclk 1000.0 beta 1.0]
set white {S_BB 1.0 fk 0.0}

# ---------------------------------------------------------------------------
# Image sum against the foldover estimate
# ---------------------------------------------------------------------------

# By hand, white input of unit density, Cm = Cn, coth(pi x0/2) = 1, u = x/x0,
# at f = fclk/10 and |x| <= X = 20 (sums over odd or even x as half the
# integral, so sum 1/(1+u^2) = x0 atan(X/x0) = 5.494):
#   odd x, (20):  |j/(x pi) + 1.5/(1 - j u)|^2, summed
#                 = 0.25 + (2.25 + 3/(pi x0)) x 5.494 = 13.92
#   even x, (22): |0.5/(1 - j u)|^2, summed without x = 0
#                 = 0.25 x (5.494 - 1) = 1.12
#   x = 0, (12):  (f/f_b)^2 with f_b = 4 sqrt(2) fclk/pi, 0.003
# Total 15.05. The foldover estimate with the loop's noise bandwidth
# B = G5/(4 Cn) is 2B/fclk = G5/(2 Cn fclk) = pi x0 = 12.57, so the
# expected ratio is 15.05/12.57 = 1.20.
test noise-image-sum-odd {odd images against the hand sum} -body {
    near [bobnul::noise::psd $fast $white 100.0 20 n odd] 13.92 0.25
} -result 1

test noise-image-sum-even {even images against the hand sum} -body {
    near [bobnul::noise::psd $fast $white 100.0 20 n even] 1.12 0.25
} -result 1

test noise-foldover-ratio {equation (11) over the AZ foldover estimate is 1.20} -body {
    set psd [bobnul::noise::psd $fast $white 100.0 20 n]
    set bandwidth [bobnul::noise::nulling_noise_bandwidth $fast]
    set ratio [expr {$psd / [bobnul::noise::foldover az $bandwidth 1000.0 1.0]}]
    puts [format "image sum %.3f: odd %.3f, even %.3f, baseband %.4f; foldover ratio %.3f" $psd \
        [bobnul::noise::psd $fast $white 100.0 20 n odd] \
        [bobnul::noise::psd $fast $white 100.0 20 n even] \
        [bobnul::noise::psd $fast $white 100.0 20 n baseband] $ratio]
    near $ratio 1.20 0.25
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
# Equation (27)
# ---------------------------------------------------------------------------

set model1 [dict create R1 20e6 R2 0.2e6 R3 20e6 G1 500e-6 G2 5e-6 G3 500e-6 \
    G4 500e-6 G5 5e-6 Cm 100e-9 Cn 100e-9 Csh 10e-9 fclk 100.0 beta 1.0]
set flicker {S_BB 200e-18 fk 2e4}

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
} -returnCodes error -result {bobnul: range = '2.5': must be a whole number, at least 0}

test noise-range-zero {a range of 0 gives the baseband alone} -body {
    expr {[bobnul::noise::psd $model1 $flicker 1.0 0] == [bobnul::noise::psd $model1 $flicker 1.0 20 {n m} baseband]}
} -result 1

test noise-range-negative {a range of -1 is refused} -body {
    bobnul::noise::psd $model1 $flicker 1.0 -1
} -returnCodes error -result {bobnul: range = '-1': must be a whole number, at least 0}

test noise-on-clock-multiple {a frequency on a clock multiple with flicker noise} -body {
    bobnul::noise::psd $model1 $flicker 200.0
} -returnCodes error -result {bobnul: f = '200.0': on a multiple of fclk, where an image of the flicker term is infinite}

proc noise_command {args} {
    set folder [file join $::root build tests noise]
    file mkdir $folder
    set status [catch {exec tclsh $::root/bin/bobnul noise {*}$args >$folder/out 2>$folder/err}]
    set texts {}
    foreach stream {out err} {
        set handle [open $folder/$stream]
        lappend texts [string trim [read $handle]]
        close $handle
    }
    list $status {*}$texts
}

test noise-command-model1 {the command prints the PSD and the estimates} -body {
    lassign [noise_command 1 --freq 0.1,10] status output
    list $status [llength [regexp -all -line -inline {^\S+\s+\S+e-\d+\s+\S+e-\d+$} $output]] \
         [regexp -line {^az_fold  = 5\.0000e-17 V2/Hz$} $output]
} -result {0 2 1}

foreach {name list message} {
    empty     ""       {bobnul: --freq = '': no frequency given}
    negative  "1,-10"  {bobnul: --freq = '-10': must be above zero}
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
