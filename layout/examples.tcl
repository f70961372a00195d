# Example cells of the library

lortile::device_row ex_nfet_row -device nfet_01v8 -w 2 -l 0.15 -fingers 4 -nets {VSS G D} -bulk VSS -ring VSS
lortile::device_row ex_nfet_thick_row -device nfet_g5v0d10v5 -w 2 -l 0.5 -fingers 4 -nets {VSS G D} -bulk VSS -ring VSS
lortile::device_row ex_pfet_thick_row -device pfet_g5v0d10v5 -w 2 -l 0.5 -fingers 4 -nets {VDD G D} -bulk VDD -ring VSS
lortile::interdigitated ex_interdigitated -device nfet_01v8 -w 2 -l 0.15 -pattern "D A B A B D" \
    -units {A {VSS GA DA} B {VSS GB DB}} -bulk VSS -ring VSS -ports {GA GB DA DB VSS}
lortile::cascode_stack ex_cascode_stack -input {nfet_01v8 2 0.15} -cascode {nfet_g5v0d10v5 2 0.5} \
    -pattern "D A B B A D" -units {A {VSS GA XA CG OUTA} B {VSS GB XB CG OUTB}} -bulk VSS -ring VSS \
    -ports {GA GB CG OUTA OUTB VSS}
lortile::device_row ex_ptap_inner -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -nets {VSS G D} -bulk VSS -ring {}
lortile::ptap_ring ex_ptap_ring -net VSS -around ex_ptap_inner
lortile::common_centroid ex_common_centroid -device nfet_01v8 -w 2 -l 0.5 -pattern "D A B B A D" -rows 2 \
    -units {A {VSS GA DA} B {VSS GB DB}} -bulk VSS -ring VSS -ports {GA GB DA DB VSS}
lortile::cascode_mirror ex_mirror_sink -input {nfet_01v8 2 1} -cascode {nfet_g5v0d10v5 2 0.5} \
    -ref_units 2 -ratios {1 2} -supply VSS -ring VSS
lortile::cascode_mirror ex_mirror_source -input {pfet_g5v0d10v5 2 2} -cascode {pfet_g5v0d10v5 2 0.5} \
    -ref_units 2 -ratios {1 2} -supply VDD -ring VSS
lortile::enable_driver ex_enable_driver -wn 1 -wp 2 -l 0.5 -first {2 2} -output {4 4}
lortile::device_row ex_ntap_inner -device pfet_g5v0d10v5 -w 2 -l 0.5 -fingers 2 -nets {VDD G D} -bulk VDD -ring {}
lortile::ntap_ring ex_ntap_core -net VDD -around ex_ntap_inner
lortile::ptap_ring ex_ntap_ring -net VSS -around ex_ntap_core
lortile::device_row ex_dnw_inner -device nfet_01v8 -w 2 -l 0.15 -fingers 2 -nets {VSS G D} -bulk VSS -ring {}
lortile::ptap_ring ex_dnw_pwell -net VSS -around ex_dnw_inner
lortile::dnw_ring ex_dnw_core -net VDD -around ex_dnw_pwell
lortile::ptap_ring ex_dnw_ring -net VSS -around ex_dnw_core
