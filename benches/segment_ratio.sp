Segment current ratios of segment_array

* Bias as in design/params.tcl (bias vb, vcasc)
.param vb=0.818 vcasc=1.921
.param en1=0 en2=0 en4=0

XDUT gp gn cg1 cg2 cg4 outp outn 0 segment_array

* Drain feeds, read through 0 V sources
VDD vdd 0 {vdd}
VOUTP vdd outp 0
VOUTN vdd outn 0

* Input bias
VGP gp 0 {vb}
VGN gn 0 {vb}

* Enables, cascode gate at VCASC when on and 0 V when off
VCG1 cg1 0 {vcasc*en1}
VCG2 cg2 0 {vcasc*en2}
VCG4 cg4 0 {vcasc*en4}

.control
set num_threads=1

* Run segment 1 alone
alterparam en1=1
reset
op
let id_p1_ma = 1000 * i(voutp)
let id_n1_ma = 1000 * i(voutn)
print id_p1_ma id_n1_ma
set p1 = "$&id_p1_ma"
set n1 = "$&id_n1_ma"

* Run segment 2 alone
alterparam en1=0
alterparam en2=1
reset
op
let id_p2_ma = 1000 * i(voutp)
let id_n2_ma = 1000 * i(voutn)
print id_p2_ma id_n2_ma
set p2 = "$&id_p2_ma"
set n2 = "$&id_n2_ma"

* Run segment 4 alone
alterparam en2=0
alterparam en4=1
reset
op
let id_p4_ma = 1000 * i(voutp)
let id_n4_ma = 1000 * i(voutn)
print id_p4_ma id_n4_ma
set p4 = "$&id_p4_ma"
set n4 = "$&id_n4_ma"

* Run every segment for the side balance
alterparam en1=1
alterparam en2=1
reset
op
let ratio_p_n = i(voutp) / i(voutn)

* Divide by segment 1
let ratio_p2_p1 = $p2 / $p1
let ratio_p4_p1 = $p4 / $p1
let ratio_n2_n1 = $n2 / $n1
let ratio_n4_n1 = $n4 / $n1
print ratio_p2_p1 ratio_p4_p1 ratio_n2_n1 ratio_n4_n1 ratio_p_n
.endc
.end
