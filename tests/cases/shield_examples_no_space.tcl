# Example cells of the shield strip

lortile::shield_strip ex_lines_bare -layer m2 -lines {A B} -width 0.5 -length 50 -shield 0 \
    -net VSS -ring VSS -ports {A B VSS}
