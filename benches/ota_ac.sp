ota_ac: OTA open-loop gain with the loop filter as its load

* trim code from the corner's sheet values
.param rfac={rsh_rppd/260} cfac={cap_carea/1.5e-15}
.param code={max(0, min(7, floor(16/(rfac*cfac) - 13 + 0.5)))}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supplies, reference and static controls
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
VRATE rates 0 {vdd*rate}
RRATE rates rate 100
VRSL rsls 0 {vdd*(1-rate)}
RRSL rsls rsl 100
VT0 t0s 0 {vdd*b0}
RT0 t0s t0 100
VT1 t1s 0 {vdd*b1}
RT1 t1s t1 100
VT2 t2s 0 {vdd*b2}
RT2 t2s t2 100
VCODE codev 0 {code}

* input at its 0.25 V common mode
VINP vinps 0 {vref/2}
RINP vinps vinp 100
VINN vinns 0 {vref/2}
RINN vinns vinn 100

* blocks
XBIAS vdd 0 rate ib bias
XOTA vdda 0 inpo inno yp yn vref ib ota
XNET vinp vinn gp gn ap an yp yn 0 rsl t0 t1 t2 rcnet

* DAC legs, three 253k units per node, returned to VREF/2 so that the
* network sees the average of the DAC levels
VDACM dacms 0 {vref/2}
RDACM dacms dacm 10
XDGP1 gp dacm 0 rppd w=1u l=986u b=0
XDGP2 gp dacm 0 rppd w=1u l=986u b=0
XDGP3 gp dacm 0 rppd w=1u l=986u b=0
XDAP1 ap dacm 0 rppd w=1u l=986u b=0
XDAP2 ap dacm 0 rppd w=1u l=986u b=0
XDAP3 ap dacm 0 rppd w=1u l=986u b=0
XDGN1 gn dacm 0 rppd w=1u l=986u b=0
XDGN2 gn dacm 0 rppd w=1u l=986u b=0
XDGN3 gn dacm 0 rppd w=1u l=986u b=0
XDAN1 an dacm 0 rppd w=1u l=986u b=0
XDAN2 an dacm 0 rppd w=1u l=986u b=0
XDAN3 an dacm 0 rppd w=1u l=986u b=0

* adder as the next stage, direct-path units held at one code
VPH ph 0 {vdd}
XADD yp yn vref 0 ph 0 0 0 ph ph qp qn adder
XCQP qp 0 cparasitic c=60f
XCQN qn 0 cparasitic c=60f

* Loop opened for AC at the OTA inputs: the inductors keep the closed-loop
* operating point and the capacitors carry the test signal.
LBP gn inpo 1e9
LBN gp inno 1e9
CBP inpo acp 1
CBN inno acn 1
VACP acp 0 dc 0 ac 0.5
VACN acn 0 dc 0 ac -0.5

.control
save yp yn codev vdda#branch
op
let trim_code = v(codev)
let vocm_v = (v(yp) + v(yn))/2
let iota_ua = -i(vdda)*1e6
print trim_code vocm_v iota_ua

ac dec 40 1 10g
let gain_db = db(v(yp) - v(yn))
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=last
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
