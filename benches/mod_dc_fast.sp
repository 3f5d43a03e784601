zebdualrate at 16 MS/s: half-scale DC input, 32 settling and 256 decoded cycles
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=62.5n settle=32 cycles=256 input_fs=0.5
.param rateon=1

.include trim.inc

.include mod_dc.inc
