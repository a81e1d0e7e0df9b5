* sequencing tick: one CLK_SEQ period at 76.8 kHz, 64 ticks a sample
.param tick=13.0208333u
