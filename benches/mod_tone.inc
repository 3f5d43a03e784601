* sine input of the modulator tone benches, input_fs of full scale, coherent over the record,
* starting at phase degrees
* reltol 1e-3 as in the DC benches and the agreement records: with trtol=1 the steps into a
* latch decision stay short (design failure notes); at the configuration's 1e-4 a 16 MS/s
* record took about 150 CPU-minutes. The ss_cold run at 1e-3 and a second at 1e-4 check it.
.options reltol=1e-3
.param ftone={tone_cycles/(cycles*period)}
VINP vinps 0 SIN({vref/2} {input_fs*vref/2} {ftone} 0 0 {phase})
VINN vinns 0 SIN({vref/2} {-input_fs*vref/2} {ftone} 0 0 {phase})

.include modulator.inc
