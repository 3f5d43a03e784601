* DC input of the modulator DC benches, input_fs of full scale
VINP vinps 0 {vref/2 + input_fs*vref/2}
VINN vinns 0 {vref/2 - input_fs*vref/2}
.param tone_cycles=0

* The figures are cycle averages and decisions, so reltol 1e-3 is enough and halves the run.
.options reltol=1e-3

.include modulator.inc
