# ---------------------------------------------------------------------------
# handcalc.tcl  az_core gains by hand from the operating point
# ---------------------------------------------------------------------------

lappend auto_path [file normalize [file join [file dirname [info script]] .. ..]]
package require bobnul
source [file join [file dirname [info script]] .. lib handcheck.tcl]

namespace eval handcalc {
    variable tolerance 0.30
    variable devices   {xm1 xm2 xm3 xm4 xm6 xm7 xm8 xm10}
    variable pmos      {xm7 xm8 xm9 xm10 xmpd xmps xmpw xmpt}
    variable stack     {xmt xm1 xm2 xm5 xm6 xm7 xm8 xm9 xm10 xmta xm3 xm4}
    variable half      0.06
    variable systematic 3e-3

    # mismatched pairs: device, kind, and the device whose gm refers it
    variable pairs {
        primary    xm1  nmos
        load       xm7  pmos
        auxiliary  xm3  nmos
    }
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

# Lines "xmN gm V gds V gmb V" and "name = V"; anything else after the op
# marker is refused, so a changed ngspice output never reads as zero.
proc handcalc::parse {text} {
    variable devices
    set op      [dict create]
    set bench   [dict create]
    set margins [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "handcalc-begin"} { set inside 1; continue }
        if {$line eq "handcalc-end"}   { set inside 0; continue }
        if {!$inside || $line eq ""} continue
        if {[regexp {^(xm\d+) gm (\S+) gds (\S+) gmb (\S+)$} $line -> dev gm gds gmb]} {
            foreach value [list $gm $gds $gmb] {
                if {![string is double -strict $value]} {
                    error "handcalc: $dev has a value that is not a number: $value"
                }
            }
            dict set op $dev [dict create gm $gm gds $gds gmb $gmb]
        } elseif {[regexp {^margin (xm\w+) vds (\S+) vdss (\S+)$} $line -> dev vds vdss]} {
            foreach value [list $vds $vdss] {
                if {![string is double -strict $value]} {
                    error "handcalc: $dev has a margin value that is not a number: $value"
                }
            }
            dict set margins $dev [margin $vds $vdss]
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "handcalc: $name = $value is not a number"
            }
            dict set bench $name $value
        } else {
            error "handcalc: unparsed line: $line"
        }
    }
    foreach dev $devices {
        if {![dict exists $op $dev]} { error "handcalc: no operating point for $dev" }
    }
    foreach name {gain_db aux_gain_db} {
        if {![dict exists $bench $name]} { error "handcalc: no bench figure $name" }
    }
    return [list $op $bench $margins]
}

# Vds - Vdsat in magnitudes, for NMOS and PMOS alike
proc handcalc::margin {vds vdss} {
    expr {abs($vds) - abs($vdss)}
}

# ---------------------------------------------------------------------------
# Small-signal model
# ---------------------------------------------------------------------------

# Output node of the right branch: NMOS cascode xm6 over the primary device
# xm2, PMOS cascode xm10 over the mirror output xm8 in parallel with the
# auxiliary device xm4, whose drain joins the cascode source PR.
proc handcalc::cascode {gm gmb gds rsource} {
    set ro [expr {1.0 / $gds}]
    return [expr {$ro + $rsource + ($gm + $gmb) * $ro * $rsource}]
}

proc handcalc::gains {op} {
    foreach dev {xm2 xm4 xm6 xm8 xm10} {
        foreach key {gm gds gmb} { set $key.$dev [dict get $op $dev $key] }
    }
    set rn [cascode [set gm.xm6]  [set gmb.xm6]  [set gds.xm6]  [expr {1.0 / [set gds.xm2]}]]
    set rp [cascode [set gm.xm10] [set gmb.xm10] [set gds.xm10] \
        [expr {1.0 / ([set gds.xm8] + [set gds.xm4])}]]
    set rout [expr {$rn * $rp / ($rn + $rp)}]
    set g1 [expr {0.5 * ([dict get $op xm1 gm] + [dict get $op xm2 gm])}]
    set g5 [expr {0.5 * ([dict get $op xm3 gm] + [dict get $op xm4 gm])}]
    return [dict create rout $rout rn $rn rp $rp g1 $g1 g5 $g5 \
        a_on [expr {$g1 * $rout}] a_aux [expr {$g5 * $rout}] alpha [expr {$g1 / $g5}]]
}

# ---------------------------------------------------------------------------
# Raw offset and the range rule
# ---------------------------------------------------------------------------

# Pelgrom coefficients of the kit's mismatch library in V um, as
# {nmos A pmos A}, read by BOBNUL's offset model.
proc handcalc::pelgrom {path} {
    bobnul::offset::pelgrom $path
}

# Gate area W x L x m in um^2 of one device of the netlist.
proc handcalc::area {text dev} {
    if {![regexp -nocase -line "^$dev\\s.*\\sw=(\\S+)u\\s+l=(\\S+)u\\s+ng=\\d+\\s+m=(\\d+)\\s*$" $text -> w l m]
            || ![string is double -strict $w] || ![string is double -strict $l]} {
        error "handcalc: no size of $dev in the netlist"
    }
    expr {double($w) * $l * $m}
}

