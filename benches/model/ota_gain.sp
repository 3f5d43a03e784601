model ota_gain: OTA gain in its loop load for the model's fit, and its DC transfer for the output limit

.include ../ota_load.inc
XCORE vdda 0 vref vinp vinn gp gn ap an yp yn ib rsl t0 t1 t2 core

* differential DC current into the summing nodes for the transfer sweep
IGD gn gp dc 0
.include ../ota_zmatrix.inc

* A as in ota_ac, written out for the fit
.control
let gain = (zgy - ac1.zyg)*zyy/(ac1.zgg*zyy - zgy*zgy)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota_gain.txt gain_re gain_im
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=last

* The capacitors leave the loop open at DC, so a swept current into G gives the
* OTA's transfer into its resistive load. The current is the abscissa, because
* V(G) moves by only a few mV over the whole output range.
save gp gn yp yn
dc igd -120n 120n 0.2n
let y_diff = v(yp) - v(yn)
let g_diff = v(gp) - v(gn)
wrdata ota_transfer.txt y_diff g_diff
.endc
.end
