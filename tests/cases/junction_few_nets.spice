* A finger without its bulk
.subckt junction_few_nets G VSS D
X0 VSS G D VSS sky130_fd_pr__nfet_01v8 ad=0.57 pd=4.57 as=0.28 ps=2.28 w=2 l=0.15
X1 D G VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
.ends
