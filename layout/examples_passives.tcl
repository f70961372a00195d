# Example passives

lortile::mim_cap ex_mim_cap -w 10 -l 10 -count 1 -top TOP -bottom BOT -ring VSS -ports {TOP BOT VSS}
lortile::poly_res ex_poly_res -w 0.35 -l 10 -type high_po_0p35 -segments 2 -ends {A B} -ring VSS \
    -ports {A B VSS}
