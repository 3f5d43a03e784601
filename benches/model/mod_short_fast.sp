model mod_short_fast: zebdualrate at 16 MS/s, half-scale DC input, 8 settling and 20 decoded cycles for the loop delays
.include ../../circuits/zebdualrate.spice
.param period=62.5n settle=8 cycles=20 input_fs=0.5
.param rateon=1

.include ../trim.inc

* reltol 1e-3: these 28 cycles are the start of the 42-cycle runs that ended at every corner (design failure notes)
.options reltol=1e-3

.include ../mod_dc.inc
