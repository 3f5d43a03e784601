zebdualrate at 16 MS/s: -6 dBFS tone at one fifth of the band, 64 settling and 1024 decoded cycles
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=62.5n settle=64 cycles=1024 amp=0.5 tone_cycles=7
.param rateon=1

* TRIM from the wafer's rppd sheet resistance and MIM density, as in production
.param rfac={rsh_rppd/260} cfac={cap_carea/1.5e-15}
.param code={max(0, min(7, floor(16/(rfac*cfac) - 13 + 0.5)))}
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}

.include mod_tone.inc
