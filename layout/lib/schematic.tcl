# ---------------------------------------------------------------------------
# schematic.tcl  SPICE reader for the drawn devices
# ---------------------------------------------------------------------------

# SPICE number to micrometres
proc layout::spice_microns {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "cannot read the value '$text'"
    }
    set scale 1.0
    foreach {unit factor} $scales {
        if {[string first $unit [string tolower $suffix]] == 0} {
            set scale $factor
            break
        }
    }
    set microns [format %.4f [expr {$number * $scale * 1e6}]]
    return [string trimright [string trimright $microns 0] .]
}

# ports and devices of one subcircuit
proc layout::read_schematic {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n[ \t]*\+} $text " " text

    set inside 0
    set ports {}
    set devices [dict create]
    foreach line [split $text \n] {
        regsub {[;$].*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq "" || [string index $key 0] eq "*"} continue
        if {$key eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$key eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        set model [string tolower [lindex $words 5]]
        if {![regexp {^[xm]} $key] || $model ni {sg13_lv_nmos sg13_lv_pmos}} {
            error "$path: only sg13_lv_nmos and sg13_lv_pmos are drawn, not '$line'"
        }
        set device [dict create model $model \
            drain [lindex $words 1] gate [lindex $words 2] \
            source [lindex $words 3] bulk [lindex $words 4] \
            w "" l "" ng 1 m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> name value]} continue
            switch -- [string tolower $name] {
                w       {dict set device w [spice_microns $value]}
                l       {dict set device l [spice_microns $value]}
                ng - nf {dict set device ng $value}
                m       {dict set device m $value}
            }
        }
        if {[dict get $device w] eq "" || [dict get $device l] eq ""} {
            error "$path: no w or l in '$line'"
        }
        dict set devices [lindex $words 0] $device
    }
    if {$ports eq ""} {
        error "$path holds no .subckt $cell"
    }
    return [list $ports $devices]
}
