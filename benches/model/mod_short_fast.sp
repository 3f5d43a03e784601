model mod_short_fast: zebdualrate at 16 MS/s, half-scale DC input, 8 settling and 32 decoded cycles for the loop delays
.include ../../circuits/zebdualrate.spice
.param period=62.5n settle=8 cycles=32 input_fs=0.5
.param rateon=1

.include ../trim.inc

.include ../mod_dc.inc
