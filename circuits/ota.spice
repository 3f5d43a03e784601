* ota: two-stage Miller OTA, PMOS input, continuous-time CMFB
.subckt ota VDD VSS INP INN OUTP OUTN VREF IB

* bias diode, every current below is a copy of IB
XMB IB IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 ; mirror unit, 8u fingers

* first stage
XMT TAIL IB VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 ; 2 IB
XM1 D1 INP TAIL VDD sg13_lv_pmos w=80u l=0.7u ng=8 ; weak inversion for gm at 0.25 V, L for gain
XM2 D2 INN TAIL VDD sg13_lv_pmos w=80u l=0.7u ng=8 ; matches XM1
XM3 S1 CMC VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ; load set by the CMFB, Vdsat near 0.13 V
XM4 S2 CMC VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ; matches XM3
XM3C D1 VCN S1 VSS sg13_lv_nmos w=16u l=0.5u ng=2 ; cascode, needs only 0.1 V
XM4C D2 VCN S2 VSS sg13_lv_nmos w=16u l=0.5u ng=2 ; matches XM3C

* The input bulks sit on VDD. Body effect lifts the tail node by about 0.08 V,
* which XM1 needs as drain headroom at ff and 125 C, where the 0.25 V gate
* leaves little room above D1.

* cascode gate bias
XMBP VCN IB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; IB/2
XMBN VCN VCN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; VCN of 0.40 to 0.51 V over the corners

* second stage, 4 IB a side
XM5 OUTP D1 VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ; Vgs near 0.4 V keeps the cascode above it in saturation
XM6 OUTN D2 VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ; matches XM5
XM7 OUTP IB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ; 4 IB
XM8 OUTN IB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ; matches XM7

* Miller compensation
* Every rppd below is bent, with l the length of one stripe as drawn.
XRZP D1 ZP VSS rppd w=1u l=6.705u b=1 ps=1u ; 4k, zero near 100 MHz at 16 MS/s
XRZN D2 ZN VSS rppd w=1u l=6.705u b=1 ps=1u ; matches XRZP
XCCP ZP OUTP cap_cmim w=18u l=18u ; 0.49 pF sets the unity-gain frequency with gm of XM1
XCCN ZN OUTN cap_cmim w=18u l=18u ; matches XCCP

* common-mode sense, 2:1 divider
XRSP OUTP CMS VSS rppd w=0.5u l=128.71u b=5 ps=1u ; 400k, light next to the 60k adder load
XRSN OUTN CMS VSS rppd w=0.5u l=128.71u b=5 ps=1u ; matches XRSP
XRSB CMS VSS VSS rppd w=0.5u l=96.34u b=3 ps=1u ; 200k, half of the two upper legs in parallel
XCSP OUTP CMS cap_cmim w=6u l=6u ; 54 fF keeps the divider flat past the CM crossover
XCSN OUTN CMS cap_cmim w=6u l=6u ; matches XCSP
* CMS also carries the XMC1 gate and 93 fF of rppd ends (37 fF each from XRSP and XRSN,
* 19 fF from XRSB), more than the 108 fF above, so past its corner the divider is below 2:1.
XCSB CMS VSS cap_cmim w=7u l=7u ; 74 fF

* VREF/2
XRH1 VREF HALF VSS rppd w=0.5u l=121.145u b=7 ps=1u ; 500k, 0.5 uA from VREF
XRH2 HALF VSS VSS rppd w=0.5u l=121.145u b=7 ps=1u ; matches XRH1
XCH HALF VSS cap_cmim w=20u l=20u ; 0.6 pF, filters VREF noise at 1 MHz

* CMFB amplifier, PMOS pair at 0.25 V driving the first-stage loads
XMCT CTAIL IB VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 ; IB
XMC1 CMC CMS CTAIL CTAIL sg13_lv_pmos w=12u l=0.3u ng=2 ; bulk on source for headroom at 0.25 V
XMC2 CD2 HALF CTAIL CTAIL sg13_lv_pmos w=12u l=0.3u ng=2 ; matches XMC1
XMC3 SC1 CMC VSS VSS sg13_lv_nmos w=8u l=1u ng=1 ; half of XM3, so the pair balances at IB/2
XMC3C CMC VCN SC1 VSS sg13_lv_nmos w=8u l=0.5u ng=1 ; half of XM3C, holds XMC3 at the Vds of XM3
XMC4 CD2 CD2 VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ; dummy load for the reference side
.ends ota
