Junction units of the kit

* The model file named here is a placeholder, which the test replaces with the
* kit's combined sky130.lib.spice under PDK_ROOT.
.lib sky130.lib.spice tt
.temp 27

* Four off fingers, drains driven at 0 V. The second adds 1 um2 of drain area
* to the first, and the third adds 2 um of drain perimeter to the second.
XA da 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=0 pd=4 ps=0
XB db 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=2 as=0 pd=4 ps=0
XC dc 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=2 as=0 pd=6 ps=0
VA da 0 dc 0 ac 1
VB db 0 dc 0 ac 1
VC dc 0 dc 0 ac 1

.control
ac lin 1 1e6 1e6
let omega = 2*pi*1e6
let area_ff = 1e15*(abs(imag(i(vb))) - abs(imag(i(va))))/omega
let edge_ff = 1e15*(abs(imag(i(vc))) - abs(imag(i(vb))))/omega
print area_ff edge_ff
.endc
.end
