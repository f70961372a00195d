# Example cells of the shield strip

# Each line ends on the gate of one receiver finger, so the cells hold devices for LVS
lortile::shield_strip ex_lines_bare -layer m2 -lines {A B} -width 0.5 -space 1.2 -length 50 -shield 0 \
    -net VSS -ring VSS -load {nfet_01v8 0.42 0.15} -ports {A B VSS}
lortile::shield_strip ex_shield_strip -layer m2 -lines {A B} -width 0.5 -space 1.2 -length 50 -shield 1 \
    -shield_width 0.5 -net VSS -ring VSS -load {nfet_01v8 0.42 0.15} -ports {A B VSS}
