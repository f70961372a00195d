* Stand-in block with its output capacitance on each side, pins in another order
.subckt driver_pair OUTN_B OUTP_B EN_B2 EN_B1 EN_B0 OUTN_A OUTP_A EN_A2 EN_A1 EN_A0 INN_B INP_B INN_A INP_A IREF VSS VDDB VDDA VDD
RIREF IREF VSS 10k
CPA OUTP_A VSS 0.2500p
CNA OUTN_A VSS 0.2500p
CPB OUTP_B VSS 0.1800p
CNB OUTN_B VSS 0.1800p
.ends driver_pair
