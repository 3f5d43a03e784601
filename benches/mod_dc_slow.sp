zebdualrate at 8 MS/s: half-scale DC input, 16 settling and 256 decoded cycles
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=125n settle=16 cycles=256 input_fs=0.5
.param rateon=0

.include trim.inc

* The run takes reltol 1e-3, half the time of the configuration's 1e-4, because it runs at tt
* alone, where no run has stopped at 1e-3. At ss_cold the 16 MS/s DC run stopped in a
* decision at 1e-3 and runs at 1e-4 (design failure notes).
.options reltol=1e-3

.include mod_dc.inc
