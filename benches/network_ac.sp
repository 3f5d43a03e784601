network_ac: loop-filter coefficients a1' and a2' of the built network, from its short-circuit admittances
* rcnet is no sign-off cell of its own (it is drawn inside core), so the deck brings it.
.include ../circuits/rcnet.spice

.include trim.inc

* 1 MHz at 16 MS/s and 0.5 MHz at 8 MS/s, so w Ts = 0.393 in both rates
.param period={62.5n*(2 - rate)}
.param freq={1e6*(1 + rate)/2}

* reference and static controls
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VRSL rsls 0 {vdd*(1-rate)}
RRSL rsls rsl 100
VT0 t0s 0 {vdd*bit0}
RT0 t0s t0 100
VT1 t1s 0 {vdd*bit1}
RT1 t1s t1 100
VT2 t2s 0 {vdd*bit2}
RT2 t2s t2 100
VCODE codev 0 {code}
VPER per 0 {period}
VFREQ freqv 0 {freq}

* DAC held at one code, unit 0 on
VU0 u0s 0 {vdd}
RU0 u0s u0 100
VU1 u1s 0 0
RU1 u1s u1 100
VU2 u2s 0 0
RU2 u2s u2 100
VUB0 ub0s 0 0
RUB0 ub0s ub0 100
VUB1 ub1s 0 {vdd}
RUB1 ub1s ub1 100
VUB2 ub2s 0 {vdd}
RUB2 ub2s ub2 100

* Ports: the input at its 0.25 V common mode, the summing nodes held at 0.25 V with their
* currents measured, the OTA outputs held at 0.5 V. The AC drive moves from the input to
* the outputs between the two runs.
VINP vinp 0 dc {vref/2} ac 0.5
VINN vinn 0 dc {vref/2} ac 0.5 180
VGP gp 0 {vref/2}
VGN gn 0 {vref/2}
VYP yp 0 dc {vref} ac 0
VYN yn 0 dc {vref} ac 0

XNET vinp vinn gp gn ap an yp yn 0 rsl t0 t1 t2 rcnet
XDAC vref 0 u0 u1 u2 ub0 ub1 ub2 gp gn ap an dac

* One network unit of each kind on its own, for RC against Ts at this corner
VRM rms 0 {vref/4}
XRM rms 0 0 rppd w=1u l=1049.41u b=0
VCM cms 0 dc 0 ac 1
XCM cms 0 cap_cmim w=11.36u l=11.36u

.control
op
let trim_code = v(codev)
let per = v(per)
let freq = v(freqv)
let runit = v(rms)/(-i(vrm))
set freq = "$&freq"
print trim_code

* y12, input driven
ac lin 1 $freq $freq
let id12 = i(vgp) - i(vgn)
let cunit = imag(-i(vcm))/(2*pi*real(frequency))

* y32, outputs driven
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vyp[acmag] = 0.5
alter @vyn[acmag] = 0.5
alter @vyn[acphase] = 180
ac lin 1 $freq $freq
let id32 = i(vgp) - i(vgn)

* T = -y12/y32 = (a1' + j a2' w Ts)/(w Ts)^2
let wts = 2*pi*real(frequency)*op1.per
let t = -ac1.id12/id32
let a1_prime = real(t)*wts^2
let a2_prime = imag(t)*wts
print a1_prime a2_prime

* RC against Ts from one unit of each kind and the code, against their typical values
let rc_over_ts = (op1.runit/269.68e3)*(ac1.cunit/195.39e-15)*(13 + op1.trim_code)/16
let a1_prime_exact_rc = a1_prime*rc_over_ts^2
let a2_prime_exact_rc = a2_prime*rc_over_ts
print rc_over_ts a1_prime_exact_rc a2_prime_exact_rc
.endc
.end
