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

ota_ac and ota_stb instantiate `core`, so they run on the extracted core wherever the configuration gives its layout. Both take the rest of the loop from `benches/ota_load.inc`: the TRIM code computed from the corner's sheet values, three 269.7k units per summing node for the DAC legs, and the adder (19.5k from each output to its quantizer node) with its direct-path units held at one code and 60 fF of comparator load on each of its outputs. The DAC units return to a VREF/2 node in the bench, which is the average of the DAC levels, so the summing nodes sit at 0.25 V as they do in the running modulator. The adder takes its reference from a DC source of its own. The OTA is biased by the bias block, with RATE and RSL set from {rate}.

The loop is closed inside the core, so neither bench can break it. Both measure from the ports instead, with two AC runs: a differential test current into the summing nodes GP/GN, then one into the outputs YP/YN. With g = V(GP) - V(GN) and y = V(YP) - V(YN), the two runs give the 2 x 2 impedance matrix Z between g and y. Its inverse is the admittance matrix, to which the OTA adds its transconductance in the y-from-g entry only. Everything else in the core is passive and reciprocal in differential mode, so the OTA is the asymmetry of that matrix, and the symmetric rest is its load. Worked through, this gives

    A = (Zgy - Zyg) Zyy / (Zgg Zyy - Zgy^2)    OTA gain into its load, summing node free
    T = (Zgy - Zyg) Zgy / (Zgg Zyy - Zgy^2)    differential loop gain

A is the gain of a broken-loop bench whose summing node carries the OTA's own input capacitance, as it does in the circuit. T is the return ratio of the OTA's transconductance. The OTA's small reverse transmission (mainly the gate-drain capacitance of the input pair) is counted with the network.

The plain ratio y/g with the input driven is no measure near the unity-gain frequency, because C1 and C2 carry the drive from the input and from g straight to y, around the OTA. In a trial deck at tt, 16 MS/s, on the schematic, that ratio crossed unity at 512 MHz, and its product with the feedback factor gave a 43 degree margin.

ota_ac prints A at 10 Hz, where the capacitors leave the loop open, the unity-gain frequency of A, the output common mode and the OTA supply current (IB diode included). ota_stb prints the crossover and phase margin of T.

The common-mode loop cannot be opened from outside the cell, because the sense divider hangs on the output nodes inside it. We drive VREF and read the internal nodes CMS, HALF and CTAIL. The CMFB pair has its bulks on its common source, so the sense transistor's current follows its own gate-source voltage s = V(CTAIL) - V(CMS), and the loop gain is T = V(CMS)/s x (r - 1)/r with r = (V(CMS) + V(HALF))/V(CTAIL). We checked this against a copy of the OTA with a real break and double injection at the sense gate. The formula read within 0.4 degrees of that at all four corners in both rates, with its crossover 7 to 13% higher. The deck probes the schematic's names (xcore.xota.cms), and signoff maps them to the flat names of the extracted core (xcore.xota_cms), so one deck serves both netlists. VREF must reach the outputs through the CMFB alone. With the adder's direct-path legs on the excited VREF, the margin read 7.4 degrees high at tt, 16 MS/s (74.5 against 67.1 degrees in the table below).

bias_start ramps VDD and RATE from 0 V to VDD in 10 us, waits 10 us, and averages the IBOTA current into a PMOS diode like the OTA's over the last microsecond. With RATE high, IBOTA is one copy of the reference.

## Results

### Port method against the broken loop

The old benches broke the loop at the OTA inputs. ota_ac held the operating point with a 1 GH inductor from each summing node and drove the OTA gates through 1 F, and ota_stb used Middlebrook's double injection at the same point, T = (Tv Ti - 1)/(Tv + Ti + 2). Both are compared below on the schematic at tt. The old decks are those of commit ea7b49a (`git show ea7b49a:benches/ota_ac.sp`, likewise ota_stb), run on the present blocks from a copy kept outside the project, with that commit's `[library]` (cells ota and rcnet in place of core). The commands are

    signoff sim OLD.toml ota_ac --corner tt --schematic --at rate=0,1
    signoff sim signoff/zebdualrate.toml ota_ac --corner tt --schematic --at rate=0,1

