# ---------------------------------------------------------------------------
# handcalc.tcl  main_amp gain, GBW and phase margin by hand
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. lib handcheck.tcl]

namespace eval mainhand {
    variable tolerance 0.30
    variable pi        3.14159265358979323846
    variable load      2e-12
    variable nmos      {xm2 xm4 xm6 xm12 xmz}
    variable pmos      {xm8 xm10 xm11}
    variable caps      {xm6 {css cgsol cjs} xm2 {cdd cgdol cjd}}
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

# Lines "xmN gm V gds V gmb V", "xmN cap NAME V" and "name = V" between the
# markers; any other line there is refused.
proc mainhand::parse {text} {
    variable nmos
    variable pmos
    variable caps
    set op     [dict create]
    set bench  [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "handcalc-begin"} { set inside 1; continue }
        if {$line eq "handcalc-end"}   { set inside 0; continue }
        if {!$inside || $line eq ""} continue
        if {[regexp {^(xm\w+) gm (\S+) gds (\S+) gmb (\S+)$} $line -> dev gm gds gmb]} {
            foreach value [list $gm $gds $gmb] { number $dev $value }
            dict set op $dev gm $gm
            dict set op $dev gds $gds
            dict set op $dev gmb $gmb
        } elseif {[regexp {^(xm\w+) cap (\w+) (\S+)$} $line -> dev name value]} {
            number $dev $value
            dict set op $dev $name $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            number $name $value
            dict set bench $name $value
        } else {
            error "mainhand: unparsed line: $line"
        }
    }
    foreach dev [concat $nmos $pmos] {
        if {![dict exists $op $dev gm]} { error "mainhand: no operating point for $dev" }
    }
    dict for {dev names} $caps {
        foreach name $names {
            if {![dict exists $op $dev $name]} { error "mainhand: no $name for $dev" }
        }
    }
    foreach name {gain_db gbw_mhz pm_deg} {
        if {![dict exists $bench $name]} { error "mainhand: no bench figure $name" }
    }
    list $op $bench
}

proc mainhand::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "mainhand: $name has a value that is not a number: $value"
    }
}

# ---------------------------------------------------------------------------
# Small-signal model
# ---------------------------------------------------------------------------

proc mainhand::cascode {gm gmb gds rsource} {
    set ro [expr {1.0 / $gds}]
    expr {$ro + $rsource + ($gm + $gmb) * $ro * $rsource}
}

# First stage as in az_core: XM6 over XM2 against XM10 over XM8 and XM4.
# Second stage XM11 against XM12. GBW = G1/(2 pi Cc), the second pole
# gm11/(2 pi C_L), the zero of Cc with the triode device XMZ at
# 1/(2 pi Cc (1/gm11 - Rz)), negative when it lies in the left half, and
# the pole of the cascode source XR, gm6/(2 pi C_XR).
proc mainhand::figures {op cc} {
    variable pi
    variable load
    set rn [cascode [dict get $op xm6 gm] [dict get $op xm6 gmb] [dict get $op xm6 gds] \
        [expr {1.0 / [dict get $op xm2 gds]}]]
    set rp [cascode [dict get $op xm10 gm] [dict get $op xm10 gmb] [dict get $op xm10 gds] \
        [expr {1.0 / ([dict get $op xm8 gds] + [dict get $op xm4 gds])}]]
    set r1 [expr {$rn * $rp / ($rn + $rp)}]
    set g1 [dict get $op xm2 gm]
    set gm11 [dict get $op xm11 gm]
    set first  [expr {$g1 * $r1}]
    set second [expr {$gm11 / ([dict get $op xm11 gds] + [dict get $op xm12 gds])}]
    set rz [expr {1.0 / [dict get $op xmz gds]}]
    set node 0.0
    foreach {dev names} {xm6 {css cgsol cjs} xm2 {cdd cgdol cjd}} {
        foreach name $names { set node [expr {$node + abs([dict get $op $dev $name])}] }
    }
    set gbw  [expr {$g1 / (2.0 * $pi * $cc)}]
    set p2   [expr {$gm11 / (2.0 * $pi * $load)}]
    set zero [expr {1.0 / (2.0 * $pi * $cc * (1.0 / $gm11 - $rz))}]
    set pc   [expr {([dict get $op xm6 gm] + [dict get $op xm6 gmb]) / (2.0 * $pi * $node)}]
    set phase [expr {90.0 - atan($gbw / $p2) * 180.0 / $pi - atan($gbw / $pc) * 180.0 / $pi
        - atan($gbw / $zero) * 180.0 / $pi}]
    dict create rn $rn rp $rp r1 $r1 first $first second $second \
        gain [expr {$first * $second}] gbw $gbw p2 $p2 zero $zero pc $pc pm $phase rz $rz \
        node $node
}

# ---------------------------------------------------------------------------
# Compensation capacitor
# ---------------------------------------------------------------------------

