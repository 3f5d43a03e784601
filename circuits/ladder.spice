* ladder: quantizer thresholds from VREF, 8 uA string with matched taps

.subckt ladder VREF VSS TH TM TL
* String of 62.5 kOhm in the ratio 17:3:3:27. Lengths include the 35 Ohm of
* each contact, so the taps land on 0.33, 0.30 and 0.27 V at typical.
XRT VREF TH VSS rppd w=1u l=82.44u b=0
XRH TH TM VSS rppd w=1u l=14.32u b=0
XRL TM TL VSS rppd w=1u l=14.32u b=0
XRB TL VSS VSS rppd w=1u l=131.1u b=0

* Tap capacitance matched to the adder node. The reference gates must see the
* same kickback as the signal gates on QP and QN, or the outer thresholds
* scale. Larger caps move them outwards and smaller ones inwards, by about
* 0.45 mV for each fF, so this value follows the adder (see cmp_thresholds).
XCH TH VSS cap_cmim w=6u l=6u ; 54 fF
XCM TM VSS cap_cmim w=6u l=6u
XCL TL VSS cap_cmim w=6u l=6u

XCWH TH VSS cparasitic c=10f
XCWM TM VSS cparasitic c=10f
XCWL TL VSS cparasitic c=10f
.ends ladder
