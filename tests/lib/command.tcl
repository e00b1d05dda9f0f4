# ---------------------------------------------------------------------------
# command.tcl  run bin/bobnul and write test inputs
# ---------------------------------------------------------------------------

# Runs bin/bobnul in FOLDER; gives exit code, standard output and
# standard error, each trimmed.
proc bobnul_run {folder args} {
    file mkdir $folder
    set status [catch {
        exec tclsh $::root/bin/bobnul {*}$args >$folder/stdout 2>$folder/stderr
    } result options]
    set texts {}
    foreach stream {stdout stderr} {
        set handle [open $folder/$stream]
        fconfigure $handle -encoding utf-8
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

proc write_text {filename text {encoding utf-8}} {
    file mkdir [file dirname $filename]
    set handle [open $filename w]
    fconfigure $handle -encoding $encoding
    puts -nonewline $handle $text
    close $handle
    return $filename
}

# A copy of SOURCE with one regsub applied, which must match.
proc text_variant {source filename from to} {
    set handle [open $source]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    if {![regsub -line -- $from $text $to text]} {
        error "variant [file tail $filename]: pattern not found"
    }
    write_text $filename $text
}
