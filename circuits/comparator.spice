* comparator: PMOS-input StrongARM with signal and reference pairs, NOR SR latch

.subckt comparator VDD VSS CLK INP INN REFP REFN OUTP OUTN
* evaluation clock, low while CLK is high
XCKI CLKB CLK VDD VSS sg13g2_inv_2 ; drives the tail and two reset gates

* Tail. A weak one limits the current, so the pairs decide at low overdrive
* and the tail node kicks the gates less. A 4u/0.13u tail doubled the offset
* sigma and kicked QP by about 150 mV.
XMT TAIL CLKB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; current limit, not a switch

* Input pairs. DB gains when (INP-INN) > (REFP-REFN). The four devices
* are equal so that the reference pair scales one to one.
XM1 DA INP TAIL VDD sg13_lv_pmos w=8u l=0.25u ng=4 ; 2 um2 for about 3 mV of pair offset, gate near 20 fF
XM2 DB INN TAIL VDD sg13_lv_pmos w=8u l=0.25u ng=4
XM3 DB REFP TAIL VDD sg13_lv_pmos w=8u l=0.25u ng=4
XM4 DA REFN TAIL VDD sg13_lv_pmos w=8u l=0.25u ng=4

* Cross-coupled latch. DA and DB have no reset. They discharge through XM5
* and XM6 to about one PMOS threshold, which takes the PMOS turn-on out of
* the integration and lowers the share of XM5 and XM6 in the offset.
XM5 XN XP DA VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; regeneration, small next to the pairs
XM6 XP XN DB VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM7 XN XP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; half the PMOS width for balanced regeneration
XM8 XP XN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output reset while CLK is low
XMR1 XN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, a whole half period to reset
XMR2 XP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Two inverters before the latch. With one, the latch's state-dependent
* input capacitance reached XP and XN through the Miller capacitance and gave
* 1 mV of hysteresis.
XBP SETB XP VDD VSS sg13g2_inv_1
XBN RESETB XN VDD VSS sg13g2_inv_1
XB2P SET SETB VDD VSS sg13g2_inv_1
XB2N RESET RESETB VDD VSS sg13g2_inv_1

* SR latch holds the decision through reset
XSRP OUTP RESET OUTN VDD VSS sg13g2_nor2_1
XSRN OUTN SET OUTP VDD VSS sg13g2_nor2_1
.ends comparator
