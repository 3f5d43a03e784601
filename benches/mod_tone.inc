* sine input of the modulator tone benches, input_fs of full scale, coherent over the record,
* starting at phase degrees
* The configuration's reltol of 1e-4 stays. At the DC benches' 1e-3 the 16 MS/s ss_cold
* record stopped at 10.31 us, 2.3 ns after a rising edge, even with trtol=1 (design failure
* notes); at 1e-4 a 16 MS/s record takes about 150 CPU-minutes.
.param ftone={tone_cycles/(cycles*period)}
VINP vinps 0 SIN({vref/2} {input_fs*vref/2} {ftone} 0 0 {phase})
VINN vinns 0 SIN({vref/2} {-input_fs*vref/2} {ftone} 0 0 {phase})

.include modulator.inc
