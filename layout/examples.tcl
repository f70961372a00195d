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
