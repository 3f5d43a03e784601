ota_stb: differential and common-mode loop gains of the OTA in its loop

* trim code from the corner's sheet values
.param rfac={rsh_rppd/260} cfac={cap_carea/1.5e-15}
.param code={max(0, min(7, floor(16/(rfac*cfac) - 13 + 0.5)))}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

* supplies, reference and static controls
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREFS vrefs 0 dc {vref} ac 0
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

* Differential loop broken at the OTA inputs with a voltage and a current
* injection on each side (Middlebrook's double injection).
VBP inno gp dc 0 ac 0
VBN inpo gn dc 0 ac 0
IZP 0 gp dc 0 ac 0
IZN 0 gn dc 0 ac 0

.control
save yp yn gp gn inpo inno vbp#branch vbn#branch xota.cms xota.half xota.ctail

* voltage injection
alter vbp ac = 0.5
alter vbn ac = -0.5
ac dec 40 1k 10g
let tv = -(v(gp) - v(gn))/(v(inno) - v(inpo))

* current injection
alter vbp ac = 0
alter vbn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 1k 10g
let iy = -(i(vbp) - i(vbn))
let ti = -(iy - 1)/iy
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let pm = 180/pi*ph(t) + 180
let pmw = pm - 360*(pm gt 180)
meas ac dm_crossover_hz when tdb=0 fall=last
meas ac dm_phase_margin_deg find pmw at=dm_crossover_hz

* Common-mode loop: VREF is the excitation. The CMFB pair has its bulks on
* the common source, so the sense transistor's drain current follows its own
* gate-source voltage s, and the tail node voltage gives the share of the
* injected gate voltage that reaches s when the loop is cut at that gate.
alter izp ac = 0
alter izn ac = 0
alter vrefs ac = 1
ac dec 40 1k 10g
let s = v(xota.ctail) - v(xota.cms)
let r = (v(xota.cms) + v(xota.half))/v(xota.ctail)
let tcm = v(xota.cms)/s*(r - 1)/r
let tcmdb = db(tcm)
let pmc = 180/pi*ph(tcm) + 180
let pmcw = pmc - 360*(pmc gt 180)
meas ac cm_crossover_hz when tcmdb=0 fall=last
meas ac cm_phase_margin_deg find pmcw at=cm_crossover_hz
.endc
.end
