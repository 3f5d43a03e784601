model adder: alpha, direct-path unit step and node pole of the adder, quantizer on its outputs
.include ../../circuits/adder.spice
.include ../../circuits/ladder.spice
.include ../../circuits/comparator.spice

* supplies and reference with the top level's decoupling
VDD vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 10
XCREF vref 0 cap_cmim w=36.4u l=36.4u

* OTA outputs at the CMFB level, 1 V differential AC
VYP yp 0 dc {vref} ac 0.5
VYN yn 0 dc {vref} ac 0.5 180

* direct-path selects through 100 ohm, every unit off to start
VP0 p0s 0 0
RP0 p0s p0 100
VP1 p1s 0 0
RP1 p1s p1 100
VP2 p2s 0 0
RP2 p2s p2 100
VPB0 pb0s 0 {vdd}
RPB0 pb0s pb0 100
VPB1 pb1s 0 {vdd}
RPB1 pb1s pb1 100
VPB2 pb2s 0 {vdd}
RPB2 pb2s pb2 100

XADD yp yn vref 0 p0 p1 p2 pb0 pb1 pb2 qp qn adder

* The quantizer as at the top level, held in its reset phase (CLK low), which is
* when the direct path steps.
VCLKQ clkq 0 0
XLAD vref 0 th tm tl ladder
XCMP0 vdd 0 clkq qp qn tl th c0 c0b comparator
XCMP1 vdd 0 clkq qp qn tm tm c1 c1b comparator
XCMP2 vdd 0 clkq qp qn th tl c2 c2b comparator

.control
save qp qn v(vdd)

* q with no unit on and with all three, Y balanced
op
let vsel = v(vdd)
set vsel = "$&vsel"
let q_none = v(qp) - v(qn)
let q_common_v = (v(qp) + v(qn))/2
alter vp0 dc = $vsel
alter vpb0 dc = 0
alter vp1 dc = $vsel
alter vpb1 dc = 0
alter vp2 dc = $vsel
alter vpb2 dc = 0
op
let q_all = v(qp) - v(qn)
let direct_path_unit_mv = (q_all - op1.q_none)/3*1e3
print op1.q_common_v direct_path_unit_mv

* alpha and the node pole, from Y to q with one unit on
alter vp1 dc = 0
alter vpb1 dc = $vsel
alter vp2 dc = 0
alter vpb2 dc = $vsel
ac dec 40 10k 10g
let q = v(qp) - v(qn)
let q_db = db(q)
let alpha = real(q[0])
let edge_db = q_db[0] - 10*log10(2)
meas ac pole_hz when q_db=edge_db fall=1
print alpha
.endc
.end
