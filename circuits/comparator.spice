* comparator: PMOS-input StrongARM with signal and reference pairs, NOR SR latch

.subckt comparator VDD VSS CLK INP INN REFP REFN OUTP OUTN
* evaluation clock, low while CLK is high
XCKI CLKB CLK VDD VSS sg13g2_inv_2 ; drives the tail and four reset gates

* tail
XMT TAIL CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; fast start of the decision

* Input pairs. Node DB gains when (INP-INN) > (REFP-REFN). The four devices
* are equal so that the reference pair scales one to one.
XM1 DA INP TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2 ; 2 um2 for about 4 mV of pair offset
XM2 DB INN TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2
XM3 DB REFP TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2
XM4 DA REFN TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2

* cross-coupled latch
XM5 XN XP DA VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; regeneration, small next to the pairs
XM6 XP XN DB VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM7 XN XP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; half the PMOS width for balanced regeneration
XM8 XP XN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* reset to VSS while CLK is low
XMR1 DA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, a whole half period to reset
XMR2 DB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3 XN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR4 XP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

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
