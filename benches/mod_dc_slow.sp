zebdualrate at 8 MS/s: half-scale DC input, 16 settling and 256 decoded cycles
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=125n settle=16 cycles=256 input_fs=0.5
.param rateon=0

.include trim.inc

* The configuration's reltol of 1e-4 with trtol=3, as in mod_dc_fast. At 1e-3 the run stopped
* at tt in a decision of the extracted comparators (design failure notes).
.options trtol=3

.include mod_dc.inc
