* dac: three-unit NRZ resistor feedback DAC, both summing nodes of each side

.subckt dac VREF VSS U0 U1 U2 UB0 UB1 UB2 GP GN AP AN
XU0G VREF VSS U0 UB0 GP GN VSS dacleg
XU1G VREF VSS U1 UB1 GP GN VSS dacleg
XU2G VREF VSS U2 UB2 GP GN VSS dacleg
XU0A VREF VSS U0 UB0 AP AN VSS dacleg
XU1A VREF VSS U1 UB1 AP AN VSS dacleg
XU2A VREF VSS U2 UB2 AP AN VSS dacleg
.ends dac

* One unit into one pair of nodes. Both resistors stay on VREF and VSS and the
* switches only steer their far ends, which sit at the 0.25 V summing nodes, so
* every switch keeps at least 0.8 V of gate drive. U high puts VSS on the P node.
.subckt dacleg VREF VSS U UB P N SUB
* 3 x 269.7k = n2 R, the input unit of the network, bent into eight stripes as drawn
* (l is one stripe; the kit simulates 1049.41 um of body)
XRREF VREF XREF SUB rppd w=1u l=129.35u b=7 ps=1u
XRSS VSS XSS SUB rppd w=1u l=129.35u b=7 ps=1u

* 4u/0.13u: about 0.15% of a unit at ss, -40 C, 1.08 V. One finger, because the
* extraction keeps every finger as a device of the whole-modulator runs.
XM1 XREF UB P SUB sg13_lv_nmos w=4u l=0.13u ng=1
XM2 XREF U N SUB sg13_lv_nmos w=4u l=0.13u ng=1
XM3 XSS U P SUB sg13_lv_nmos w=4u l=0.13u ng=1
XM4 XSS UB N SUB sg13_lv_nmos w=4u l=0.13u ng=1
.ends dacleg
