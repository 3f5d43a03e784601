* bias: beta-multiplier reference with start-up and rate-switched output
.subckt bias VDD VSS RATE IBOTA

* beta multiplier, 20 uA a branch
XMP1 VN VP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; Vsg near 0.5 V leaves XMN2 in saturation at 1.08 V
XMP2 VP VP VDD VDD sg13_lv_pmos w=16u l=1u ng=4 ; matches XMP1
XMN1 VN VN VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ; long L for the mirror ratio, NMOS output resistance is poor
XMN2 VP VN RS VSS sg13_lv_nmos w=64u l=2u ng=16 ; K = 8
XRS RS VSS VSS rppd w=1u l=26u b=0 ; 6.8k sets 20 uA at typical

* The devices run near weak inversion, so the current is close to PTAT and gm
* tracks 1/R. The OTA input pair follows that gm over the corners.

* start-up
XMSP SU VSS VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1 ; weak pull-up, well under 1 uA
XMSN SU VN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; overpowers XMSP once VN is up
XMSK VP SU VN VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; kicks current from VP into VN while SU is high

* output mirror, one half always on and one half enabled by RATE
XMO1 O1 VN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; half of XMN1, 10 uA
XMO2 O2 VN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; half of XMN1, 10 uA
XMS1 IBOTA VDD O1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; always on, copies the drop of XMS2
XMS2 IBOTA RATE O2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; rate switch, drops about 0.08 V, the mirror keeps 0.44 V or more
.ends bias
