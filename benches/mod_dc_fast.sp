zebdualrate at 16 MS/s: half-scale DC input, 16 settling and 256 decoded cycles
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=62.5n settle=16 cycles=256 input_fs=0.5
.param rateon=1

.include trim.inc

* The configuration's reltol of 1e-4 with trtol=3. At 1e-3 the run stopped at ss_cold in a
* comparator decision, and trtol=1 costs about half as much again (design failure notes).
.options trtol=3

.include mod_dc.inc
