* Ideal mixed-mode balun

* The sides sit at vc + vd / 2 and vc - vd / 2 from ref, and the mode ports draw
* id = (ip - in) / 2 and ic = ip + in, so the balun is lossless. A port of z0 on
* diff and z0 / 4 on common then terminates each side in z0 / 2.
.subckt balun p n diff common ref

* Drive each side from the mode voltages
EPCOMMON pc ref common 0 1
EPDIFF pd pc diff 0 0.5
VPSENSE pd p 0
ENCOMMON nc ref common 0 1
ENDIFF nd nc diff 0 -0.5
VNSENSE nd n 0

* Return the side currents to the mode ports
FPDIFF diff 0 VPSENSE 0.5
FNDIFF diff 0 VNSENSE -0.5
FPCOMMON common 0 VPSENSE 1
FNCOMMON common 0 VNSENSE 1
.ends balun
