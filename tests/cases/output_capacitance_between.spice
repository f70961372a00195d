* Stand-in block with its output capacitance between the outputs of each path
.subckt driver_pair VDD VDDA VDDB VSS IREF INP_A INN_A INP_B INN_B OUTP_A OUTN_A OUTP_B OUTN_B EN_A0 EN_A1 EN_A2 EN_B0 EN_B1 EN_B2
RIREF IREF VSS 10k
CA OUTP_A OUTN_A 0.1183p
CB OUTP_B OUTN_B 0.1000p
.ends driver_pair
