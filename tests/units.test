# ---------------------------------------------------------------------------
# units.test  prefixes, units and squared units
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require bobnul

# ---------------------------------------------------------------------------
# Every prefix
# ---------------------------------------------------------------------------

# Each prefix on a key and unit of its own. A power of ten is exact in a
# double up to 1e22, so each value must equal the literal to the last bit.
foreach {name key text dimension expected} {
    femto  Csh   1fF          F       1e-15
    pico   Cm    100pF        F       1e-10
    nano   Cn    5nF          F       5e-9
    micro  G5    500u         A/V     5e-4
    micro-sign  G5  "500\u00b5S"  A/V  5e-4
    mu     G5    "500\u03bcS" A/V     5e-4
    milli  G2    5mS          A/V     5e-3
    kilo   fclk  1kHz         Hz      1e3
    mega   R1    20MOhm       ohm     2e7
    giga   fclk  2GHz         Hz      2e9
    tera   R3    1TOhm        ohm     1e12
    meg    R1    20Meg        ohm     2e7
    meg-lower  R2  200meg     ohm     2e8
    meg-upper  R3  3MEG       ohm     3e6
    spice-meg  R1  20MegOhm   ohm     2e7
    none   R2    200e3        ohm     2e5
    ohm-sign   R1  "20M\u03a9"  ohm   2e7
} {
    test units-prefix-$name "$text reads as $expected" -body {
        expr {[bobnul::units::value $key $text $dimension] == $expected}
    } -result 1
}

test units-leading-zero {010 is ten, not octal eight} -body {
    bobnul::units::value R1 010 ohm
} -result 10.0

# ---------------------------------------------------------------------------
# M and m
# ---------------------------------------------------------------------------

# SPICE reads M as milli and SI reads it as mega, so a bare one is refused
# and only a unit after it decides.
foreach {name text} {milli 20m mega 20M fraction 0.5m} {
    test units-bare-$name "a bare $text is refused as ambiguous" -body {
        bobnul::fourport::read [list R1 $text]
    } -returnCodes error -result "bobnul: R1 = '$text': ambiguous, SPICE reads M and m as milli and SI reads M as mega, so write Meg, a unit (MOhm, mS) or an exponent"
}

test units-si-mega-milli {MOhm is mega and mS is milli} -body {
    list [bobnul::units::value R1 20MOhm ohm] [bobnul::units::value G2 20mS A/V]
} -result {20000000.0 0.02}

test units-plain-number {a key without a unit takes no prefix} -body {
    bobnul::fourport::read {beta 500u}
} -returnCodes error -result {bobnul: beta = '500u': a plain number is expected}

# ---------------------------------------------------------------------------
# Noise densities
# ---------------------------------------------------------------------------

# The prefix of a squared unit is squared with the volt: 200 nV^2/Hz is
# 200 x (1e-9 V)^2/Hz = 2e-16 V^2/Hz.
foreach {name text expected} {
    caret     200nV^2/Hz           2e-16
    plain     200nV2/Hz            2e-16
    square    "200nV\u00b2/Hz"     2e-16
    pico      3pV^2/Hz             3e-24
    micro     1uV^2/Hz             1e-12
    si        200e-18              2e-16
    si-unit   200e-18V^2/Hz        2e-16
} {
    test units-squared-$name "$text reads as $expected V^2/Hz" -body {
        expr {[bobnul::units::value --sbb $text V^2/Hz] == $expected}
    } -result 1
}

# A density in V/sqrt(Hz) is read as its square: (4 nV)^2 = 16e-18.
foreach {name text expected} {
    rt      4nV/rtHz         1.6e-17
    sqrt    4nV/sqrtHz       1.6e-17
    paren   "4nV/sqrt(Hz)"   1.6e-17
    radical "4nV/\u221aHz"   1.6e-17
    micro   1uV/rtHz         1e-12
} {
    test units-density-$name "$text reads as $expected V^2/Hz" -body {
        expr {[bobnul::units::value --sbb $text V^2/Hz] == $expected}
    } -result 1
}

test units-density-other-dimension {a density is not a conductance} -body {
    bobnul::units::value G1 4nV/rtHz A/V
} -returnCodes error -result {bobnul: G1 = '4nV/rtHz': unit not readable as A/V}

# ---------------------------------------------------------------------------
# Garbled values
# ---------------------------------------------------------------------------

foreach {name text message} {
    letters   ten       {not a number}
    empty     ""        {not a number}
    spaced    "5 u F"   {not a number}
    huge      1e400     {too large for a number}
    unit      5uV       {unit not readable as F}
    case      5nf       {unit not readable as F}
} {
    test units-garbled-$name "'$text' is refused" -body {
        bobnul::units::value Cm $text F
    } -returnCodes error -result "bobnul: Cm = '$text': $message"
}

cleanupTests