# Input-referred raw offset sigma in V: each pair's difference sigma,
# sqrt(2) A/sqrt(W L m), referred to the primary input by gm/gm1.
proc handcalc::sigma {op areas coefficients} {
    variable pairs
    set gm1 [dict get $op xm1 gm]
    set total 0.0
    set parts [dict create]
    foreach {name dev kind} $pairs {
        set part [expr {sqrt(2.0) * [dict get $coefficients $kind]
            / sqrt([dict get $areas $dev]) * [dict get $op $dev gm] / $gm1}]
        dict set parts $name $part
        set total [expr {$total + $part * $part}]
    }
    dict set parts total [expr {sqrt($total)}]
    return $parts
}

# alpha (6 sigma + V_sys), the largest excursion of the hold node
proc handcalc::excursion {alpha sigma} {
    variable systematic
    expr {$alpha * (6.0 * $sigma + $systematic)}
}

proc handcalc::offset_lines {root op hand} {
    variable pairs
    set handle [open $root/design/az_core.spice]
    set text [read $handle]
    close $handle
    set areas [dict create]
    foreach {name dev kind} $pairs { dict set areas $dev [area $text $dev] }
    set coefficients [pelgrom $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib]
    set parts [sigma $op $areas $coefficients]
    set lines [list [format "raw offset sigma: primary %.2f mV, load %.2f mV, auxiliary %.2f mV, total %.2f mV" \
        {*}[lmap key {primary load auxiliary total} { expr {1e3 * [dict get $parts $key]} }]]]
    lappend lines [format "range: alpha (6 sigma + 3 mV) = %.1f mV" \
        [expr {1e3 * [excursion [dict get $hand alpha] [dict get $parts total]]}]]
    join $lines \n
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

proc handcalc::agrees {hand bench} {
    variable tolerance
    handcheck::agrees handcalc $tolerance $hand $bench
}

proc handcalc::compare {hand bench} {
    set rows {}
    set ok 1
    set pairs [list \
        A_on   [dict get $hand a_on]  [expr {pow(10, [dict get $bench gain_db] / 20.0)}] \
        A'_on  [dict get $hand a_aux] [expr {pow(10, [dict get $bench aux_gain_db] / 20.0)}] \
        alpha  [dict get $hand alpha] [expr {pow(10, ([dict get $bench gain_db] - [dict get $bench aux_gain_db]) / 20.0)}]]
    foreach {name handvalue benchvalue} $pairs {
        lassign [agrees $handvalue $benchvalue] pass difference
        if {!$pass} { set ok 0 }
        lappend rows [list $name $handvalue $benchvalue $difference $pass]
    }
    return [list $ok $rows]
}

# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

# Levels is a dict of vout, vauxp and vauxn; the bench's own line of
# levels is replaced, and a bench without one fails.
proc handcalc::deck {root corner temp vdd {levels {}} {netlist {}}} {
    variable devices
    variable pmos
    variable stack
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set bench [read [set handle [open $root/benches/az_core/core.sp]]]
    close $handle
    if {![regexp {(?s)^[^\n]*\n(.*?)\n\.control} $bench -> circuit]} {
        error "handcalc: no circuit before .control in the core bench"
    }
    set values [dict merge {vout 0.745 vauxp 0.745 vauxn 0.745 vin 0.6} $levels]
    set line [format ".param vout=%s vauxp=%s vauxn=%s vin=%s" [dict get $values vout] \
        [dict get $values vauxp] [dict get $values vauxn] [dict get $values vin]]
    if {![regsub -line {^\.param vout=\S+ vauxp=\S+ vauxn=\S+ vin=\S+$} $circuit $line circuit]} {
        error "handcalc: no line of levels in the core bench"
    }
    if {$netlist eq ""} { set netlist $root/design/az_core.spice }
    set lines [list "* handcalc $corner $temp C $vdd V" \
        ".lib $models/cornerMOSlv.lib mos_$corner" \
        ".temp $temp" ".param vdd=$vdd" ".include $netlist" \
        $circuit ".control" "set num_threads=1" "op" "echo handcalc-begin"]
    foreach dev $devices {
        set model [expr {$dev in $pmos ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set path "@n.xdut.$dev.n$model"
        lappend lines "echo $dev gm \$&${path}\[gm\] gds \$&${path}\[gds\] gmb \$&${path}\[gmb\]"
    }
    foreach dev $stack {
        set model [expr {$dev in $pmos ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set path "@n.xdut.$dev.n$model"
        lappend lines "echo margin $dev vds \$&${path}\[vds\] vdss \$&${path}\[vdss\]"
    }
    lappend lines "echo handcalc-end" \
        "ac dec 10 0.1 1e8" "meas ac gain_db find vdb(out) at=1" \
        "alter vinp acmag=0" "alter vauxp acmag=1" \
        "ac dec 10 0.1 1e8" "meas ac aux_gain_db find vdb(out) at=1" \
        "echo handcalc-begin" "echo gain_db = \$&ac1.gain_db" \
        "echo aux_gain_db = \$&aux_gain_db" "echo handcalc-end" ".endc" ".end"
    return [join $lines \n]\n
}

proc handcalc::run {root folder corner temp vdd {levels {}} {netlist {}}} {
    handcheck::ngspice handcalc $folder [deck $root $corner $temp $vdd $levels $netlist]
}

# ---------------------------------------------------------------------------
# Margins over the box
# ---------------------------------------------------------------------------

# Vds - Vdsat of every stack device at the centre and at the four corners
# of the box of OUT and AUXN, AUXP at the centre. Gives a list of
# {label margins-dict}, and fails when a device has no margin.
proc handcalc::box {root corner temp vdd centre {netlist {}} {vin 0.6}} {
    variable half
    variable stack
    set low  [format %.3f [expr {$centre - $half}]]
    set high [format %.3f [expr {$centre + $half}]]
    set points [list centre [list vout $centre vauxn $centre]]
    foreach vout [list $low $high] {
        foreach vauxn [list $low $high] {
            lappend points $vout/$vauxn [list vout $vout vauxn $vauxn]
        }
    }
    set columns {}
    set index 0
    foreach {label levels} $points {
        dict set levels vauxp $centre
        dict set levels vin $vin
        set folder $root/build/handcalc/box/[incr index]
        lassign [parse [run $root $folder $corner $temp $vdd $levels $netlist]] op bench margins
        foreach dev $stack {
            if {![dict exists $margins $dev]} { error "handcalc: no margin for $dev at $label" }
        }
        lappend columns [list $label $margins [dict get $bench aux_gain_db]]
    }
    return $columns
}

proc handcalc::box_table {columns} {
    variable stack
    set labels [lmap column $columns { lindex $column 0 }]
    set lines [list [format "%-6s %s" device [join [lmap label $labels { format %12s $label }] ""]]]
    foreach dev $stack {
        set cells [lmap column $columns {
            format %12.0f [expr {1e3 * [dict get [lindex $column 1] $dev]}]
        }]
        lappend lines [format "%-6s %s" $dev [join $cells ""]]
    }
    set gains [lmap column $columns { format %12.2f [lindex $column 2] }]
    lappend lines [format "%-6s %s" "A'on" [join $gains ""]]
    join $lines \n
}

# A copy of the netlist in which the follower half XMRF takes its gate
# from a source at the input level instead of INN. The core bench emulates
# the core's offset by moving INN, which also moves that half; in the
# amplifier the offset sits inside the devices and both halves stay at the
# input level. XMRFP on INP is left as it is.
proc handcalc::split_netlist {root vin} {
    set handle [open $root/design/az_core.spice]
    set text [read $handle]
    close $handle
    if {![regsub -line {^XMRF(\s+)VDD(\s+)INN(\s+)TR(\s)} $text "XMRF\\1VDD\\2RFG\\3TR\\4" text]} {
        error "handcalc: no follower XMRF on INN in the netlist"
    }
    regsub -line {^(\.ends az_core)$} $text "VRFG  RFG   VSS   $vin\n\\1" text
    set path $root/build/handcalc/split/az_core.spice
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh benches/az_core/handcalc.tcl [--corner tt] [--temp 27] [--vdd 1.2]
#     [--box CENTRE [--vin 0.6] [--split 1]]
proc handcalc::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ../..]]
    set corner tt; set temp 27; set vdd 1.2; set centre ""; set split 0; set vin 0.6
    # --box given empty or as the last word without a level is refused
    # below, rather than read as no box
    set boxed 0
    foreach {key value} $argv {
        switch -- $key {
            --corner { set corner $value }
            --temp   { set temp   $value }
            --vdd    { set vdd    $value }
            --box    { set centre $value; set boxed 1 }
            --vin    { set vin    $value }
            --split  { set split  $value }
            default  { error "handcalc: unknown option $key" }
        }
    }
    if {$boxed} {
        if {![string is double -strict $centre]} { error "handcalc: --box $centre is not a level" }
        set netlist ""
        if {$split} { set netlist [split_netlist $root $vin] }
        puts "Vds - Vdsat (mV) at $corner $temp C $vdd V, box of OUT/AUXN around $centre V, input at $vin V"
        puts [box_table [box $root $corner $temp $vdd $centre $netlist $vin]]
        return 1
    }
    lassign [parse [run $root $root/build/handcalc/$corner $corner $temp $vdd]] op bench
    set hand [gains $op]
    puts [format "%-6s %12s %12s %12s" device gm gds gmb]
    foreach dev [lsort -dictionary [dict keys $op]] {
        puts [format "%-6s %12.4e %12.4e %12.4e" $dev \
            [dict get $op $dev gm] [dict get $op $dev gds] [dict get $op $dev gmb]]
    }
    puts [format "Rn = %.4g ohm  Rp = %.4g ohm  Rout = %.4g ohm" \
        [dict get $hand rn] [dict get $hand rp] [dict get $hand rout]]
    puts [offset_lines $root $op $hand]
    lassign [compare $hand $bench] ok rows
    puts [handcheck::table $rows]
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {handcalc::main $argv} ok]} {
        puts stderr $ok
        exit 2
    }
    exit [expr {$ok ? 0 : 1}]
}
