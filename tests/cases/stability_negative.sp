Series resistance of -150 ohm before a shunt resonator at 1 GHz

* A conductance of -1 / rnegative across the series branch, as a resistor may not be negative
.param rnegative=150 rshunt=25 lshunt=10e-9 cshunt=2.5330295910584444e-12
GNEGATIVE one two one two {-1 / rnegative}
RSHUNT two tap {rshunt}
LSHUNT tap tank {lshunt}
CSHUNT tank 0 {cshunt}
.include stability_two_port.inc
.end
