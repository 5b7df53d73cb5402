namespace eval template {

    # SITE
    variable site        birch12t
    variable site_width  0.48
    variable height      5.04

    # TRACKS
    variable m1_pitch    0.42      ;# horizontal, y = 0.42 j
    variable m1_tracks   13
    variable m2_pitch    0.48      ;# vertical, x = 0.48 k from the cell origin
    variable m2_offset   0.0

    # Rails are centred on the bottom and top edges, so a flipped row shares them.
    variable rail_width  0.36

    # WELLS AND IMPLANTS
    variable nwell_y     2.40      ;# lower NWell edge
    variable nwell_side  0.24      ;# past the left and right edges
    variable nwell_top   0.39      ;# past the top edge
    variable psd_y0      2.40
    variable psd_y1      4.86
    variable psd_side    0.07

    # Active stays inside these limits, so no pSD or NWell edge moves from cell to cell.
    variable active_keepout 0.12   ;# from the left and right edges
    variable nactive_y0  0.48
    variable nactive_y1  2.09
    variable pactive_y0  2.71
    variable pactive_y1  4.56

    # Taps. LU.a and LU.b allow 20 um from any diffusion to a tie, so a tap every
    # 80 sites (38.4 um) leaves every device within 19.2 um of one.
    variable tap_sites   80

    # BLOCKS
    # The core starts on both track grids, so every cell's pins stay on them.
    variable block_utilisation 0.40
    variable block_margin_sites 8      ;# core to die, left and right
    variable block_margin_rows 1       ;# core to die, top and bottom
    variable stripe_layer Metal4
    variable stripe_width 1.20
    variable stripe_pitch 19.20        ;# 40 sites
    variable stripe_offset 4.80
    variable signal_layers Metal2-Metal4
    variable pin_layers  {Metal3 Metal2} ;# horizontal, vertical

    # Domino pull-down guard ring (ptap1)
    variable guard_width 0.30
    variable guard_space 0.34

    # Pin access: Via1 with its Metal1 enclosure
    variable access_x    0.21
    variable access_y    0.29
}

proc template::track_y {j} {
    variable m1_pitch
    return [expr {$j * $m1_pitch}]
}

proc template::column_x {k} {
    variable m2_pitch
    variable m2_offset
    return [expr {$m2_offset + $k * $m2_pitch}]
}

proc template::sites {width} {
    variable site_width
    return [expr {int(ceil($width / $site_width - 1e-6))}]
}
