Matched 6 dB pi pad in 50 ohm

.param loss=1.9952623149688795 rshunt={50 * (loss + 1) / (loss - 1)} rseries={50 * (loss * loss - 1) / (2 * loss)}
RSHUNTONE one 0 {rshunt}
RSERIES one two {rseries}
RSHUNTTWO two 0 {rshunt}
.include stability_two_port.inc
.end
