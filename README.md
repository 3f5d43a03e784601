# zebdualrate

zebdualrate is a second-order continuous-time delta-sigma modulator on IHP SG13G2 for the
baseband of a low-power 2.45 GHz receiver. One OTA inside a synthesised RC network does the
work of both integrators, a 2-bit flash quantizer samples on the rising clock edge, and a
three-unit NRZ resistor DAC feeds the decision back half a clock later, with the excess loop
delay compensated by a direct path summed at the quantizer. The RATE pin selects 16 MS/s for a
500 kHz channel or 8 MS/s for a 250 kHz channel, both at OSR 16. Every block is a hand-written
ngspice subcircuit on the kit's sg13_lv MOS, rppd resistors and cap_cmim capacitors.

```
 VINP/VINN ──R──┐
                │  rcnet            ota          adder             comparator x3       clocking
 DAC legs ──R───┤  C1, C2, n1R ──► g ─►[A]─► y ─► q = αy − βv ─►[StrongARM + SR] ─► latch (CLK low), DWA ─► DOUT[2:0]
                │  rate + trim  ◄──────────┘        ▲             ▲ ladder taps            │
                └───────────────┘                   │ direct-path units                     │
                        ▲                           └────────────── unit select ◄───────────┘
                        └───────────────────────── dac: 3 units on VREF/VSS, NMOS steering, NRZ
```

## Results

Every figure below is from the schematic (junction areas and estimated wire loads, no
layout yet) and comes from one run: `.ci/run` on a clean clone of commit be928c4, which ran
`signoff run signoff/zebdualrate.toml` and ended SIGNOFF OPEN. The two figures marked (a) are
from `signoff sim signoff/zebdualrate.toml dac_match --corner CORNER` on the same commit.
Limits are the specification's.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| OTA unity-gain frequency, 16 MS/s, MHz | 113.8 | 87.0 | 84.9 | 151.4 | at least 60 |
| OTA DC gain, 16 MS/s, dB | 63.0 | 58.8 | 65.2 | 64.4 | at least 50 |
| OTA DC gain, 8 MS/s, dB | 64.5 | 61.3 | 66.2 | 65.9 | at least 50 |
| Differential phase margin, 16 / 8 MS/s, deg | 75.0 / 62.1 | 79.2 / 66.0 | 81.1 / 67.1 | 69.0 / 56.7 | at least 45 |
| CMFB phase margin, 16 / 8 MS/s, deg | 70.5 / 64.0 | 71.1 / 65.7 | 73.1 / 66.5 | 68.1 / 60.9 | at least 45 |
| Bias current after supply ramp, µA | 20.8 | 23.4 | 12.3 | 20.6 | at least 5 |
| DAC unit error sigma, 30 samples, % | 0.023 | | | | at most 0.5 |
| DAC switch drop, % of a unit | 0.11 | 0.17 to 0.18 (a) | 0.17 to 0.20 (a) | 0.08 (a) | |
| Comparator offset sigma, mV | 8.41 over 29 of 30 samples, open | | | | at most 10 |
| DC input at half scale, 16 MS/s, % FS error | 0.00 | 0.00 | 0.00 | run stops, open | at most 2 |
| DC input at half scale, 8 MS/s, % FS error | 0.00 | | | | at most 2 |
| Supply current, 16 MS/s, mA | 0.315 | 0.348 | 0.187 | | at most 1.2 (stretch 0.8) |
| Supply current, 8 MS/s, mA | 0.179 | | | | |
| TRIM code chosen | 3 | 0 | 0 | 7 | |
| Loop delay to the DAC switch, Ts | 0.507 | 0.511 | 0.511 | | |
| OTA output range at half-scale DC, V | 0.27 to 0.74 | 0.29 to 0.73 | 0.29 to 0.71 | | 0.2 to 0.8 |
| Retiming and DWA check failures | 0 | 0 | 0 | 0 | 0 |

The model rows (SNDR and agreement), the output logic and the drawn core are not built yet.
`signoff/pending` lists them with every other open item, among them the two rows marked open
above, whose ngspice runs stop with "timestep too small" (one mismatch sample of the
comparator bench, and the ff_cold modulator run).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 1.08 to 1.32 V |
| VREF | input | 0.5 V reference |
| VINP, VINN | input | differential input, common mode 0.25 V, full scale ±0.5 V differential |
| CLK | input | 16 or 8 MHz, 50% duty, the quantizer samples on the rising edge |
| RATE | input | 1 selects 16 MS/s (500 kHz), 0 selects 8 MS/s (250 kHz) |
| TRIM[2:0] | input | time-constant trim code, static |
| DOUT[2:0] | output | thermometer code, updated after the falling edge of CLK |

An output of N ones stands for (2N - 3)/3 of full scale.

## Use

The project needs `signoff` (the sign-off command installed on the machine), ngspice, the
IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with pip. Only a run whose last line
reads SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

    make run     # the whole modulator at typical, 16 MS/s, half-scale DC input: prints decoded_fs
    make test    # pytest, then `signoff run` on every configuration in signoff/, then the open items

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: ota_ac, ota_stb, bias_start,
cmp_offset, dac_match, clocking_tb, mod_dc_fast, mod_dc_slow). CI runs `.ci/run`, which calls
`make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level |
| benches/ | ngspice testbenches, one per sign-off bench |
| signoff/ | the configuration, the locked limits and the list of open items (`pending`) |
| scripts/ | decoding of the DOUT record |
| model/ | loop coefficients and the network algebra |
| tests/ | pytest cases, planted faults |
| doc/ | design notes, design review, design failures |

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, with its reason.
`make test` prints it at the end.
