Unilateral stage with a matched output, whose mu factor is 0 over 0

.param gm=10e-3 rin=100 rout=50
RIN one 0 {rin}
GFORWARD two 0 one 0 {gm}
ROUT two 0 {rout}
.include stability_two_port.inc
.end
