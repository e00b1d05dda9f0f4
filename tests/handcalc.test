# ---------------------------------------------------------------------------
# handcalc.test  hand calculation of the az_core gains
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches az_core handcalc.tcl]

proc readcase {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Tolerance of 30 %
# ---------------------------------------------------------------------------

test handcalc-inside-high {bench 29 % above the hand figure} -body {
    lindex [handcalc::agrees 100.0 129.0] 0
} -result 1

test handcalc-outside-high {bench 31 % above the hand figure} -body {
    lindex [handcalc::agrees 100.0 131.0] 0
} -result 0

test handcalc-inside-low {bench 29 % below the hand figure} -body {
    lindex [handcalc::agrees 100.0 71.0] 0
} -result 1

test handcalc-outside-low {bench 31 % below the hand figure} -body {
    lindex [handcalc::agrees 100.0 69.0] 0
} -result 0

test handcalc-factor-two {a factor of 2 either way differs} -body {
    list [lindex [handcalc::agrees 100.0 200.0] 0] [lindex [handcalc::agrees 200.0 100.0] 0]
} -result {0 0}

test handcalc-negative {a negative figure is refused} -body {
    handcalc::agrees 100.0 -100.0
} -returnCodes error -match glob -result {handcalc: cannot compare*}

# ---------------------------------------------------------------------------
# Small-signal model on a recorded operating point
# ---------------------------------------------------------------------------

# NMOS side: Rs = 1/gds2 = 1/0.675565 uS = 1.480 Mohm, ro6 = 1.086 Mohm,
#   Rn = ro6 + Rs + (gm6 + gmb6) ro6 Rs = 2.566 + 64.06 = 66.63 Mohm
# PMOS side: Rs = 1/(gds8 + gds4) = 1/1.11781 uS = 0.8946 Mohm, ro10 =
#   5.503 Mohm, Rp = 6.397 + 42.213 uS x 5.503 x 0.8946 Mohm^2 = 214.2 Mohm
# Rout = 50.82 Mohm, A_on = 24.32 uS x Rout = 1236, alpha = 24.32/4.6234
#   = 5.262
test handcalc-model {gains from the recorded tt operating point} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench
    set hand [handcalc::gains $op]
    list [format %.4g [dict get $hand rn]] [format %.4g [dict get $hand rp]] \
         [format %.4g [dict get $hand rout]] [format %.4g [dict get $hand a_on]] \
         [format %.4g [dict get $hand alpha]]
} -result {6.663e+07 2.142e+08 5.082e+07 1236 5.262}

# The auxiliary device xm4 loads PR, so dropping it from the PMOS side
# must raise Rp: gds4 is 4.4 % of the conductance there.
test handcalc-auxiliary-load {the auxiliary drain at PR lowers Rp} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench
    set loaded [dict get [handcalc::gains $op] rp]
    dict set op xm4 gds 1e-15
    expr {[dict get [handcalc::gains $op] rp] > 1.03 * $loaded}
} -result 1

test handcalc-swapped-pairs {primary and auxiliary swapped gives alpha below 1} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench
    set first  [dict get $op xm1]
    set second [dict get $op xm3]
    dict set op xm1 $second
    dict set op xm3 $first
    set swapped [dict get $op xm2]
    dict set op xm2 [dict get $op xm4]
    dict set op xm4 $swapped
    expr {[dict get [handcalc::gains $op] alpha] < 1.0}
} -result 1

test handcalc-compare-tt {recorded tt bench figures agree with the model} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench
    lindex [handcalc::compare [handcalc::gains $op] $bench] 0
} -result 1

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

test handcalc-missing-device {no operating point for the cascode} -body {
    handcalc::parse [readcase handcalc_op_missing_device.txt]
} -returnCodes error -result {handcalc: no operating point for xm6}

test handcalc-garbled-number {a value that is not a number} -body {
    handcalc::parse [readcase handcalc_op_garbled.txt]
} -returnCodes error -match glob -result {handcalc: xm6 has a value that is not a number*}

