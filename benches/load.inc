* Bench loads of the driver pair
* Written by design/sizing.tcl -output-pf 0.1272 -array 6,56,8,137.5. Parallel RLC across the outputs with Q 8 at 2.4 GHz, the
* inductance split into two halves that also feed the drains from the supply pin.
* The capacitance is less the driver output capacitance of 0.1272 pF (code 7, tt, measured on the block by checks/output_capacitance.py).

.subckt load200 outp outn vdd
LP outp vdd 0.82893n
LN outn vdd 0.82893n
RD outp outn 200
CD outp outn 2.5254p
.ends load200

.subckt load100 outp outn vdd
LP outp vdd 0.41447n
LN outn vdd 0.41447n
RD outp outn 100
CD outp outn 5.178p
.ends load100
