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

Figures are from the schematic (with junction areas and estimated wire loads), from the run
named in the last column. Rows and limits are the specification's.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| RESULTS | | | | | | |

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