test handcalc-garbled-margin {a margin value that is not a number} -body {
    handcalc::parse [readcase handcalc_op_margin_garbled.txt]
} -returnCodes error -match glob -result {handcalc: xm7 has a margin value that is not a number*}

# Vds - Vdsat, NMOS and PMOS alike: xm1 0.193245 - 0.16369 = 29.6 mV,
# xm7 (PMOS, printed positive) 0.146244 - 0.130239 = 16.0 mV
test handcalc-margins {Vds - Vdsat from the recorded tt operating point} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op bench margins
    list [llength [dict keys $margins]] [format %.1f [expr {1e3 * [dict get $margins xm1]}]] \
         [format %.1f [expr {1e3 * [dict get $margins xm7]}]]
} -result {12 29.6 16.0}

# A PMOS operating point may print negative voltages, so the margin takes
# magnitudes, and a device below its saturation voltage stays negative in
# either sign.
test handcalc-margin-sign {margins of negative and positive prints agree} -body {
    lmap {vds vdss} {-0.14102 -0.130833  0.14102 0.130833  0.12 0.130833  -0.12 -0.130833} {
        format %.1f [expr {1e3 * [handcalc::margin $vds $vdss]}]
    }
} -result {10.2 10.2 -10.8 -10.8}

test handcalc-unparsed-line {a line of another form} -body {
    handcalc::parse [readcase handcalc_op_unparsed.txt]
} -returnCodes error -match glob -result {handcalc: unparsed line*}

# ---------------------------------------------------------------------------
# Raw offset and the range rule
# ---------------------------------------------------------------------------

