Cascode mirror ratios of ex_mirror_sink and ex_mirror_source

* Sinking mirror: reference current fed in, outputs held at 2 V
XSINK iref_n out1_n out2_n 0 ex_mirror_sink
VDD vdd 0 {vdd}
IREFN vdd iref_n 20u
VO1N vhold_n out1_n 0
VO2N vhold_n out2_n 0
VHOLDN vhold_n 0 2.0

* Sourcing mirror: reference current drawn out, outputs held at 0.8 V
XSOURCE iref_p out1_p out2_p vdd 0 ex_mirror_source
IREFP iref_p 0 20u
VO1P out1_p vhold_p 0
VO2P out2_p vhold_p 0
VHOLDP vhold_p 0 0.8

.control
set num_threads=1
op
let sink_ratio_1 = i(vo1n) / 20u
let sink_ratio_2 = i(vo2n) / 20u
let source_ratio_1 = i(vo1p) / 20u
let source_ratio_2 = i(vo2p) / 20u
print sink_ratio_1 sink_ratio_2 source_ratio_1 source_ratio_2
let sink_iref_v = v(iref_n)
let source_iref_v = v(iref_p)
print sink_iref_v source_iref_v
.endc
.end