# Cc of the netlist's cap_cmim from the kit's typical area capacitance and
# the edge capacitance of its model.
proc mainhand::capacitance {netlist models} {
    set handle [open $models/cornerCAP.lib]
    set text [read $handle]
    close $handle
    set start [string first ".LIB cap_typ\n" $text]
    if {$start < 0 || ![regexp {\.param cap_carea\s*=\s*(\S+)} [string range $text $start end] -> area]} {
        error "mainhand: no area capacitance of cap_cmim in $models/cornerCAP.lib"
    }
    number area $area
    set handle [open $models/capacitors_mod.lib]
    set text [read $handle]
    close $handle
    if {![regexp {\.model cmim_core C \([^)]*CJSW=([^ )]+)} $text -> edge]} {
        error "mainhand: no edge capacitance of cap_cmim in $models/capacitors_mod.lib"
    }
    number edge $edge
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line {^XCC\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)u\s+l=(\S+)u\s+m=(\d+)\s*$} $text -> w l m]} {
        error "mainhand: no Cc of cap_cmim in $netlist"
    }
    # the kit's model takes w and l in micrometres (l/sf with sf = 1e-6)
    expr {$m * ($area * $w * $l + $edge * 2.0 * ($w + $l))}
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

proc mainhand::agrees {hand bench} {
    variable tolerance
    handcheck::agrees mainhand $tolerance $hand $bench
}

proc mainhand::compare {hand bench} {
    set rows {}
    set ok 1
    foreach {name handvalue benchvalue} [list \
            gain [dict get $hand gain] [expr {pow(10, [dict get $bench gain_db] / 20.0)}] \
            gbw  [dict get $hand gbw]  [expr {1e6 * [dict get $bench gbw_mhz]}] \
            pm   [dict get $hand pm]   [dict get $bench pm_deg]] {
        lassign [agrees $handvalue $benchvalue] pass difference
        if {!$pass} { set ok 0 }
        lappend rows [list $name $handvalue $benchvalue $difference $pass]
    }
    list $ok $rows
}

# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

proc mainhand::deck {root corner temp vdd} {
    variable nmos
    variable pmos
    variable caps
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set handle [open $root/benches/main_amp/main.sp]
    set bench [read $handle]
    close $handle
    if {![regexp {(?s)^[^\n]*\n(.*?)\n\.control} $bench -> circuit]} {
        error "mainhand: no circuit before .control in the main bench"
    }
    set lines [list "* mainhand $corner $temp C $vdd V" \
        ".lib $models/cornerMOSlv.lib mos_$corner" ".lib $models/cornerCAP.lib cap_typ" \
        ".temp $temp" ".param vdd=$vdd" ".include $root/design/main_amp.spice" \
        $circuit ".control" "set num_threads=1" "op" "echo handcalc-begin"]
    foreach dev [concat $nmos $pmos] {
        set model [expr {$dev in $pmos ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set path "@n.xdut.$dev.n$model"
        lappend lines "echo $dev gm \$&${path}\[gm\] gds \$&${path}\[gds\] gmb \$&${path}\[gmb\]"
    }
    dict for {dev names} $caps {
        foreach name $names {
            lappend lines "echo $dev cap $name \$&@n.xdut.$dev.nsg13_lv_nmos\[$name\]"
        }
    }
    lappend lines "echo handcalc-end" "ac dec 40 0.1 1e9" \
        "meas ac gain_db find vdb(out) at=1" "meas ac ugf when vdb(out)=0" \
        "let phase_out = cph(v(out))" "meas ac phase_ugf find phase_out when vdb(out)=0" \
        "let gbw_mhz = ugf/1e6" "let pm_deg = 180 + phase_ugf*180/pi" \
        "echo handcalc-begin" "echo gain_db = \$&gain_db" "echo gbw_mhz = \$&gbw_mhz" \
        "echo pm_deg = \$&pm_deg" "echo handcalc-end" ".endc" ".end"
    return [join $lines \n]\n
}

proc mainhand::run {root folder corner temp vdd} {
    handcheck::ngspice mainhand $folder [deck $root $corner $temp $vdd]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# tclsh benches/main_amp/handcalc.tcl [--corner tt] [--temp 27] [--vdd 1.2]
proc mainhand::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ../..]]
    set corner tt; set temp 27; set vdd 1.2
    foreach {key value} $argv {
        switch -- $key {
            --corner { set corner $value }
            --temp   { set temp   $value }
            --vdd    { set vdd    $value }
            default  { error "mainhand: unknown option $key" }
        }
    }
    lassign [parse [run $root $root/build/mainhand/$corner $corner $temp $vdd]] op bench
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set cc [capacitance $root/design/main_amp.spice $models]
    set hand [figures $op $cc]
    puts [format "Cc = %.4g F  R1 = %.4g ohm  first stage %.4g  second stage %.4g" \
        $cc [dict get $hand r1] [dict get $hand first] [dict get $hand second]]
    puts [format "p2 = %.4g Hz  zero = %.4g Hz  XR pole = %.4g Hz  Rz = %.4g ohm" \
        [dict get $hand p2] [dict get $hand zero] [dict get $hand pc] [dict get $hand rz]]
    lassign [compare $hand $bench] ok rows
    puts [handcheck::table $rows]
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mainhand::main $argv} ok]} {
        puts stderr $ok
        exit 2
    }
    exit [expr {$ok ? 0 : 1}]
}
