model mod_short_fast: zebdualrate at 16 MS/s, half-scale DC input, 8 settling and 20 decoded cycles for the loop delays
.include ../../circuits/zebdualrate.spice
.param period=62.5n settle=8 cycles=20 input_fs=0.5
.param rateon=1

.include ../trim.inc

* The configuration's reltol of 1e-4 with trtol=3, as in mod_dc_fast. At 1e-3 the 16 MS/s
* run stopped at ss_cold in a decision of the extracted comparators (design failure notes).
.options trtol=3

.include ../mod_dc.inc
