* ladder: quantizer thresholds from VREF

.subckt ladder VREF VSS TH TM TL
* String of 62.5 kOhm (8 uA) in the ratio 17:3:3:27. Lengths include the
* 35 Ohm of each contact, so the taps land on 0.33, 0.30 and 0.27 V.
XRT VREF TH VSS rppd w=1u l=82.44u b=0
XRH TH TM VSS rppd w=1u l=14.32u b=0
XRL TM TL VSS rppd w=1u l=14.32u b=0
XRB TL VSS VSS rppd w=1u l=131.1u b=0

* Tap capacitance of about 70 fF with wire and resistor parasitics. Each tap
* carries two comparator gates, and the quantizer input node carries three
* on about 100 fF, so the kickback moves both alike and the thresholds keep
* their scale. Larger caps pushed the outer thresholds beyond +-90 mV.
XCH TH VSS cap_cmim w=5.3u l=5.3u
XCM TM VSS cap_cmim w=5.3u l=5.3u
XCL TL VSS cap_cmim w=5.3u l=5.3u

XCWH TH VSS cparasitic c=10f
XCWM TM VSS cparasitic c=10f
XCWL TL VSS cparasitic c=10f
.ends ladder
