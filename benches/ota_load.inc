* shared load of the core in the OTA benches
.include ../circuits/bias.spice
.include ../circuits/adder.spice

.include trim.inc

* supplies and reference
VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}
VREFS vrefs 0 dc {vref} ac 0
RREF vrefs vref 10

* static controls
VRATE rates 0 {vdd*rate}
RRATE rates rate 100
VRSL rsls 0 {vdd*(1-rate)}
RRSL rsls rsl 100
VT0 t0s 0 {vdd*bit0}
RT0 t0s t0 100
VT1 t1s 0 {vdd*bit1}
RT1 t1s t1 100
VT2 t2s 0 {vdd*bit2}
RT2 t2s t2 100
VCODE codev 0 {code}

* input at its 0.25 V common mode
VINP vinps 0 dc {vref/2} ac 0
RINP vinps vinp 100
VINN vinns 0 dc {vref/2} ac 0
RINN vinns vinn 100

XBIAS vdd 0 rate ib bias

* DAC legs, three 269.7k units per node as in the dac, returned to VREF/2 so
* that the network sees the average of the DAC levels
VDACM dacms 0 {vref/2}
RDACM dacms dacm 10
XDGP1 gp dacm 0 rppd w=1u l=1049.41u b=0
XDGP2 gp dacm 0 rppd w=1u l=1049.41u b=0
XDGP3 gp dacm 0 rppd w=1u l=1049.41u b=0
XDAP1 ap dacm 0 rppd w=1u l=1049.41u b=0
XDAP2 ap dacm 0 rppd w=1u l=1049.41u b=0
XDAP3 ap dacm 0 rppd w=1u l=1049.41u b=0
XDGN1 gn dacm 0 rppd w=1u l=1049.41u b=0
XDGN2 gn dacm 0 rppd w=1u l=1049.41u b=0
XDGN3 gn dacm 0 rppd w=1u l=1049.41u b=0
XDAN1 an dacm 0 rppd w=1u l=1049.41u b=0
XDAN2 an dacm 0 rppd w=1u l=1049.41u b=0
XDAN3 an dacm 0 rppd w=1u l=1049.41u b=0

* Adder as the next stage, direct-path units held at one code. Its reference
* is a DC source of its own, so that an AC signal on VREF reaches the outputs
* only through the OTA's common-mode feedback.
VREFQ vrefq 0 {vref}
VPH ph 0 {vdd}
XADD yp yn vrefq 0 ph 0 0 0 ph ph qp qn adder
XCQP qp 0 cparasitic c=60f
XCQN qn 0 cparasitic c=60f

* test currents into the core's nodes from outside
IGP 0 gp dc 0 ac 0
IGN 0 gn dc 0 ac 0
IYP 0 yp dc 0 ac 0
IYN 0 yn dc 0 ac 0
