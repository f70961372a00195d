* A netlist without a MOS line
.subckt junction_no_mos TOP BOT VSS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
