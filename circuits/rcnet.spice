* rcnet: single-amplifier loop-filter network, both sides
* GP/GN go to the OTA inputs, YP/YN are the OTA outputs, AP/AN the inner nodes.
* R = 20k and Cu = Ts/(16 R) at 16 MS/s. C1 = C2 = (13 + TRIM) Cu, doubled by the slow bank.

.subckt rcnet VINP VINN GP GN AP AN YP YN VSS RSL T0 T1 T2

* Input resistors, n2 R = 89.9k as three 269.7k units like the DAC legs. n2 = 4.497 puts
* a2' = (3 + Cp/C)/n2 of the two rates either side of 0.707 with node a's Cp counted.
* Each unit is drawn as one rppd bent into 8 stripes, which the model counts as 1049.41u.
XRIGP1 VINP GP VSS rppd w=1u l=129.35u b=7 ps=1u
XRIGP2 VINP GP VSS rppd w=1u l=129.35u b=7 ps=1u
XRIGP3 VINP GP VSS rppd w=1u l=129.35u b=7 ps=1u
XRIAP1 VINP AP VSS rppd w=1u l=129.35u b=7 ps=1u
XRIAP2 VINP AP VSS rppd w=1u l=129.35u b=7 ps=1u
XRIAP3 VINP AP VSS rppd w=1u l=129.35u b=7 ps=1u
XRIGN1 VINN GN VSS rppd w=1u l=129.35u b=7 ps=1u
XRIGN2 VINN GN VSS rppd w=1u l=129.35u b=7 ps=1u
XRIGN3 VINN GN VSS rppd w=1u l=129.35u b=7 ps=1u
XRIAN1 VINN AN VSS rppd w=1u l=129.35u b=7 ps=1u
XRIAN2 VINN AN VSS rppd w=1u l=129.35u b=7 ps=1u
XRIAN3 VINN AN VSS rppd w=1u l=129.35u b=7 ps=1u

* Shunt between the inner nodes, 2 k R = 35.4k, k = 0.886 for a1' = 0.350 at n2 = 4.497.
* With the DAC legs on node a it makes n1 R to the differential ground. Two stripes, 137.58u.
XRSH AP AN VSS rppd w=1u l=67.745u b=1 ps=1u

* integrating capacitors, P side
XC1P GP AP VSS RSL T0 T1 T2 capbank
XC2P AP YP VSS RSL T0 T1 T2 capbank

* integrating capacitors, N side
XC1N GN AN VSS RSL T0 T1 T2 capbank
XC2N AN YN VSS RSL T0 T1 T2 capbank
.ends rcnet

* One capacitor of the network: a fast bank always on and a slow bank added by RSL.
* Each bank is 13 base units and 1, 2, 4 trim units of Cu = 0.195p.
* The switches sit on the LO side, which is always a node near 0.25 V, so that the
* NMOS keeps 0.8 V of gate drive at 1.08 V.
.subckt capbank LO HI VSS RSL T0 T1 T2
XBF LO HI VSS T0 T1 T2 capunits
XSR LO SL VSS RSL VSS swcap
XBS SL HI VSS T0 T1 T2 capunits
.ends capbank

.subckt capunits LO HI VSS T0 T1 T2
* base, 13 Cu as two halves a unit wide, MIM top plate on the HI side
XCB HI LO cap_cmim w=11.36u l=74.13u m=2 ; 6.5 Cu each with the shorter perimeter counted

* trim units 1, 2, 4 Cu
XCT0 HI L0 cap_cmim w=11.36u l=11.36u m=1
XCT1 HI L1 cap_cmim w=11.36u l=11.36u m=2
XCT2 HI L2 cap_cmim w=11.36u l=11.36u m=4
XS0 LO L0 VSS T0 VSS swcap
XS1 LO L1 VSS T1 VSS swcap
XS2 LO L2 VSS T2 VSS swcap
.ends capunits

* Bank switch: 20u/0.13u gives about 70 ohm at ss, -40 C, 1.08 V, so R_on C stays
* under 0.3 ns for a whole 3.9p bank. Kept the same for every unit to avoid a
* code-dependent zero. One finger, because the gate is static.
.subckt swcap A B VSS G SUB
XM A G B SUB sg13_lv_nmos w=20u l=0.13u ng=1
.ends swcap
