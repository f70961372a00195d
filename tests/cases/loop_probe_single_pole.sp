Loop of 60 dB with one pole at 10 kHz

.param gm=1m r1=100k f1=10k g2=1m r2=10k f2=1e15 f3=1e15 kres=0 fres=1g qres=1
.include loop_probe_circuit.inc
.end
