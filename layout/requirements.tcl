# Rings and shields the layout must hold

# Every standalone cell keeps its P+ ring on VSS around its content
foreach cell {ex_nfet_row ex_nfet_thick_row ex_pfet_thick_row ex_interdigitated ex_cascode_stack
        ex_ptap_ring segment_array ex_common_centroid ex_mirror_sink ex_mirror_source ex_enable_driver
        ex_ntap_ring ex_dnw_ring ex_lines_bare ex_shield_strip ex_mim_cap ex_poly_res} {
    lortile::require ring $cell ptap VSS [lortile::region $cell]
}

# The N+ ring keeps the PMOS row's well on VDD
lortile::require ring ex_ntap_core ntap VDD [lortile::region ex_ntap_core]

# The isolated p-well: a P+ ring on VSS inside a deep n-well ring on VDD
lortile::require ring ex_dnw_pwell ptap VSS [lortile::region ex_dnw_pwell]
lortile::require ring ex_dnw_core dnw VDD [lortile::region ex_dnw_core]

# The strip between the two example lines, over their whole run
lortile::require shield ex_shield_strip {A B} VSS m2 50
