* Impedance matrix of the core between G and Y, from two current injections
* from outside (into G, then into Y), for the OTA benches. The loop is closed
* inside the core. Everything but the OTA's forward path is passive and
* reciprocal, so the asymmetry of the matrix is the OTA and its symmetric rest
* is the load. Results: zgg and zyg in plot ac1, zgy and zyy in ac2.
.control
save gp gn yp yn codev vdda#branch xcore.xota.cms xcore.xota.half xcore.xota.ctail
op
let trim_code = v(codev)
let vocm_v = (v(yp) + v(yn))/2
let iota_ua = -i(vdda)*1e6
print trim_code vocm_v iota_ua

* current into G
alter igp ac = 0.5
alter ign ac = -0.5
ac dec 40 1 10g
let zgg = v(gp) - v(gn)
let zyg = v(yp) - v(yn)

* current into Y
alter igp ac = 0
alter ign ac = 0
alter iyp ac = 0.5
alter iyn ac = -0.5
ac dec 40 1 10g
let zgy = v(gp) - v(gn)
let zyy = v(yp) - v(yn)
.endc
