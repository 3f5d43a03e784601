ota_stb: differential and common-mode loop gains of the OTA in the core

.include ota_load.inc
XCORE vdda 0 vref vinp vinn gp gn ap an yp yn ib rsl t0 t1 t2 core

.include ota_zmatrix.inc

* The differential return ratio of the OTA's transconductance is gm times the
* transimpedance from Y to G of the passive rest.
.control
let t = (zgy - ac1.zyg)*zgy/(ac1.zgg*zyy - zgy*zgy)
let tdb = db(t)
let pm = 180/pi*ph(t) + 180
let pmw = pm - 360*(pm gt 180)
meas ac dm_crossover_hz when tdb=0 fall=last
meas ac dm_phase_margin_deg find pmw at=dm_crossover_hz

* Common-mode loop: VREF is the excitation, and only the OTA's VREF/2
* divider sees it. The CMFB pair has its bulks on the common source, so the
* sense transistor's drain current follows its own gate-source voltage s,
* and the tail node voltage gives the share of the injected gate voltage
* that reaches s when the loop is cut at that gate.
alter iyp ac = 0
alter iyn ac = 0
alter vrefs ac = 1
ac dec 40 1k 10g
let s = v(xcore.xota.ctail) - v(xcore.xota.cms)
let r = (v(xcore.xota.cms) + v(xcore.xota.half))/v(xcore.xota.ctail)
let tcm = v(xcore.xota.cms)/s*(r - 1)/r
let tcmdb = db(tcm)
let pmc = 180/pi*ph(tcm) + 180
let pmcw = pmc - 360*(pmc gt 180)
meas ac cm_crossover_hz when tcmdb=0 fall=last
meas ac cm_phase_margin_deg find pmcw at=cm_crossover_hz
.endc
.end
