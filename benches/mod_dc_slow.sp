zebdualrate at 8 MS/s: half-scale DC input, 32 settling and 256 decoded cycles
.include ../circuits/zebdualrate.spice
.param vref=0.5
.param period=125n settle=32 cycles=256 vin=0.5
.param rateon=0

* TRIM from the wafer's rppd sheet resistance and MIM density, as in production
.param rfac={rsh_rppd/260} cfac={cap_carea/1.5e-15}
.param code={max(0, min(7, floor(16/(rfac*cfac) - 13 + 0.5)))}
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}

.include mod_dc.inc
