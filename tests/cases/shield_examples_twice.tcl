# Example cells of the shield strip

lortile::shield_strip ex_lines_bare -layer m2 -lines {A B} -width 0.5 -space 1.2 -length 50 -shield 0
lortile::shield_strip ex_lines_bare -layer m2 -lines {A B} -width 0.5 -space 2.4 -length 50 -shield 0
