# ---------------------------------------------------------------------------
# bench.tcl  run a bench deck on a stand-in cell
# ---------------------------------------------------------------------------

# The deck gets the header that signoff would give it, with the stand-in in
# place of the cell and no kit models, so the measurement alone is tested.
# Levels, when given, replace the values of the deck's own .param line
# that names them, and a name the deck does not set fails.
proc bench_on_stub {root deck stub folder {vdd 1.2} {levels {}}} {
    set handle [open $root/$deck]
    set body [read $handle]
    close $handle
    set title [lindex [split $body \n] 0]
    set rest  [join [lrange [split $body \n] 1 end] \n]
    dict for {name value} $levels {
        if {![regsub -line "^(\\.param\\s.*\\m$name)=\\S+" $rest "\\1=$value" rest]} {
            error "bench_on_stub: $deck sets no .param $name"
        }
    }
    file mkdir $folder
    set handle [open $folder/run.sp w]
    puts $handle "$title\n.param vdd=$vdd\n.include $root/$stub\n$rest"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$status || [regexp -line {^Error|^\s*Error} $output]} {
        error "bench failed on $stub: [string range $output end-300 end]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} [string trim $line] -> name value]
            && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
