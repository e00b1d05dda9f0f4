# ---------------------------------------------------------------------------
# layout.tcl  settings and drawing steps of a cell
# ---------------------------------------------------------------------------

namespace eval layout {
    variable folder   [file dirname [file normalize [info script]]]
    variable settings [dict create]
    variable required {
        top_cell      schematic     mag_folder    gds_folder
        ground        supply        nmos_rows     pmos_rows
        centred_nets  mirrored_nets probed_nets
        device_gap    channel_edge  zone_gap      track_pitch   track_width
        min_track     via_size      pad_size      stack_pad     spine_pitch
        spine_width   ring_inset_x  ring_inset_y  ring_gap      ring_metal
        tap_half      tap_contact   label_room
    }
}

foreach part {schematic geometry cells rows route rings labels} {
    source [file join $layout::folder $part.tcl]
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# Copies the named settings of the cell being drawn into the caller.
proc layout::use {args} {
    variable settings
    foreach name $args {
        upvar 1 $name value
        set value [dict get $settings $name]
    }
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# The GDS path is fixed before Magic moves into the folder of the cells.
proc layout::draw {cell_settings} {
    variable settings
    variable required
    foreach name $required {
        if {![dict exists $cell_settings $name]} {
            error "the settings of the cell lack $name"
        }
    }
    set settings $cell_settings
    use top_cell schematic gds_folder
    set gds_file [file normalize [file join $gds_folder $top_cell.gds]]

    # rows and units
    lassign [read_schematic $schematic $top_cell] ports devices
    lassign [build_rows $devices] instances rows

    # devices and placement
    open_cell
    set instances [make_devices $instances]
    set positions [unit_positions $rows $instances]
    set tracks [assign_tracks $rows $instances $devices $positions]
    lassign [place_rows $rows $instances $tracks $positions] track_y ring
    set terminals [read_placed_terminals $instances]

    # wiring
    set track_vias [wire_devices $instances $devices $terminals $track_y $ring]
    lassign [draw_spines $track_vias $track_y $ring] \
        track_vias net_tracks spine_slot spine_ys
    set track_span [draw_tracks $track_vias $track_y]

    # rings and taps
    draw_rings $ring
    draw_taps $ring $rows $tracks $track_y
    paint_shapes

    # labels and output
    put_labels $ports $ring $net_tracks $spine_slot $spine_ys \
        $track_y $track_vias $track_span
    write_cell $gds_file
}
