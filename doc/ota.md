# OTA and bias

## Design

The loop filter uses one fully differential two-stage Miller OTA. Its PMOS input pair sits at the 0.25 V common mode of the summing nodes and runs in weak inversion, so gm per microamp is high and the 0.25 V gate still leaves the tail source in saturation at 1.08 V. The first stage has NMOS loads with cascodes, because the lv NMOS has an Early voltage of only 1.3 to 3 V for lengths from 0.3 to 4 um and a plain load gave 52 dB in total. The second stage is an NMOS common source with a PMOS current source, and each side has a Miller capacitor with a nulling resistor (rppd).

The output common mode is sensed by a 2:1 divider (400k and 200k rppd, bypassed by 54 fF and 74 fF MIM) and compared with VREF/2 on a PMOS pair at 0.25 V. VREF/2 comes from two 500k rppd and a 0.6 pF filter cap. The sense-side drain of the pair feeds a cascoded diode that sets the gate of the first-stage loads, so a high output common mode lowers the load current, raises the first-stage outputs and pulls the outputs down. The diode is half of the loads at the same current density, so the pair balances when the output sits at VREF.

Every current is a copy of IB, which the OTA takes through its own PMOS diode. The bias block sinks 20 uA from IB at 16 MS/s and 10 uA at 8 MS/s, and the OTA draws 12.5 IB in total (2 IB tail, 4 IB per second-stage side, IB for the CMFB tail, IB/2 for the cascode bias, plus IB in the diode itself).

The bias block is a beta multiplier (K = 8, 6.8k rppd) with 20 uA in each branch. Its devices run near weak inversion, so the current rises with temperature and gm tracks 1/R. A weak PMOS pull-up and an NMOS kick transistor start it. The output mirror is two halves of 10 uA, each behind an NMOS switch. One switch is tied on and the other is driven by RATE, so both halves see the same drop. RATE drives the switch gate directly, so no inverted RATE is needed.

## Sizes

| Device | Size | Role |
|---|---|---|
| XMB | P 8u/0.5u, ng 4 | IB diode, mirror unit |
| XMT | P 16u/0.5u, ng 8 | tail, 2 IB |
| XM1, XM2 | P 80u/0.7u, ng 16, bulk on VDD | input pair |
| XM3, XM4 | N 16u/1u, ng 4 | first-stage loads, gate from CMFB |
| XM3C, XM4C | N 16u/0.5u, ng 4 | load cascodes |
| XMBP, XMBN | P 4u/0.5u ng 2, N 1u/1u | cascode gate bias, IB/2 |
| XM5, XM6 | N 16u/1u, ng 4 | second stage |
| XM7, XM8 | P 32u/0.5u, ng 16 | second-stage sources, 4 IB |
| XRZP, XRZN | rppd 1u x 15.5u (4k) | nulling resistors |
| XCCP, XCCN | MIM 18u x 18u (0.49 pF) | Miller capacitors |
| XMCT | P 8u/0.5u, ng 4 | CMFB tail, IB |
| XMC1, XMC2 | P 12u/0.3u, ng 4, bulk on source | CMFB pair |
| XMC3, XMC3C | N 8u/1u, N 8u/0.5u, ng 2 | CMFB diode and its cascode |
| XMP1, XMP2 | P 16u/1u, ng 4 | bias PMOS mirror |
| XMN1, XMN2 | N 8u/2u ng 2, N 64u/2u ng 16 | bias NMOS pair, K = 8 |
| XRS | rppd 1u x 26u (6.8k) | bias resistor |
| XMO1, XMO2 | N 4u/2u | output mirror halves |
| XMS1, XMS2 | N 2u/0.13u | output switches |

## Benches

ota_ac and ota_stb load the OTA with its real network: rcnet with the TRIM code computed from the corner's sheet values, three 253k units per summing node for the DAC legs, and the adder itself with its direct-path units held at one code and 60 fF of comparator load on each of its outputs. The DAC units return to a VREF/2 node in the bench, which is the average of the DAC levels, so the summing nodes sit at 0.25 V as they do in the running modulator. The OTA is biased by the bias block, with RATE and RSL set from {rate}.

ota_ac opens the loop for AC at the OTA inputs. A 1 GH inductor from each summing node keeps the closed-loop operating point, and a 1 F capacitor carries the test signal. It prints the open-loop gain at 10 Hz, the unity-gain frequency, the output common mode and the OTA supply current (IB diode included).

ota_stb breaks the differential loop at the OTA inputs with a voltage and a current injection on each side and combines the two runs with Middlebrook's double-injection formula, T = (Tv Ti - 1)/(Tv + Ti + 2). The common-mode loop cannot be opened from outside the cell, because the sense divider hangs on the output nodes inside it. We drive VREF and read the internal nodes CMS, HALF and CTAIL. The CMFB pair has its bulks on its common source, so the sense transistor's current follows its own gate-source voltage s = V(CTAIL) - V(CMS), and the loop gain is T = V(CMS)/s x (r - 1)/r with r = (V(CMS) + V(HALF))/V(CTAIL). We checked this against a copy of the OTA with a real break and double injection at the sense gate. The formula read within 0.4 degrees of that at all four corners in both rates, with its crossover 7 to 13% higher. Once the core is drawn, these three nets must keep their labels.

