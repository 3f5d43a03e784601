bias_ramp: beta-multiplier start-up on a supply ramp of length tramp

* VDD and RATE ramp from 0 V in tramp and are held for 10 us more. The step
* limit is tramp/2000, so every ramp is resolved by the same count of steps.
VDD vdd 0 pwl(0 0 {tramp} {vdd} {tramp + 10u} {vdd})
VRATE rate 0 pwl(0 0 {tramp} {vdd} {tramp + 10u} {vdd})
VTR ntramp 0 {tramp}

XBIAS vdd 0 rate ibota bias

* load: the OTA's bias diode
VLOAD vdd vload 0
XMLOAD ibota ibota vload vload sg13_lv_pmos w=8u l=0.5u ng=4

.control
save vload#branch vdd ntramp
op
let tramp = v(ntramp)
let tstop = tramp + 10e-6
let tmax = tramp/2000
let tfrom = tstop - 1e-6
let tramp_us = tramp*1e6
set tstop = "$&tstop"
set tmax = "$&tmax"
set tfrom = "$&tfrom"
set tramp_us = "$&tramp_us"
tran $tmax $tstop 0 $tmax
meas tran iref_a avg i(vload) from=$tfrom to=$tstop
let iref_ua = iref_a*1e6
let tramp_us = $tramp_us
print iref_ua tramp_us
.endc
.end
