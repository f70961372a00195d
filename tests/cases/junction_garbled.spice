* A garbled drain area
.subckt junction_garbled G VSS D
X0 VSS G D VSS sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.15
X1 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28x pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
.ends
