Unilateral stage whose output is a parallel RC

.param gm=10e-3 rin=100 cin=1e-12 rout=200 cout=0.5e-12
RIN one 0 {rin}
CIN one 0 {cin}
GFORWARD two 0 one 0 {gm}
ROUT two 0 {rout}
COUT two 0 {cout}
.include stability_two_port.inc
.end
