Synthetic ladder that compresses

.param steps=40 gm=0.04 saturation=0.3
.include steps_ladder.inc
.end
