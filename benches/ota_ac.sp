ota_ac: OTA gain in its loop, from the ports of the core

.include ota_load.inc
XCORE vdda 0 vref vinp vinn gp gn ap an yp yn ib rsl t0 t1 t2 core

* The loop is closed inside the core, so the gain comes from two current
* injections from outside (into G, then into Y). Everything but the OTA's
* forward path is passive and reciprocal, so the asymmetry of the 2 x 2
* impedance matrix is the OTA, and the symmetric rest is its load. The
* network's capacitors carry the drive straight across from G to Y, which
* is why the plain ratio Y/G reads far too high near the unity-gain frequency.
.control
save gp gn yp yn codev vdda#branch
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

* gain into the load with the summing node free
let gain = (zgy - ac1.zyg)*zyy/(ac1.zgg*zyy - zgy*zgy)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=last
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
