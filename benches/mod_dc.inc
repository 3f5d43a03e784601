* DC input of the modulator DC benches, input_fs of full scale
VINP vinps 0 {vref/2 + input_fs*vref/2}
VINN vinns 0 {vref/2 - input_fs*vref/2}
.param tone_cycles=0

.include modulator.inc
