Synthetic ladder that ends before 3 dB past its 1 dB step

.param steps=25 gm=0.04 saturation=0.3
.include steps_ladder.inc
.end