and the same for ota_stb. The corrected column changes one thing in the old deck each: 375 fF from each summing node to VSS for ugf_mhz (the OTA's input capacitance near 100 MHz, read from the old deck's gate drive), and the adder on its own DC reference for cm_phase_margin_deg.

| Figure | Rate | Old deck | Old deck, corrected | Port method |
|---|---|---|---|---|
| dc_gain_db | 1 | 61.06 | | 61.06 |
| dc_gain_db | 0 | 61.57 | | 61.57 |
| ugf_mhz | 1 | 111.1 | 104.9 | 104.2 |
| ugf_mhz | 0 | 49.4 | 47.4 | 47.3 |
| dm_phase_margin_deg | 1 | 74.1 | | 75.3 |
| dm_phase_margin_deg | 0 | 60.2 | | 60.7 |
| cm_phase_margin_deg | 1 | 74.5 | 67.1 | 67.1 |
| cm_phase_margin_deg | 0 | 67.2 | 60.8 | 60.8 |

The DC gain agrees exactly. The old ota_ac left the OTA's input capacitance off the summing node, because an ideal source drove the gates, and that accounts for all but 0.7% of its 6.5% higher unity-gain frequency. The two loop-gain definitions differ by 1.3 degrees of differential margin at most, with crossovers of 57.0 and 57.6 MHz in the fast rate. The common-mode figures agree once the adder no longer sits on the excited VREF.

### Extracted core

Each figure comes from `signoff sim signoff/zebdualrate.toml BENCH --corner CORNER --at rate=0,1` with the core extracted (capacitance only) and the bias block and adder as schematics. Rate 1 is 16 MS/s. These figures are of the core as drawn up to commit 119fbd0, with segmented resistors and many-finger devices. The core drawn now, with bent resistors, fewer fingers and large MIM bases, is in the layout notes, and its figures at every corner are in the datasheet.

| Figure | Rate | tt | ss_hot | ss_cold | ff_cold | Row |
|---|---|---|---|---|---|---|
| dc_gain_db | 1 | 61.1 | 57.1 | 62.9 | 62.4 | at least 50 |
| dc_gain_db | 0 | 61.6 | 58.6 | 62.4 | 62.8 | at least 50 |
| ugf_mhz | 1 | 85.2 | 66.4 | 64.0 | 111.3 | at least 60 |
| ugf_mhz | 0 | 41.2 | 32.9 | 29.6 | 53.8 | |
| dm_phase_margin_deg | 1 | 71.4 | 75.5 | 76.4 | 66.2 | at least 45 |
| dm_phase_margin_deg | 0 | 57.6 | 61.3 | 60.2 | 53.0 | at least 45 |
| cm_phase_margin_deg | 1 | 69.2 | 68.2 | 69.2 | 69.0 | at least 45 |
| cm_phase_margin_deg | 0 | 58.2 | 59.2 | 58.0 | 56.4 | at least 45 |
| vocm_v | 1 | 0.505 | 0.509 | 0.502 | 0.504 | |
| iota_ua | 1 | 263.5 | 291.6 | 153.2 | 266.3 | |
| iota_ua | 0 | 133.5 | 148.1 | 77.4 | 135.2 | |
| trim_code | | 3 | 0 | 0 | 7 | |
| ugf_mhz, schematic | 1 | 104.2 | 81.3 | 77.4 | 136.0 | |
| iref_ua, bias_start | | 20.8 | 23.4 | 12.3 | 20.6 | at least 5 |

The schematic row comes from the same command with `--schematic`, and iref_ua from bias_start (the bias block has no layout). The wiring of the drawn core takes 17 to 18% off the unity-gain frequency, which leaves ss_cold only 6.7% above the 60 MHz row. The DC gain does not move.

With L = 2u the output is still 2 to 17% above the reference branch current (8.5% at tt, 17% at ff_cold), which we read with a current probe in a copy of the cell. IBOTA is 20.8 uA at tt. The bias core takes 40 uA at tt, so OTA and bias together draw about 303 uA at 16 MS/s. The open-loop response has a left-half-plane zero from the nulling resistor near the unity-gain frequency at 16 MS/s, so a fit of the OTA for the loop model needs the zero as well as two poles.

We also ran the first broken-loop benches once on the schematic at crossings of the specification's ranges, with the kit's corner libraries loaded directly. The figures are below.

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
