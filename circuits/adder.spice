* adder: passive sum at the quantizer input, q = alpha y - beta v

.subckt adder YP YN VREF VSS P0 P1 P2 PB0 PB1 PB2 QP QN
* QP follows YN because the network inverts
XRYP YN QP VSS rppd w=0.5u l=38.11u b=0
XRYN YP QN VSS rppd w=0.5u l=38.11u b=0

* Shunt to VSS sets alpha = 0.514 and puts q near 0.30 V. It takes up what the longer
* direct-path units give back, so alpha and the 10k node stay as they were.
XRGP QP VSS VSS rppd w=0.5u l=61.03u b=0
XRGN QN VSS VSS rppd w=0.5u l=61.03u b=0

* direct path, three units, own resistors
XD0 VREF VSS P0 PB0 QP QN VSS dpleg
XD1 VREF VSS P1 PB1 QP QN VSS dpleg
XD2 VREF VSS P2 PB2 QP QN VSS dpleg

XCWQP QP VSS cparasitic c=15f
XCWQN QN VSS cparasitic c=15f
.ends adder

* Direct-path unit, built like a DAC unit: P high puts VSS on QP.
* 3 x 182.6k against 19.5k from y gives beta/alpha = g k0 = 0.35 x 0.915 = 0.320.
* The node is 10k, so that its pole with the resistor ends and the comparator
* inputs stays near 1.4 ns. It is loop delay.
.subckt dpleg VREF VSS P PB QP QN SUB
XRREF VREF XREF SUB rppd w=0.5u l=359.23u b=0
XRSS VSS XSS SUB rppd w=0.5u l=359.23u b=0

* 2u/0.13u: under 0.5% of a 183k unit at ss, -40 C
XM1 XREF PB QP SUB sg13_lv_nmos w=2u l=0.13u ng=1
XM2 XREF P QN SUB sg13_lv_nmos w=2u l=0.13u ng=1
XM3 XSS P QP SUB sg13_lv_nmos w=2u l=0.13u ng=1
XM4 XSS PB QN SUB sg13_lv_nmos w=2u l=0.13u ng=1
.ends dpleg
