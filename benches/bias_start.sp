bias_start: beta-multiplier start-up on a supply ramp from 0 V

* supply ramps in 10 us and is held for 10 us more
VDD vdd 0 pwl(0 0 10u {vdd} 20u {vdd})

* RATE high, so that IBOTA carries one copy of the reference current
VRATE rate 0 pwl(0 0 10u {vdd} 20u {vdd})

XBIAS vdd 0 rate ibota bias

* load: the OTA's bias diode
VLOAD vdd vload 0
XMLOAD ibota ibota vload vload sg13_lv_pmos w=8u l=0.5u ng=4

.control
save vload#branch vdd
tran 10n 20u
meas tran iref_a avg i(vload) from=19u to=20u
let iref_ua = iref_a*1e6
print iref_ua
.endc
.end
