model network: element values of the built network and DAC, the corner's trim code, nodes held
.include ../../circuits/bias.spice
.include ../../circuits/core.spice
.include ../../circuits/dac.spice

.include ../trim.inc

* 1 MHz at 16 MS/s and 0.5 MHz at 8 MS/s, as in network_ac
.param freq={1e6*(1 + rate)/2}

* supplies, reference and static controls as in the OTA benches
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VRATE rates 0 {vdd*rate}
RRATE rates rate 100
VRSL rsls 0 {vdd*(1-rate)}
RRSL rsls rsl 100
VT0 t0s 0 {vdd*bit0}
RT0 t0s t0 100
VT1 t1s 0 {vdd*bit1}
RT1 t1s t1 100
VT2 t2s 0 {vdd*bit2}
RT2 t2s t2 100
VCODE codev 0 {code}
VFREQ freqv 0 {freq}
VVREF vrefv 0 {vref}

XBIAS vdd 0 rate ib bias
XCORE vdda 0 vref vinp vinn gp gn ap an yp yn ib rsl t0 t1 t2 core
XDAC vref 0 u0 u1 u2 ub0 ub1 ub2 gp gn ap an dac

* DAC selects, every unit off to start
VU0 u0s 0 0
RU0 u0s u0 100
VU1 u1s 0 0
RU1 u1s u1 100
VU2 u2s 0 0
RU2 u2s u2 100
VUB0 ub0s 0 {vdd}
RUB0 ub0s ub0 100
VUB1 ub1s 0 {vdd}
RUB1 ub1s ub1 100
VUB2 ub2s 0 {vdd}
RUB2 ub2s ub2 100

* Every port of the network is held at its operating level, so that each element shows
* up in the current of one source. The AC drive moves from port to port between runs.
* RYP and RYN let the OTA outputs go free while G is driven (see below).
VINP vinp 0 dc {vref/2} ac 0
VINN vinn 0 dc {vref/2} ac 0
VGP gp 0 dc {vref/2} ac 0
VGN gn 0 dc {vref/2} ac 0
VAP ap 0 dc {vref/2} ac 0
VAN an 0 dc {vref/2} ac 0
VYP yph 0 dc {vref} ac 0
RYP yph yp 1m
VYN ynh 0 dc {vref} ac 0
RYN ynh yn 1m

.control
save i(vgp) i(vgn) i(vap) i(van) i(vyp) i(vyn) v(codev) v(freqv) v(vdd)

* DAC units one at a time, then all three, against all off
op
let trim_code = v(codev)
let freq = v(freqv)
let vsel = v(vdd)
set freq = "$&freq"
set vsel = "$&vsel"
let dac_g = i(vgp) - i(vgn)
let dac_a = i(vap) - i(van)
print trim_code

alter vu0 dc = $vsel
alter vub0 dc = 0
op
let dac_g = i(vgp) - i(vgn)
let dac_a = i(vap) - i(van)

alter vu0 dc = 0
alter vub0 dc = $vsel
alter vu1 dc = $vsel
alter vub1 dc = 0
op
let dac_g = i(vgp) - i(vgn)
let dac_a = i(vap) - i(van)

alter vu1 dc = 0
alter vub1 dc = $vsel
alter vu2 dc = $vsel
alter vub2 dc = 0
op
let dac_g = i(vgp) - i(vgn)
let dac_a = i(vap) - i(van)

alter vu0 dc = $vsel
alter vub0 dc = 0
alter vu1 dc = $vsel
alter vub1 dc = 0
op
let dac_g = i(vgp) - i(vgn)
let dac_a = i(vap) - i(van)

* Steps of the P-less-N current into g and a from all units off. A unit that turns on
* swaps its VREF and VSS resistors between the sides.
let unit_0 = op1.dac_g + op1.dac_a - op2.dac_g - op2.dac_a
let unit_1 = op1.dac_g + op1.dac_a - op3.dac_g - op3.dac_a
let unit_2 = op1.dac_g + op1.dac_a - op4.dac_g - op4.dac_a
let dac_step_g = op1.dac_g - dac_g
let dac_step_a = op1.dac_a - dac_a
print unit_0 unit_1 unit_2 dac_step_g dac_step_a

* AC with unit 0 on, as in network_ac
alter vu1 dc = 0
alter vub1 dc = $vsel

* Input driven differentially, at 1 kHz, because the resistance read from the real part
* of an rppd's transfer moves by 0.1% between 0.5 and 1 MHz.
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 1k 1k
let input_g_re = real(i(vgp) - i(vgn))
let input_a_re = real(i(vap) - i(van))
print input_g_re input_a_re
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* G driven differentially with the OTA outputs free. With Y held, the first stage's
* output swings hundreds of times V(G) at low frequency, and its coupling to G adds to
* the node: at tt, on the extracted core, C_g read 2.3 pF at 0.1 MHz and 1.0 pF at
* 100 MHz that way, against 1.16 pF at 1 MHz with Y free.
alter ryp = 1e12
alter ryn = 1e12
alter @vgp[acmag] = 0.5
alter @vgn[acmag] = 0.5
alter @vgn[acphase] = 180
ac lin 1 $freq $freq
let drive_g_g_re = real(i(vgp) - i(vgn))
let drive_g_g_im = imag(i(vgp) - i(vgn))
print drive_g_g_re drive_g_g_im
alter @vgp[acmag] = 0
alter @vgn[acmag] = 0
alter ryp = 1m
alter ryn = 1m

* A driven differentially, then in common mode, where the shunt carries nothing
alter @vap[acmag] = 0.5
alter @van[acmag] = 0.5
alter @van[acphase] = 180
ac lin 1 $freq $freq
let drive_a_a_re = real(i(vap) - i(van))
let drive_a_a_im = imag(i(vap) - i(van))
let drive_a_g_im = imag(i(vgp) - i(vgn))
let drive_a_y_im = imag(i(vyp) - i(vyn))
print drive_a_a_re drive_a_a_im drive_a_g_im drive_a_y_im
alter @van[acphase] = 0
ac lin 1 $freq $freq
let common_a_re = real(i(vap) + i(van))
let frequency_hz = real(frequency)
print common_a_re frequency_hz
.endc
.end