proc scratch_file {name text} {
    set path [file join $::root build tests handcalc $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# primary sqrt(2) 3.9 mV um/sqrt(160 um^2) = 0.4360 mV
# load    sqrt(2) 2.2 mV um/sqrt(32 um^2) x 42.2649/24.330 = 0.9554 mV
# aux     sqrt(2) 3.9 mV um/sqrt(16 um^2) x 4.62348/24.330 = 0.2620 mV
# total   1.0824 mV
test handcalc-sigma {raw offset sigma from the recorded tt operating point} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op
    set parts [handcalc::sigma $op {xm1 160.0 xm7 32.0 xm3 16.0} {nmos 0.0039 pmos 0.0022}]
    lmap key {primary load auxiliary total} { format %.4f [expr {1e3 * [dict get $parts $key]}] }
} -result {0.4360 0.9554 0.2620 1.0824}

# The load term scales with gm7/gm1, so a load twice as strong doubles it.
test handcalc-sigma-load-gm {the load sigma follows gm of the load} -body {
    lassign [handcalc::parse [readcase handcalc_op_tt.txt]] op
    set base [dict get [handcalc::sigma $op {xm1 160.0 xm7 32.0 xm3 16.0} {nmos 0.0039 pmos 0.0022}] load]
    dict set op xm7 gm [expr {2.0 * [dict get $op xm7 gm]}]
    set double [dict get [handcalc::sigma $op {xm1 160.0 xm7 32.0 xm3 16.0} {nmos 0.0039 pmos 0.0022}] load]
    format %.6f [expr {$double / $base}]
} -result 2.000000

# 5 x (6 x 1 mV + 3 mV) = 45 mV
test handcalc-excursion {alpha (6 sigma + 3 mV) by hand} -body {
    format %.1f [expr {1e3 * [handcalc::excursion 5.0 1e-3]}]
} -result 45.0

test handcalc-area {gate area of a device with fingers and units} -body {
    set text "XM7   PL    YL    VDD   VDD sg13_lv_pmos w=8u    l=2u  ng=2 m=2\n"
    handcalc::area $text XM7
} -result 32.0

test handcalc-area-missing {a device the netlist does not hold} -body {
    handcalc::area "XM1 XL INP TAILP VSS sg13_lv_nmos w=5u l=16u ng=1 m=2\n" XM7
} -returnCodes error -result {handcalc: no size of XM7 in the netlist}

test handcalc-pelgrom {coefficients read from a mismatch library} -body {
    handcalc::pelgrom [scratch_file mismatch.lib ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n"]
} -result {nmos 0.0039 pmos 0.0022}

test handcalc-pelgrom-missing {a library without the PMOS coefficient} -body {
    handcalc::pelgrom [scratch_file missing.lib ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n"]
} -returnCodes error -match glob -result {bobnul: mismatch_library = '*missing.lib': no delvto_mm of the lv pmos}

test handcalc-pelgrom-garbled {a coefficient that is not a number} -body {
    handcalc::pelgrom [scratch_file garbled.lib ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 2.2m\n"]
} -returnCodes error -match glob -result {bobnul: mismatch_library = '*garbled.lib': no delvto_mm of the lv pmos}

# A copy of the core bench without its line of levels, so the levels of a
# box point could not be set.
test handcalc-deck-no-levels {a core bench without its .param line of levels} -body {
    set fake [file join $root build tests handcalc fake]
    file mkdir $fake/benches/az_core
    set handle [open $root/benches/az_core/core.sp]
    set text [read $handle]
    close $handle
    regsub -line {^\.param vout=.*$} $text "" text
    set handle [open $fake/benches/az_core/core.sp w]
    puts -nonewline $handle $text
    close $handle
    handcalc::deck $fake tt 27 1.2 {vout 0.7}
} -returnCodes error -result {handcalc: no line of levels in the core bench}

test handcalc-deck-levels {the levels of a box point reach the deck} -body {
    regexp -line {^\.param vout=0.685 vauxp=0.745 vauxn=0.805 vin=0.6$} \
        [handcalc::deck $root ff 85 1.14 {vout 0.685 vauxp 0.745 vauxn 0.805}]
} -result 1

# ---------------------------------------------------------------------------
# Replica follower at the input level
# ---------------------------------------------------------------------------

test handcalc-split-netlist {the split copy feeds XMRF from a source at the input level} -body {
    set handle [open [handcalc::split_netlist $root 0.62]]
    set text [read $handle]
    close $handle
    list [regexp -line {^XMRF\s+VDD\s+RFG\s+TR\s} $text] [regexp -line {^VRFG\s+RFG\s+VSS\s+0.62$} $text] \
         [regexp -line {^X\S+\s.*\sINN\s} $text]
} -result {1 1 1}

# The core bench moves INN to emulate the core's offset, which moves the
# replica follower too. With XMRF held at the input level, the box at
# ff 85 C 1.14 V must still hold A'on of 40 dB. The rows of the sign-off
# cannot run this, because XMRF and XM2 share INN at the pins.
foreach {name vin centre} {centre 0.6 0.745 high 0.62 0.755 low 0.58 0.735} {
    test handcalc-split-box-$name "split follower, inputs at $vin V, box around $centre V at ff 85 C 1.14 V" -body {
        set netlist [handcalc::split_netlist $root $vin]
        set least 1e9
        foreach column [handcalc::box $root ff 85 1.14 $centre $netlist $vin] {
            set least [expr {min($least, [lindex $column 2])}]
        }
        expr {$least >= 40.0}
    } -result 1
}

# ---------------------------------------------------------------------------
# Schematic at tt
# ---------------------------------------------------------------------------

test handcalc-schematic-tt {hand and bench agree within 30 % on the schematic} -body {
    lassign [handcalc::parse [handcalc::run $root $root/build/tests/handcalc tt 27 1.2]] op bench
    lindex [handcalc::compare [handcalc::gains $op] $bench] 0
} -result 1

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Runs the script in a tclsh of its own; gives exit code, standard output
# and standard error, each trimmed.
proc handcalc_command {args} {
    set folder [file join $::root build tests handcalc command]
    file mkdir $folder
    set status [catch {
        exec tclsh $::root/benches/az_core/handcalc.tcl {*}$args >$folder/stdout 2>$folder/stderr
    } result options]
    set texts {}
    foreach stream {stdout stderr} {
        set handle [open $folder/$stream]
        lappend texts [string trim [read $handle]]
        close $handle
    }
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    }
    list $code {*}$texts
}

# Margins over the box at ff 85 C 1.14 V, the run "margins over the box"
# of az_core core bench and hand check, section 1. Five ngspice runs of
# one thread, about 3 s, made once for the two tests below.
#
# The table of that report, section 6, was recorded at commit b0c7fa2, and
# the same command on a tree of that commit prints it digit for digit. The
# primary pair in 2.5 um units (commit 78598e3) and the wider NMOS
# cascodes with XMRM at 0.65 um (commit 43388a9, section 13 of the report)
# have since moved the rows of XMT, XM1, XM2, XM5 and XM6 by up to 15 mV
# (XM6 at OUT 0.685 V is 12 mV now, -3 mV recorded). The first test holds
# the table of the current sizing, and the second holds the rows that did
# not move against the recorded table. The split form (--split 1) prints
# other rows for XM1, XM2, XM5 and XM6 and a least A'on of 42.34 dB.
set box_table {Vds - Vdsat (mV) at ff 85 C 1.14 V, box of OUT/AUXN around 0.745 V, input at 0.6 V
device       centre 0.685/0.685 0.685/0.805 0.805/0.685 0.805/0.805
xmt             124         129         119         129         119
xm1              42          48          37          48          37
xm2              40          32          45          36          49
xm5             143         136         150         136         150
xm6              74          12          17         130         135
xm7              17          20          13          20          13
xm8              17          14          21          14          20
xm9              13          11          15          11          15
xm10             83         145         141          25          22
xmta            148         124         175         124         175
xm3             385         389         380         389         380
xm4             384         432         334         433         335
A'on          45.77       44.17       45.74       42.52       43.44}

set box_run ""
proc box_run {} {
    if {$::box_run eq ""} {
        set ::box_run [handcalc_command --corner ff --temp 85 --vdd 1.14 --box 0.745]
    }
    return $::box_run
}

test handcalc-command-box {the margins over the box as the script prints them} -body {
    lassign [box_run] code output error
    list $code [expr {$output eq $box_table}] $error
} -result {0 1 {}}

# Rows of az_core core bench and hand check, section 6, that the changes
# after commit b0c7fa2 left alone, in mV at the centre and the four
# corners (OUT/AUXN), held to the 1 mV of their rounding.
set recorded {
    xm7  {16 19 13 19 13}
    xm8  {17 14 21 13 20}
    xm9  {13 11 15 11 15}
    xm10 {83 145 141 25 22}
    xmta {148 124 175 124 175}
    xm3  {385 389 380 389 380}
    xm4  {384 432 334 433 335}
}

test handcalc-command-box-recorded {the PMOS side and the auxiliary pair against the recorded table} -body {
    lassign [box_run] code output error
    set checks {}
    dict for {device cells} $recorded {
        if {![regexp -line "^$device\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\$" $output -> a b c d e]} {
            lappend checks "$device missing"
            continue
        }
        foreach printed [list $a $b $c $d $e] cell $cells {
            lappend checks [expr {abs($printed - $cell) <= 1}]
        }
    }
    list $code [llength $checks] [lsort -unique $checks]
} -result {0 35 1}

# A level that is not a number, empty or missing stops the script before
# any ngspice run.
foreach {name level} {garbled abc unit 0.745V empty {}} {
    test handcalc-command-box-$name "--box '$level' is refused" -body {
        handcalc_command --corner ff --temp 85 --vdd 1.14 --box $level
    } -result [list 2 {} "handcalc: --box $level is not a level"]
}

test handcalc-command-box-missing {--box without a level is refused} -body {
    handcalc_command --corner ff --temp 85 --vdd 1.14 --box
} -result {2 {} {handcalc: --box  is not a level}}

cleanupTests
