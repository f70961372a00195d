Synthetic ladder that never compresses

.param steps=40 gm=0.04 saturation=1000
.include steps_ladder.inc
.end
