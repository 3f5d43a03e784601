ota_ac: OTA gain in its loop, from the ports of the core

.include ota_load.inc
XCORE vdda 0 vref vinp vinn gp gn ap an yp yn ib rsl t0 t1 t2 core
.include ota_zmatrix.inc

* Gain into the load with the summing node free. The network's capacitors
* carry the drive straight across from G to Y, which is why the plain ratio
* Y/G reads far too high near the unity-gain frequency.
.control
let gain = (zgy - ac1.zyg)*zyy/(ac1.zgg*zyy - zgy*zgy)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=last
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
.endc
.end
