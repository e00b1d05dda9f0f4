# ---------------------------------------------------------------------------
# handcheck.tcl  shared steps of the hand calculations
# ---------------------------------------------------------------------------

namespace eval handcheck {}

# Relative difference of the bench figure from the hand figure, and
# whether it is within the tolerance; both must be positive, so a swapped
# sign or a missing figure never passes.
proc handcheck::agrees {prefix tolerance hand bench} {
    foreach value [list $hand $bench] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$prefix: cannot compare '$hand' with '$bench'"
        }
    }
    set difference [expr {abs($bench - $hand) / $hand}]
    list [expr {$difference <= $tolerance}] $difference
}

# Rows {name hand bench difference pass} as a table.
proc handcheck::table {rows} {
    set lines [list [format "%-6s %12s %12s %10s" figure hand bench difference]]
    foreach row $rows {
        lassign $row name handvalue benchvalue difference pass
        lappend lines [format "%-6s %12.4g %12.4g %9.1f%% %s" $name $handvalue $benchvalue \
            [expr {100 * $difference}] [expr {$pass ? "agrees" : "DIFFERS"}]]
    }
    join $lines \n
}

# Runs a deck in its own folder with the kit's .spiceinit beside it, and
# keeps the output there as ngspice.log.
proc handcheck::ngspice {prefix folder deck} {
    if {[auto_execok ngspice] eq ""} { error "$prefix: no ngspice on the PATH" }
    file mkdir $folder
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set handle [open $folder/handcalc.sp w]
    puts -nonewline $handle $deck
    close $handle
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b handcalc.sp 2>@1} output]
    cd $here
    set handle [open $folder/ngspice.log w]
    puts -nonewline $handle $output
    close $handle
    if {$status} { error "$prefix: ngspice failed in $folder: [string range $output end-400 end]" }
    return $output
}
