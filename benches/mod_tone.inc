* sine input of the modulator tone benches, input_fs of full scale, coherent over the record,
* starting at phase degrees
* The configuration's reltol of 1e-4 stays: with 1e-3 the error control let a 250 ps step
* run into a latch decision at ss_cold, Newton failed there, and ngspice never recovers
* from a failed attempt (design failure notes).
.param ftone={tone_cycles/(cycles*period)}
VINP vinps 0 SIN({vref/2} {input_fs*vref/2} {ftone} 0 0 {phase})
VINN vinns 0 SIN({vref/2} {-input_fs*vref/2} {ftone} 0 0 {phase})

.include modulator.inc
