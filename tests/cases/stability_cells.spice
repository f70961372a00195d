* Behavioural stand-in for the driver pair, with the VB loop and both paths

* The VB loop is the one of loop_cut_cells.spice.
* Each path has 50 ohm inputs to VSS and a transconductance from each input to its
* output scaled by the code. Its output conductances, each side to the drain pin and
* across the outputs, move from their code-1 to their code-7 values, and a negative
* one makes that mode's mu fall below 1.
.param a_side1=1m a_side7=1m a_cross1=0 a_cross7=0 b_side1=1m b_side7=1m b_cross1=0 b_cross7=0

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
GCHANNEL d s g s 0.5m
CGATE g s 0.397887p
.ends sky130_fd_pr__nfet_01v8

.subckt bias VB VSS
XRI_1 XREP VB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
XRI_2 XREP VB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
RREP XREP VSS 100k
CREP XREP VSS 159.155p
EFOLLOWER BUFFERED VSS XREP VSS 1
GFOLLOWER VSS VB BUFFERED VSS 1m
RVB VB VSS 10k
.ends bias

.subckt stand_in_path INP INN OUTP OUTN EN0 EN1 EN2 DRAIN VSS side1=0 side7=0 cross1=0 cross7=0
RINP INP VSS 50
RINN INN VSS 50
BCODE code 0 V = (v(EN0) + 2 * v(EN1) + 4 * v(EN2)) / {vdd}
BFORWARDP OUTP DRAIN I = 2m * v(code) * v(INP, VSS)
BFORWARDN OUTN DRAIN I = 2m * v(code) * v(INN, VSS)
BSIDEP OUTP 0 I = ({side1} + (v(code) - 1) / 6 * ({side7} - {side1})) * v(OUTP, DRAIN)
BSIDEN OUTN 0 I = ({side1} + (v(code) - 1) / 6 * ({side7} - {side1})) * v(OUTN, DRAIN)
BCROSS OUTP OUTN I = ({cross1} + (v(code) - 1) / 6 * ({cross7} - {cross1})) * v(OUTP, OUTN)
.ends stand_in_path

.subckt driver_pair VDD VDDA VDDB VSS IREF INP_A INN_A INP_B INN_B OUTP_A OUTN_A OUTP_B OUTN_B
+ EN_A0 EN_A1 EN_A2 EN_B0 EN_B1 EN_B2
XBIAS VB VSS bias
XPATH_A INP_A INN_A OUTP_A OUTN_A EN_A0 EN_A1 EN_A2 VDDA VSS stand_in_path
+ side1={a_side1} side7={a_side7} cross1={a_cross1} cross7={a_cross7}
XPATH_B INP_B INN_B OUTP_B OUTN_B EN_B0 EN_B1 EN_B2 VDDB VSS stand_in_path
+ side1={b_side1} side7={b_side7} cross1={b_cross1} cross7={b_cross7}
.ends driver_pair
