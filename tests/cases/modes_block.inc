* Mock driver pair for the modes bench

* Each path's gain is looked up from its code, so any weight of any code can be
* planted. The including deck sets the mock_ parameters.
.subckt driver_pair vdd vdda vddb vss iref inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b
+ en_a0 en_a1 en_a2 en_b0 en_b1 en_b2

* Reference and input terminations
RIREF iref vss 10k
RINA inp_a inn_a 1k
RINB inp_b inn_b 1k

* Weight of each path, looked up from its code
* The code runs through fractions while its enables switch, and it is whole
* in every read.
BWA weight_a vss V = pwl((v(en_a0) + 2 * v(en_a1) + 4 * v(en_a2)) / 3.3,
+ 0, {mock_weight_a0},
+ 1, {mock_weight_a1},
+ 2, {mock_weight_a2},
+ 3, {mock_weight_a3},
+ 4, {mock_weight_a4},
+ 5, {mock_weight_a5},
+ 6, {mock_weight_a6},
+ 7, {mock_weight_a7})
BWB weight_b vss V = pwl((v(en_b0) + 2 * v(en_b1) + 4 * v(en_b2)) / 3.3,
+ 0, {mock_weight_b0},
+ 1, {mock_weight_b1},
+ 2, {mock_weight_b2},
+ 3, {mock_weight_b3},
+ 4, {mock_weight_b4},
+ 5, {mock_weight_b5},
+ 6, {mock_weight_b6},
+ 7, {mock_weight_b7})

* VCG rail, with a sag, a dip at the code 4 edge and a step at the switch
VVCG vcg vss PWL(0 {mock_vcg_settled} {mock_sag_start} {mock_vcg_settled}
+ {mock_sag_stop} {mock_vcg_before} {mock_dip_start} {mock_vcg_before}
+ {mock_dip_bottom} {mock_vcg_least} {mock_dip_rise} {mock_vcg_least}
+ {mock_dip_stop} {mock_vcg_after} {mock_switch_start} {mock_vcg_after}
+ {mock_switch_stop} {mock_vcg_switch})

* Path A gain scale, which follows VCG when mock_vcg_follow is 1
BSCALE scale_a vss V = {1 - mock_vcg_follow} + {mock_vcg_follow / mock_vcg_reference} * v(vcg)

* Outputs about each drain supply, differential gain equal to the weight
* Each source drives its pin through 1 mohm, because a bare source would close
* a loop of voltage sources with the load inductor and the 0 V feed at DC.
BPA drive_pa vdda V = 0.5 * v(weight_a) * v(scale_a) * (v(inp_a) - v(inn_a))
BNA drive_na vdda V = -0.5 * v(weight_a) * v(scale_a) * (v(inp_a) - v(inn_a))
BPB drive_pb vddb V = 0.5 * v(weight_b) * (v(inp_b) - v(inn_b))
BNB drive_nb vddb V = -0.5 * v(weight_b) * (v(inp_b) - v(inn_b))
RPA drive_pa outp_a 1m
RNA drive_na outn_a 1m
RPB drive_pb outp_b 1m
RNB drive_nb outn_b 1m
.ends driver_pair
