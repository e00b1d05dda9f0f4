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

proc near {value expected {relative 1e-3}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# A start with no bias or slew time, a 20 kHz clock (T/2 = 25 us) and
# tau2 = alpha_m Cm/G4 = 5 x 1 pF / 5 uS = 1 us and tau1 = Cn/G5 = 1 us.
# The main amplifier starts at |V_sys| + 6 sigma = 0.4 mV + 6 x 0.1 mV =
# 1 mV, the nulling amplifier at 6 x 1 uV = 6 uV. alpha_m = alpha_n = 5 and
# A'on = 1 uS x 1 Gohm = 1000, so the finite-gain term of equation (1) is
# 1 mV x (5/5)/1000 = 1 uV. No leakage.
set start [dict create \
    R1 20e6 R2 0.2e6 R3 1e9 G1 25e-6 G2 5e-6 G3 500e-6 G4 5e-6 G5 1e-6 \
    Cm 1e-12 Cn 1e-12 Csh 10e-9 fclk 20e3 beta 1.0 \
    sigma_m 0.1e-3 sigma_n 1e-6 vsys_m 0.4e-3 vsys_n 0.0 i_leak 0.0 \
    t_bias 0.0 slew_rate 1e6 slew_step 0.0 t_startup 200e-6 settle_level 0.1e-3]
set kit {nmos 0.0039 pmos 0.0022}

# ---------------------------------------------------------------------------
# Inside the decay
# ---------------------------------------------------------------------------

# Released at the start of phase 2 (phase 0.5), so phase 2 runs from 0 to
# 25 us. The target is 6 uV + 1 uV, and at 3 tau2
#   e = 7 uV + (1000 - 7) uV x e^-3 = 7 + 49.44 = 56.44 uV.
# With tau2 doubled it would be 228.6 uV, and with the phases swapped the
# error would stay at 1 mV.
test startup-decay-inside {three tau2 into the first phase 2, by hand 56.44 uV} -body {
    set model [bobnul::startup::setup $start $kit]
    near [lindex [bobnul::startup::trajectory $model 0.5 {3e-6}] 0] 56.44e-6 0.01
} -result 1

# After one whole phase 2 of 25 us the decay is e^-25, so only the target
# of 7 uV is left.
test startup-one-phase {one phase 2 of 25 us with tau2 = 1 us} -body {
    set model [bobnul::startup::setup $start $kit]
    near [lindex [bobnul::startup::trajectory $model 0.5 {24.9e-6}] 0] 7.0e-6 0.01
} -result 1

# Released at the start of phase 1: the nulling amplifier settles first
# with tau1 = Cn/G5 = 1 us while the main error holds at 1 mV.
test startup-phase-1-first {phase 1 first leaves the main error at 1 mV} -body {
    set model [bobnul::startup::setup $start $kit]
    near [lindex [bobnul::startup::trajectory $model 0.0 {20e-6}] 0] 1e-3 1e-9
} -result 1

# Phase 1 first: by the start of phase 2 at 25 us the nulling amplifier
# holds 6 uV/(1 + 1000) = 6.0 nV, so 3 us later
#   e = 1.006 uV + (1000 - 1.006) uV x e^-3 = 50.74 uV.
test startup-phase-2-after-1 {three tau2 into phase 2 after a phase 1, by hand 50.74 uV} -body {
    set model [bobnul::startup::setup $start $kit]
    near [lindex [bobnul::startup::trajectory $model 0.0 {28e-6}] 0] 50.74e-6 0.01
} -result 1

# ---------------------------------------------------------------------------
# Settling and the figure
# ---------------------------------------------------------------------------

# Below 0.1 mV: tau2 ln((1000 - 7)/(100 - 7)) = 2.368 us, on a grid of
# T/512 = 97.7 ns, so 2.34 us to 2.47 us.
test startup-settle {the time to fall below 0.1 mV} -body {
    set model [bobnul::startup::setup $start $kit]
    set time [bobnul::startup::settle_time $model 0.5 0.1e-3 100e-6]
    expr {$time >= 2.34e-6 && $time <= 2.47e-6}
} -result 1

test startup-settle-never {a level below the residual is not reached} -body {
    set model [bobnul::startup::setup $start $kit]
    bobnul::startup::settle_time $model 0.5 1e-9 100e-6
} -result {}

# Long after the decay the error is the target of equation (1): the
# nulling amplifier's 6.0 nV plus the finite-gain term of 1 uV.
test startup-figure-settled {the figure at 200 us is the residual} -body {
    set model [bobnul::startup::setup $start $kit]
    near [bobnul::startup::figure $model 0.5 200e-6] 1.006e-6 0.01
} -result 1

# Slew of 0.6 V at 0.6 V/us after 2 us of bias: the output error is
# 0.6 V until 2 us, 0.3 V at 2.5 us, and the held 1 mV at 3 us.
test startup-slew {bias time and slew come before the decay} -body {
    set values [dict merge $start {t_bias 2e-6 slew_rate 6e5 slew_step 0.6}]
    set model [bobnul::startup::setup $values $kit]
    lmap value [bobnul::startup::trajectory $model 0.0 {1e-6 2.5e-6 3e-6}] { format %.4g $value }
} -result {0.601 0.301 0.001}

test startup-worst-order {the worst release phase, in both orders} -body {
    list [bobnul::startup::worst {0.0 1e-6 0.5 2e-6}] [bobnul::startup::worst {0.5 2e-6 0.0 1e-6}]
} -result {{0.5 2e-6} {0.5 2e-6}}

test startup-short-window {a start-up time shorter than one clock period} -body {
    set model [bobnul::startup::setup $start $kit]
    bobnul::startup::figure $model 0.5 40e-6
} -returnCodes error -result {bobnul: t_startup = '40e-6': shorter than one clock period}

# 2000 periods of 20 kHz are 100 ms; the settling search then takes about
# a million samples, so a longer start is refused rather than run.
test startup-periods-inside {a start of exactly 2000 clock periods is accepted} -body {
    dict get [bobnul::startup::setup [dict replace $start t_startup 0.1] $kit] period
} -result 5e-5

test startup-periods-past {a start just past 2000 clock periods is refused} -body {
    bobnul::startup::setup [dict replace $start t_startup 0.10001] $kit
} -returnCodes error -result {bobnul: t_startup = '0.10001': longer than 2000 clock periods}

test startup-missing-key {a start without slew_rate} -body {
    bobnul::startup::setup [dict remove $start slew_rate] $kit
} -returnCodes error -result {bobnul: slew_rate = '': missing}

test startup-times-order {times that do not ascend} -body {
    set model [bobnul::startup::setup $start $kit]
    bobnul::startup::trajectory $model 0.5 {2e-6 1e-6}
} -returnCodes error -result {bobnul: startup times must ascend}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test startup-command-baseline {predict startup on the baseline example} -body {
    lassign [bobnul_run $scratch predict startup [file join $root doc examples baseline.txt]] code output error
    list $code [regexp -line {^startup  = \S+ uV  worst release phase} $output] \
         [regexp -line {^tau2     = 1\.029 us  alpha_m Cm/G4$} $output] $error
} -result {0 1 1 {}}

cleanupTests
