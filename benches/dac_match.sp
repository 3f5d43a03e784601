dac_match: unit currents of the feedback DAC into held summing nodes, one mismatch sample
.param vref=0.5

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 10

* summing nodes held at the OTA input common mode
VGP gp 0 {vref/2}
VGN gn 0 {vref/2}
VAP ap 0 {vref/2}
VAN an 0 {vref/2}

* one unit high at a time: unit 0, 1, 2, then all low, 200 ns each
VU0 su0 0 PWL(0 {vdd} 200n {vdd} 200.2n 0)
VU1 su1 0 PWL(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
VU2 su2 0 PWL(0 0 400n 0 400.2n {vdd} 600n {vdd} 600.2n 0)
VB0 sb0 0 PWL(0 0 200n 0 200.2n {vdd})
VB1 sb1 0 PWL(0 {vdd} 200n {vdd} 200.2n 0 400n 0 400.2n {vdd})
VB2 sb2 0 PWL(0 {vdd} 400n {vdd} 400.2n 0 600n 0 600.2n {vdd})
RU0 su0 u0 100
RU1 su1 u1 100
RU2 su2 u2 100
RB0 sb0 ub0 100
RB1 sb1 ub1 100
RB2 sb2 ub2 100

XDAC vref 0 u0 u1 u2 ub0 ub1 ub2 gp gn ap an dac

.tran 1n 800n 0 5n
.save i(vgp) i(vgn) i(vap) i(van) v(xdac.xu0g.xss) v(gp)

* differential current into the P nodes in each phase
.meas tran g0 avg par('i(vgp) - i(vgn) + i(vap) - i(van)') from=100n to=190n
.meas tran g1 avg par('i(vgp) - i(vgn) + i(vap) - i(van)') from=300n to=390n
.meas tran g2 avg par('i(vgp) - i(vgn) + i(vap) - i(van)') from=500n to=590n
.meas tran gnone avg par('i(vgp) - i(vgn) + i(vap) - i(van)') from=700n to=790n

* Each unit's step from the all-low state. Unit 0 against the mean of the three is
* one sample of the unit error.
.meas tran step0 param='g0 - gnone'
.meas tran step1 param='g1 - gnone'
.meas tran step2 param='g2 - gnone'
.meas tran unit_error_pct param='100*(3*step0/(step0 + step1 + step2) - 1)'

* drop across the conducting switch of the VSS resistor of unit 0, as a share of the unit's 0.25 V
.meas tran vsw avg par('v(gp) - v(xdac.xu0g.xss)') from=100n to=190n
.meas tran switch_drop_pct param='100*vsw/(vref/2)'
.end
