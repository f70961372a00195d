# Rings and shields the layout must hold

# Every standalone cell keeps its P+ ring on VSS around its content
foreach cell {ex_nfet_row ex_nfet_thick_row ex_pfet_thick_row ex_interdigitated ex_cascode_stack
        ex_ptap_ring segment_array} {
    lortile::require ring $cell ptap VSS [lortile::region $cell]
}
