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
 DAC legs ──R───┤  C1, C2, kR  ──► g ─►[A]─► y ─► q = αy − βv ─►[StrongARM + SR] ─► latch (CLK low), DWA ─► DOUT[2:0]
                │  rate + trim  ◄──────────┘        ▲             ▲ ladder taps            │
                └───────────────┘                   │ direct-path units                     │
                        ▲                           └────────────── unit select ◄───────────┘
                        └───────────────────────── dac: 3 units on VREF/VSS, NMOS steering, NRZ
```

## Results

The table comes from one run, `.ci/run` on a clean clone of commit 40bb276 with an empty HOME,
which ran `signoff run` on both configurations: SIGNOFF OPEN for `signoff/zebdualrate.toml`
(every built row met, the open ones are the model and logic rows of `signoff/pending`) and
SIGNOFF PASS for `signoff/zebdualrate_core.toml`. The run took 59 minutes on 8 cores while
seven tone runs shared the machine, and 224 CPU-minutes in all. The core (OTA, RC network, rate and trim
switches) is its extracted layout with capacitance only, and every other block is schematic
with junction areas and estimated wire loads. Limits are the specification's, except the rows
marked (p), which are the project's own, and the OTA output range, whose 0.2 to 0.8 V is our
design target from the level plan (0.5 V ± 0.3 V a side), not a requirement.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| OTA unity-gain frequency, 16 MS/s, extracted, MHz | 84.8 | 66.1 | 63.8 | 110.8 | at least 60 |
| OTA DC gain, 16 / 8 MS/s, extracted, dB | 61.1 / 61.6 | 57.1 / 58.6 | 62.9 / 62.4 | 62.4 / 62.8 | at least 50 |
| Differential phase margin, 16 / 8 MS/s, extracted, deg | 71.7 / 57.9 | 75.9 / 61.7 | 76.8 / 60.6 | 66.5 / 53.3 | at least 45 |
| CMFB phase margin, 16 / 8 MS/s, extracted, deg | 69.1 / 57.9 | 68.1 / 59.0 | 69.1 / 57.8 | 68.8 / 56.1 | at least 45 |
| Bias current after supply ramp, µA | 20.8 | 23.4 | 12.3 | 20.6 | at least 5 |
| DAC unit error sigma, 30 samples, % | 0.022 | | | | at most 0.5 |
| Comparator offset sigma, 30 of 30 samples, mV | 3.19 | | | | at most 10 |
| Outer quantizer threshold error, mV (p) | 1.25 | 1.23 | 1.33 | 1.75 | at most 6 |
| a1' of the built network, 16 / 8 MS/s (p) | 0.350 / 0.350 | 0.348 / 0.348 | 0.370 / 0.370 | 0.347 / 0.347 | 0.317 to 0.388 |
| a2' of the built network, 16 / 8 MS/s (p) | 0.719 / 0.695 | 0.720 / 0.694 | 0.742 / 0.716 | 0.712 / 0.691 | 0.660 to 0.760 |
| DC input at half scale, 16 MS/s, % FS error | 0.26 | 0.26 | 0.00 | 0.26 | at most 2 |
| DC input at half scale, 8 MS/s, % FS error | 0.26 | | | | at most 2 |
| Supply current, 16 MS/s, mA | 0.317 | 0.350 | 0.189 | 0.319 | at most 1.2 (stretch 0.8) |
| Supply current, 8 MS/s, mA | 0.180 | | | | |
| TRIM code chosen | 3 | 0 | 0 | 7 | |
| Loop delay to the quantizer input, 16 MS/s, Ts | 0.520 | 0.525 | 0.524 | 0.516 | 0.52 ± 0.02 (budget) |
| OTA output range at half-scale DC, V | 0.33 to 0.71 | 0.34 to 0.71 | 0.33 to 0.71 | 0.32 to 0.72 | 0.2 to 0.8 (design target) |
| Retiming and DWA check failures | 0 | 0 | 0 | 0 | 0 (p) |

The core configuration (`signoff/zebdualrate_core.toml`) ended SIGNOFF PASS: DRC shows no
error, LVS matches 106 devices and 16 ports, the planted layout fault is caught by LVS, and the
unity-gain row holds on the extracted core alone. The core is 278.2 µm by 411.6 µm
(114 506 µm²) with 5.5 pF of extracted wiring capacitance. On the schematic the unity-gain
frequency is 17 to 18% higher (the layout notes give both).

![core layout](doc/img/core_layout.png)

### The loop model and the output logic

The model (`model/loop.sv`, `doc/model.md`) is a real-number SystemVerilog description of the
loop that runs in Icarus. The `model` bench simulates the blocks at the corner (OTA gain in
its loop load, the built network with the corner's TRIM code, adder, thresholds, DAC units,
the two loop delays from a short run of the whole modulator, and .noise), writes the
parameter file and runs the model with a -6 dBFS tone at one fifth of the band over 8192
cycles in each rate (`doc/model_params.md`). Its noise is an estimate from .noise. The
`agree` bench compares the model's in-band error power with four 512-cycle transistor
records at tt. The longer sweeps (RC against loop delay, trim step, -2 dBFS swing, mismatch
seeds, SNDR against level, noise) are make targets whose results are in `doc/sweeps.md`.

The logic after DOUT (`logic/`, `doc/logic.md`) decodes the thermometer code with a bubble
flag, registers it, and raises an overload flag after eight equal full-scale codes. Its
testbench runs with its own stimulus and then around the loop model, and the stock OpenROAD
flow routes it on the kit's standard cells.

The run of `.ci/run` on a clean clone of commit 58f53ae with an empty HOME ended SIGNOFF PASS
for both configurations, with every row of the specification and of the project met (the
open items of `signoff/pending` are the project's own). It took 120 minutes on 8 cores and
671 CPU-minutes. The run on a clean clone of cdb8de2 ended the same way with the same figures
(122 minutes, 668 CPU-minutes, with three tone runs sharing the machine for its first 100
minutes). Their figures for the rows added since the table above:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Model SNDR, -6 dBFS at one fifth of the band, 16 MS/s, dB | 53.45 | 52.95 | 51.95 | 53.26 | at least 46 (stretch 50) |
| Model SNDR, 8 MS/s, dB | 51.05 | 52.60 | 52.64 | 52.04 | at least 46 (stretch 50) |
| Loop delay to the quantizer input, 16 / 8 MS/s, Ts | 0.518 / 0.510 | 0.524 / 0.512 | 0.524 / 0.513 | 0.517 / 0.508 | 0.52 ± 0.02 (budget) |
| Input noise density at 16 MS/s, estimate from .noise, nV/√Hz | 90.2 | 109.7 | 82.8 | 75.3 | |
| Agreement, in-band error power, model against transistors, dB | 1.61 | | | | at most 3 |
| Logic testbench failures, unknown outputs after reset | 0, 0 | | | | 0, 0 |
| Logic worst setup and hold slack, slow and fast corners, ns | 20.35, 0.157 | | | | at least 0 |
| Logic detailed-route violations | 0 | | | | 0 |

Four planted faults are caught: a DWA wiring slip by `clocking_tb` (CI run of 40bb276),
direct-path resistors at the DAC units' width by the model rows (41.1 and 38.5 dB at tt,
`signoff sim signoff/zebdualrate.toml model --corner tt` on a patched copy of 871f1c1), an
overload counter that fires a cycle early by `logic_tb` (4781 failures, `logic/tb/bench.sh`
on a patched copy), and a missing MIM top-via row by LVS (CI run of 40bb276).

![model spectrum](doc/img/model_spectrum_tt_fast.png)

### A tone on transistors

The tone bench runs a -6 dBFS tone at one fifth of the band, 64 settling and 1024 decoded
cycles, with the core as schematic, and `scripts/sndr.py` gives its SNDR (Hann window, coherent
tone): `make mod_tone CORNER=... RATE=...`, which is `signoff sim benches/tone.toml
mod_tone_RATE --corner CORNER`. An ideal four-level loop fed with the same sine
(`model/ideal_loop.py --like`) is the reference. One 1024-cycle record scatters by about 2 dB,
so these runs check that the loop shapes its noise, and are not the specification's SNDR rows,
which come with the model.

The runs at the final settings are below, one ngspice thread each on an 8-core machine that
also ran short diagnosis simulations (up to two at a time) during their first 35 minutes; the
8 MS/s run, the ss_cold run at 1e-4 and the second tt run then shared the machine with the CI
run of cdb8de2, the last two raised to nice -5 so as to end within signoff's 240-minute limit.
Commit 060b7a2 gave the tone bench the DC benches' reltol of 1e-3 to shorten the runs (72 to
81 CPU-minutes for a 16 MS/s record against about 150); its ss_cold run stopped 2.3 ns after
the rising edge of cycle 165, the second way to stop in the design failure notes, so the bench went back to the configuration's 1e-4 (e79a853), and
ss_cold and a second tt run were made at 1e-4. The circuits are the same in all of these
commits. The figures are those that each run printed (sndr_db, idd_ma and the extremes of the
OTA outputs yp and yn), and the ideal loop's SNDR comes from `model/ideal_loop.py --like` and
`scripts/sndr.py` on each run's own record.

| Setting | Rate | Commit, reltol | SNDR, dB | Ideal loop, dB | Supply current, mA | OTA output range, V |
|---|---|---|---|---|---|---|
| tt | 16 MS/s | 060b7a2, 1e-3 | 54.43 | 51.13 | 0.318 | 0.31 to 0.70 |
| tt | 16 MS/s | 193cbf6, 1e-4 | 53.9 | 51.13 | 0.318 | 0.32 to 0.69 |
| ss_hot | 16 MS/s | 060b7a2, 1e-3 | 53.69 | 51.13 | 0.351 | 0.32 to 0.69 |
| ss_cold | 16 MS/s | 060b7a2, 1e-3 | stopped at 10.31 us | | | |
| ss_cold | 16 MS/s | ea0b3e6, 1e-4 | 51.24 | 51.13 | 0.190 | 0.32 to 0.69 |
| ff_cold | 16 MS/s | 060b7a2, 1e-3 | 50.12 | 51.13 | 0.321 | 0.30 to 0.70 |
| tt | 8 MS/s | 060b7a2, 1e-3 | 50.34 | 51.13 | 0.181 | 0.32 to 0.69 |
| tt, tone at bin 5 | 16 MS/s | 060b7a2, 1e-3 | 57.31 | 53.25 | 0.318 | 0.31 to 0.69 |
| tt, tone at bin 9 | 16 MS/s | 060b7a2, 1e-3 | 52.44 | 52.08 | 0.318 | 0.32 to 0.68 |

No run that ended is more than 1.01 dB below the ideal loop (ff_cold; tt at 8 MS/s is 0.79 dB
below, the others are above it), at every corner and in both rates, so the loop shapes its
noise as designed; a 1024-cycle record scatters by about 2 dB, which is the size of the
differences between the rows. At tt the two reltol settings gave 54.43 and 53.9 dB, within
that scatter.

The agreement records of the `agree` bench are 512-cycle tone records on the extracted core
at tt, 16 MS/s. In the CI run of 58f53ae their in-band error powers were -58.44, -57.81,
-57.43 and -59.84 dB, a power mean of -58.29 dB against -56.68 dB for 64 model records.

The spectrum is the tt run of 060b7a2:

![tone spectrum](doc/img/tone_spectrum_tt_fast.png)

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

The project needs `signoff` (the sign-off command installed on the machine), ngspice,
KLayout with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and Python 3 with pip. Only a
run whose last line reads SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh
machine:

    make run     # the whole modulator at typical, 16 MS/s, half-scale DC input (about 35 minutes)
    make test    # pytest, then `signoff run` on every configuration in signoff/, then the open items

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: ota_ac, ota_stb, bias_start,
cmp_offset, cmp_thresholds, dac_match, clocking_tb, network_ac, mod_dc_fast, mod_dc_slow, model,
agree). `model` runs the block simulations that give the loop model its parameters at the
corner and then the model in both rates (`doc/model.md`, `doc/model_params.md`), and `agree`
compares the model with four transistor records at tt.
`make layout` draws the core (build/gds/core.gds, not committed). `make logic` runs the output
logic's testbench in Icarus and `make flow` takes the logic through the stock OpenROAD flow
(`doc/logic.md`). Outside CI, `make mod_tone`
runs the tone bench (CORNER, RATE=fast or slow) and `make crossings` the crossings of the
ranges (`doc/crossings.md`). `make sweep_params` writes the model's parameter files at the corners, and
`make delay_sweep`, `swing_runs`, `seed_spread`, `sndr_level` and `noise_estimate` run the
model sweeps on them (`doc/sweeps.md`). CI runs `.ci/run`, which calls `make test`.

Every clocked transient bench limits its step to 0.5 ns and every configuration sets trtol=1.
Both work round faults of ngspice that stopped the whole-modulator runs (`doc/failures.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level |
| layout/ | the KLayout script that draws the core |
| logic/ | the output logic after DOUT in SystemVerilog, and its testbench in logic/tb/ |
| flow/ | the script and settings that take the output logic through OpenROAD |
| benches/ | ngspice testbenches, one per sign-off bench |
| signoff/ | the configuration, the locked limits and the list of open items (`pending`) |
| scripts/ | decoding of the DOUT record, SNDR and the spectrum plot |
| model/ | the loop model and its runner, the parameter extraction, loop coefficients, the network algebra and an ideal reference loop |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults |
| doc/ | design notes, design review, design failures |

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, with its reason,
and `make test` prints it at the end. It holds one item, the CI time: CI takes about two hours
on 8 cores, because the whole-modulator runs on the extracted core are long (about 38
CPU-minutes for the 16 MS/s DC run, about 50 at 8 MS/s and about 60 for each of the four
agreement records), so it is far from the 30 minutes that the specification aims at. Its row
gives the three attempts made.
