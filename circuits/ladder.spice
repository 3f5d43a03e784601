* ladder: quantizer thresholds from VREF, 5 uA string with decoupled taps

.subckt ladder VREF VSS TH TM TL
* String of 100 kOhm in the ratio 17:3:3:27. Lengths include the 35 Ohm of
* each contact, so the taps land on 0.33, 0.30 and 0.27 V at typical.
XRT VREF TH VSS rppd w=1u l=132.07u b=0
XRH TH TM VSS rppd w=1u l=23.08u b=0
XRL TM TL VSS rppd w=1u l=23.08u b=0
XRB TL VSS VSS rppd w=1u l=209.9u b=0

* tap decoupling
XCH TH VSS cap_cmim w=13u l=13u ; 0.25 pF against the reference-pair kickback
XCM TM VSS cap_cmim w=13u l=13u
XCL TL VSS cap_cmim w=13u l=13u

XCWH TH VSS cparasitic c=10f
XCWM TM VSS cparasitic c=10f
XCWL TL VSS cparasitic c=10f
.ends ladder
