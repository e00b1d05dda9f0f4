# ---------------------------------------------------------------------------
# pkgIndex.tcl  package index of BOBNUL
# ---------------------------------------------------------------------------

package ifneeded bobnul 0.1 [list apply {{dir} {
    foreach file {bobnul.tcl units.tcl fourport.tcl tables.tcl noise.tcl chopper.tcl offset.tcl startup.tcl cli.tcl} {
        source [file join $dir $file]
    }
    package provide bobnul 0.1
}} $dir]
