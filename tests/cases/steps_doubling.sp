Sine at 1 GHz whose amplitude doubles at 10 ns

* Two steps of 10 cycles each, read over their last 4 cycles
.param f0=1e9 lead_cycles=0 hold_cycles=10 read_cycles=4 steps=2 step_db=6 load_ohm=100
.csparam f0={f0}
.csparam lead_cycles={lead_cycles}
.csparam hold_cycles={hold_cycles}
.csparam read_cycles={read_cycles}
.csparam steps={steps}
.csparam step_db={step_db}
.csparam load_ohm={load_ohm}

* Output doubles, input holds
BOUT out 0 V = (time < 10n ? 1 : 2) * sin(2 * pi * 1e9 * time)
ROUT out 0 1k
VIN in 0 sin(0 1 1e9)
RIN in 0 1k

.control
set num_threads=1
tran 10p 20n 0 10p
linearize
let vout = v(out)
let vin = v(in)
set path = a
.include ../../benches/step_measures.inc

* Print both steps for the test, then what fourier reads
let first_out = amp_out[0]
let second_out = amp_out[1]
let first_in = amp_in[0]
let second_in = amp_in[1]
print first_out second_out first_in second_in
fourier 1e9 v(out)
.endc
.end
