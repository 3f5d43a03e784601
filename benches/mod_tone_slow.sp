zebdualrate at 8 MS/s: -6 dBFS tone at one fifth of the band, 64 settling and 1024 decoded cycles
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=125n settle=64 cycles=1024 input_fs=0.5 tone_cycles=7 phase=0
.param rateon=0

.include trim.inc

.include mod_tone.inc
