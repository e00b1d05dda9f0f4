# ---------------------------------------------------------------------------
# comments.tcl  figures in parameter-file comments against values
# ---------------------------------------------------------------------------

namespace eval comments {
    # comment pattern, then the figure it claims from the file's values
    variable claims {
        {alpha_m = (\S+)}                       {$G1 / $G2}
        {alpha_n = (\S+)}                       {$G4 / $G5}
        {A'on = (\S+)}                          {$G5 * $R3}
        {(\S+) dB with G1}                      {20.0 * log10($G1 * $R1)}
        {(\S+) dB with G3}                      {20.0 * log10($G3 * $R2)}
        {Miller Cc of (\S+) pF}                 {1e12 * $Csh / ($G3 * $R2)}
        {main auxiliary tail, steered at (\S+) mV}    {1e3 * $i_aux_m / $G1}
        {az_core auxiliary tail, steered at (\S+) mV} {1e3 * $i_aux_n / $G4}
    }
}

# A printed figure agrees with a value to half a unit of its last digit.
proc comments::printed {text value} {
    if {![regexp {^-?\d+(?:\.(\d+))?$} $text -> fraction]} { return 0 }
    set unit [expr {10.0 ** (-[string length $fraction])}]
    expr {abs($text - $value) <= 0.5 * $unit * (1.0 + 1e-9)}
}

# Each claim of a parameter file as {key text computed agrees}. A claim
# whose figure cannot be read, or whose values are missing, is an error.
proc comments::check {path} {
    variable claims
    set table [dict merge $bobnul::fourport::keys $bobnul::offset::keys $bobnul::startup::keys]
    set values [bobnul::cli::read_parameters $path $table]
    set bobnul::given [dict create]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set results {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([^#\s=]+)\s*=?[^#]*#\s*(.*)$} $line -> key comment]} continue
        foreach {pattern formula} $claims {
            if {![regexp $pattern $comment -> figure]} continue
            set computed [dict with values { expr $formula }]
            if {![regexp {^-?\d+(?:\.\d+)?$} $figure]} {
                error "comments: $path: $key: figure '$figure' cannot be read"
            }
            lappend results [list $key $figure $computed [printed $figure $computed]]
        }
    }
    return $results
}
