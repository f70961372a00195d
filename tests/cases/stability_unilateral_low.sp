Unilateral stage whose output is a series RC

.param gm=10e-3 rin=100 cin=0.1e-12 rout=200 cout=2e-12
CIN one gate {cin}
RIN gate 0 {rin}
GFORWARD two 0 gate 0 {gm}
ROUT two drain {rout}
COUT drain 0 {cout}
.include stability_two_port.inc
.end
