* TRIM code from the corner's rppd sheet resistance and MIM density, chosen as production
* chooses it from the values measured on each wafer
.param rfac={rsh_rppd/260} cfac={cap_carea/1.5e-15}
.param code={max(0, min(7, floor(16/(rfac*cfac) - 13 + 0.5)))}
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}
