Lossless 100 ohm line of 37 ps in 50 ohm

.param zline=100 delay=37e-12
TLINE one 0 two 0 z0={zline} td={delay}
.include stability_two_port.inc
.end
