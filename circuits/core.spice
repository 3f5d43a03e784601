* core: the OTA in its RC network, with the rate and trim switches
* Drawn as one cell, so its subcircuits come from this file.
.include ota.spice
.include rcnet.spice

.subckt core VDD VSS VREF VINP VINN GP GN AP AN YP YN IB RSL T0 T1 T2
XOTA VDD VSS GN GP YP YN VREF IB ota
XNET VINP VINN GP GN AP AN YP YN VSS RSL T0 T1 T2 rcnet
.ends core
