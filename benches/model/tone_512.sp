agree: zebdualrate at 16 MS/s, -6 dBFS tone at one fifth of the band, 32 settling and 512 decoded cycles
.include ../../circuits/zebdualrate.spice
.param period=62.5n settle=32 cycles=512 input_fs=0.5 tone_cycles=3
.param rateon=1

.include ../trim.inc

* as in the DC benches: it halves the run. A 16 MS/s tone record at ss_cold stopped at 1e-3,
* where the tone benches now keep 1e-4 (design failure notes); these records run at tt only,
* and their trajectories ended in every CI run.
.options reltol=1e-3

* the tone starts at the phase that the agreement run gives
.include ../mod_tone.inc
