Coupling between two lines with and without a shield strip

* Bare pair and shielded pair, strips and rings on ground
XBARE abare bbare 0 ex_lines_bare
XSHIELD ashield bshield 0 ex_shield_strip

* Drive line A of each pair with 1 V AC
VABARE abare 0 dc 0 ac 1
VASHIELD ashield 0 dc 0 ac 1

* Hold line B at AC ground, reading the current that A couples into it
VBBARE bbare 0 dc 0 ac 0
VBSHIELD bshield 0 dc 0 ac 0

.control
set num_threads=1

* Run one point at 2.4 GHz
let freq = 2.4e9
ac lin 1 $&freq $&freq

* The current flows from B into the 0 V source, so Im(I) / (2 pi f V) is the coupling
let coupling_bare_ff = 1e15 * imag(i(vbbare)) / (2 * pi * freq)
let coupling_shield_ff = 1e15 * imag(i(vbshield)) / (2 * pi * freq)
let shield_ratio = coupling_shield_ff / coupling_bare_ff
print coupling_bare_ff coupling_shield_ff shield_ratio
.endc
.end