bias_start ramps VDD and RATE from 0 V to VDD in 10 us, waits 10 us, and averages the IBOTA current into a PMOS diode like the OTA's over the last microsecond. With RATE high, IBOTA is one copy of the reference.

## Results

Each figure comes from `signoff sim signoff/zebdualrate.toml BENCH --corner CORNER` on the schematic, run while the benches still modelled the adder as a 60k rppd from each output to a 0.3 V node. With the real adder (38.9k to the quantizer node) the CI run of commit be928c4 gave the figures in the README, which differ from these by up to 2 MHz, 0.8 dB and 3.5 degrees. Rate 1 is 16 MS/s.

| Figure | Rate | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|---|
| dc_gain_db | 1 | 62.3 | 58.0 | 64.4 | 63.7 | at least 50 |
| dc_gain_db | 0 | 63.7 | 60.5 | 65.4 | 65.0 | at least 50 |
| ugf_mhz | 1 | 115.3 | 88.0 | 86.8 | 153.4 | at least 60 |
| ugf_mhz | 0 | 52.3 | 40.9 | 38.8 | 69.7 | |
| dm_phase_margin_deg | 1 | 75.1 | 79.3 | 81.6 | 69.0 | at least 45 |
| dm_phase_margin_deg | 0 | 62.8 | 66.7 | 68.5 | 57.3 | at least 45 |
| cm_phase_margin_deg | 1 | 67.4 | 67.6 | 70.1 | 65.4 | at least 45 |
| cm_phase_margin_deg | 0 | 61.8 | 63.1 | 64.4 | 59.0 | at least 45 |
| vocm_v | 1 | 0.505 | 0.509 | 0.502 | 0.504 | |
| iota_ua | 1 | 263.5 | 291.6 | 153.2 | 266.3 | |
| iota_ua | 0 | 133.5 | 148.1 | 77.4 | 135.2 | |
| iref_ua | | 20.8 | 23.4 | 12.3 | 20.6 | at least 5 |

With L = 2u the output is still 2 to 17% above the reference branch current (8.5% at tt, 17% at ff_cold), which we read with a current probe in a copy of the cell. IBOTA is 20.8 uA at tt. The bias core takes 40 uA at tt, so OTA and bias together draw about 303 uA at 16 MS/s. The open-loop response has a left-half-plane zero from the nulling resistor near the unity-gain frequency at 16 MS/s, so a fit of the OTA for the loop model needs the zero as well as two poles.

We also ran the benches once at crossings of the specification's ranges, with the kit's corner libraries loaded directly. The figures are below.

| Crossing | dc_gain_db (1, 0) | ugf_mhz (1) | dm PM (1, 0) | cm PM (1, 0) | iref_ua |
|---|---|---|---|---|---|
| ff, 1.08 V, 125 C, typical passives | 56.1, 57.5 | 107.3 | 72.6, 61.1 | 63.5, 59.1 | 28.6 |
| ff, 1.08 V, 125 C, wcs passives | 57.0, 57.7 | 102.1 | 79.4, 66.6 | 67.7, 63.0 | |
| tt, 1.08 V, 125 C | 56.9, 59.4 | 101.0 | 72.8, 61.2 | 63.5, 59.3 | |
| ss, 1.08 V, -40 C, bcs passives | 63.1, 64.3 | 106.8 | 68.8, 57.7 | 62.5, 56.9 | 16.0 |
| ff, 1.32 V, -40 C, wcs passives | 64.9, 66.0 | 139.9 | 82.9, 69.1 | 73.6, 67.0 | 16.2 |
| ss, 1.32 V, 125 C, bcs passives | 56.6, 60.1 | 120.0 | 65.8, 55.2 | 60.6, 56.0 | 34.3 |

With the outputs at 0.2 and 0.8 V (0.6 V differential, from a DC sweep of the open-loop OTA in its loop load), the gain is 59.9 dB at tt and 63.2 dB at ss_cold in the fast rate. It falls to 49.4 dB at ss_hot and 46.9 dB at ff, 1.08 V, 125 C, because XM5 has a Vdsat of about 0.25 V when hot and leaves saturation at the 0.2 V output, while XM7 is near the edge at 0.8 V.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Output fell when INP rose | the input pair drove the wrong second-stage side | INP moved to the XM1 side |
| First cut had 51.7 dB at tt | lv NMOS output conductance of 55 uS at 78 uA with L = 0.6u, and the adder's 60k on each output | cascoded first-stage loads, longer second-stage L |
| 48.4 to 48.8 dB at ff, 1.08 V, 125 C in the slow rate | with a wide XM5 the first-stage output sat at 0.19 V and the load cascode went into triode | XM5 narrowed so that its Vgs is near 0.4 V, input bulks moved to VDD to lift the tail by 0.08 V, input L raised to 0.7u |
| Slow-rate differential margin fell to 54 degrees at ff_cold when Cc was cut to 0.49 pF | the 2k nulling resistor was close to 1/gm of XM5 at half current, so the zero gave no lead | nulling resistor raised to 4k |
| Bias output well above the reference, most at ff_cold | drain-induced barrier lowering in the NMOS mirror, whose output sits 0.1 to 0.4 V above the diode | mirror and bias NMOS at L = 2u |

The start-up kick cannot be seen in bias_start. With XMSK removed, the core still starts at every corner, even on a 1 ms ramp and from a zero node set, because the K = 8 pair has a loop gain above one at subthreshold currents in the model. A missing kick is therefore no fault that this bench can catch.
