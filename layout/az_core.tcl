# ---------------------------------------------------------------------------
# az_core.tcl  layout of the telescopic input stage
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib layout.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

dict set settings top_cell    az_core
dict set settings schematic   design/az_core.spice
dict set settings mag_folder  build/mag
dict set settings gds_folder  build/gds
dict set settings ground      VSS
dict set settings supply      VDD

# Device rows, bottom row first. A row "*" takes every unit of the area's
# devices that no other row names, in schematic order. The primary pair
# takes two rows, ABBA over BAAB, because its gate tracks need two levels
# in each channel and the library alternates which input lies lower.
dict set settings nmos_rows {
    {XMBC XMRS XMB XMTA XMRFP XMT XMT XMRF XMTA XMRM XMRC XMBP}
    {XM3  XM4  XM4  XM3}
    {XM1  XM2  XM2  XM1}
    {XM2  XM1  XM1  XM2}
    {XM5  XM6}
}
dict set settings pmos_rows {
    {XMPD XMPS XM9  XM10 XMPW XMPT}
    {XM7  XM8  XM8  XM7}
}

# spine order
dict set settings centred_nets  {TAILP TAILA}
dict set settings mirrored_nets {{INP INN} {XL XR} {YL OUT} {PL PR}}
dict set settings probed_nets   {XL XR YL PL PR VBN VBP TAILP TAILA TR RR PQ}

# lengths in grid steps of 5 nm
dict set settings device_gap     100
dict set settings channel_edge   100
dict set settings zone_gap       240
dict set settings track_pitch    120
dict set settings track_width     60
dict set settings min_track      200
dict set settings via_size        40
dict set settings pad_size        60
dict set settings stack_pad       80
dict set settings spine_pitch    160
dict set settings spine_width     60
dict set settings ring_inset_x   200
dict set settings ring_inset_y   160
dict set settings ring_gap       400
dict set settings ring_metal      16
dict set settings tap_half        30
dict set settings tap_contact     80
dict set settings label_room     200

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

if {[catch {layout::draw $settings} problem]} {
    puts stderr "az_core.tcl: $problem"
    puts stderr $::errorInfo
    exit 1
}
exit 0
