* clocking: clock drive, DWA, retiming and switch drive, own static CMOS

.subckt clocking VDD VSS CLK RATE TRIM0 TRIM1 TRIM2 C0 C1 C2 C0B C1B C2B CLKQ DOUT0 DOUT1 DOUT2
+ U0 U1 U2 UB0 UB1 UB2 P0 P1 P2 PB0 PB1 PB2 RF RSL T0 T1 T2

* clock drive
XICB CLK CLKB VDD VSS rt_inv wn=1u wp=2u
XICD CLKB CLKD VDD VSS rt_inv wn=4u wp=8u ; its delay after CLKB is the U/UB overlap
XICQ CLKB CLKQ VDD VSS rt_inv wn=2u wp=4u
XCWB CLKB VSS cparasitic c=15f
XCWD CLKD VSS cparasitic c=25f
XCWQ CLKQ VSS cparasitic c=20f

* static controls
XIRS RATE RSL VDD VSS rt_inv wn=0.5u wp=1u
XIRF RSL RF VDD VSS rt_inv wn=0.5u wp=1u
XIT0 TRIM0 T0B VDD VSS rt_inv wn=0.5u wp=1u
XIT1 TRIM1 T1B VDD VSS rt_inv wn=0.5u wp=1u
XIT2 TRIM2 T2B VDD VSS rt_inv wn=0.5u wp=1u
XBT0 T0B T0 VDD VSS rt_inv wn=0.5u wp=1u
XBT1 T1B T1 VDD VSS rt_inv wn=0.5u wp=1u
XBT2 T2B T2 VDD VSS rt_inv wn=0.5u wp=1u

* Retiming. The latches are open while CLK is low, so the DAC moves on the falling
* edge and holds through the next decision. The comparators' SR latches keep their
* outputs until after the rising edge, which gives the hold margin. The direct-path
* selects are the held nodes themselves, because their switches are only 2u wide.
XLD0 C0 C0B P0 PB0 CLKB CLKD VDD VSS rt_hold
XLD1 C1 C1B P1 PB1 CLKB CLKD VDD VSS rt_hold
XLD2 C2 C2B P2 PB2 CLKB CLKD VDD VSS rt_hold
XOD0 PB0 DOUT0 VDD VSS rt_inv wn=0.5u wp=1u
XOD1 PB1 DOUT1 VDD VSS rt_inv wn=0.5u wp=1u
XOD2 PB2 DOUT2 VDD VSS rt_inv wn=0.5u wp=1u

* DWA pointer (S1 S0), rising-edge flops, state 3 acts as state 0
* The pointer has no reset, so every state must lead back into the rotation.
XFS0 NS0 S0 S0B CLKB CLKD VDD VSS rt_flop
XFS1 NS1 S1 S1B CLKB CLKD VDD VSS rt_flop

* pointer one-hot
XE1 S1 S0B E1 VDD VSS rt_nor2
XE2 S1B S0 E2 VDD VSS rt_nor2
XE0 E1 E2 E0 VDD VSS rt_nor2
XE0B E0 E0B VDD VSS rt_inv wn=0.5u wp=1u
XE1B E1 E1B VDD VSS rt_inv wn=0.5u wp=1u
XE2B E2 E2B VDD VSS rt_inv wn=0.5u wp=1u

* N mod 3 from the thermometer code
XMD1 C0B C1 MOD1 VDD VSS rt_nor2
XMD2 C1B C2 MOD2 VDD VSS rt_nor2
XMD0 MOD1 MOD2 MOD0 VDD VSS rt_nor2

* next pointer, (S + N) mod 3
XN0A MOD1 NS0 E0 E0B VDD VSS rt_tgate
XN0B MOD0 NS0 E1 E1B VDD VSS rt_tgate
XN0C MOD2 NS0 E2 E2B VDD VSS rt_tgate
XN1A MOD2 NS1 E0 E0B VDD VSS rt_tgate
XN1B MOD1 NS1 E1 E1B VDD VSS rt_tgate
XN1C MOD0 NS1 E2 E2B VDD VSS rt_tgate

* rotation, unit j takes C((j - S) mod 3)
XR0A C0 NU0 E0 E0B VDD VSS rt_tgate
XR0B C2 NU0 E1 E1B VDD VSS rt_tgate
XR0C C1 NU0 E2 E2B VDD VSS rt_tgate
XR1A C1 NU1 E0 E0B VDD VSS rt_tgate
XR1B C0 NU1 E1 E1B VDD VSS rt_tgate
XR1C C2 NU1 E2 E2B VDD VSS rt_tgate
XR2A C2 NU2 E0 E0B VDD VSS rt_tgate
XR2B C1 NU2 E1 E1B VDD VSS rt_tgate
XR2C C0 NU2 E2 E2B VDD VSS rt_tgate

* main DAC drive
XIU0 NU0 NUB0 VDD VSS rt_inv wn=0.5u wp=1u
XIU1 NU1 NUB1 VDD VSS rt_inv wn=0.5u wp=1u
XIU2 NU2 NUB2 VDD VSS rt_inv wn=0.5u wp=1u
XLU0 NU0 NUB0 U0 UB0 CLKB CLKD VDD VSS rt_latch wo=1u
XLU1 NU1 NUB1 U1 UB1 CLKB CLKD VDD VSS rt_latch wo=1u
XLU2 NU2 NUB2 U2 UB2 CLKB CLKD VDD VSS rt_latch wo=1u
.ends clocking

* Static latch, open while G is high. D and DB write Q and QB through equal gates at the
* same time. The NMOS opens with G and the PMOS one inverter later with GB, so the node
* that falls moves first.
.subckt rt_hold D DB Q QB G GB VDD VSS
XTD D Q G GB VDD VSS rt_tgate
XTB DB QB G GB VDD VSS rt_tgate
XKQ QB Q VDD VSS rt_keep
XKB Q QB VDD VSS rt_keep
.ends rt_hold

* Switch-drive latch. Q and QB each come one inverter after a held node, so a DAC unit
* commutates the same way in both directions, and the rising output leads the falling one.
.subckt rt_latch D DB Q QB G GB VDD VSS wo=0.5u
XH D DB X XB G GB VDD VSS rt_hold
XOQ XB Q VDD VSS rt_inv wn={wo} wp={2*wo}
XOB X QB VDD VSS rt_inv wn={wo} wp={2*wo}
.ends rt_latch

* Master open while G is high, slave while it is low. QB is the slave's held node and
* drives logic gates only.
.subckt rt_flop D Q QB G GB VDD VSS
XTM D XM G GB VDD VSS rt_tgate
XIM XM M VDD VSS rt_inv wn=0.5u wp=1u
XKM M XM VDD VSS rt_keep
XTS M QB GB G VDD VSS rt_tgate
XIS QB Q VDD VSS rt_inv wn=0.5u wp=1u
XKS Q QB VDD VSS rt_keep
.ends rt_flop

* weak inverter that holds a latch node
.subckt rt_keep A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ; long and narrow, so any gate overrides it
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
.ends rt_keep

* PMOS twice the NMOS width for about equal edges
.subckt rt_inv A Y VDD VSS wn=0.5u wp=1u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends rt_inv

* series PMOS at four times the NMOS width
.subckt rt_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA PM A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPB Y B PM VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends rt_nor2

.subckt rt_tgate A Y G GB VDD VSS
XN A G Y VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP A GB Y VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends rt_tgate
