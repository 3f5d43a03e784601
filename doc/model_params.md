# Parameters of the loop model

The loop model (`model/loop.sv`) is a linear network, OTA and adder between clock events, with
the quantizer, DAC and direct path as events. Every value it uses comes from a simulation of
the blocks at the same corner, with the netlist that the configuration gives (the extracted
core where the core has its layout). The sign-off bench `model` does this in one command,
`python3 model/params.py`, which signoff runs once per corner. It simulates the block decks in
`benches/model/` and two decks of the sign-off set, writes `params.json` in the run folder,
then runs the model in both rates (-6 dBFS at a fifth of the band, 8192 cycles, noise on) over
ten mismatch draws and reads each record with `scripts/sndr.py`. The rows take the lowest draw
(`sndr_fast_db`, `sndr_slow_db`), and the bench prints the power mean of the ten beside it
(`sndr_fast_mean_db`, `sndr_slow_mean_db`) with every draw's SNDR.

Each deck is put together from its own text, signoff's header and signoff's netlist. An
include of a file whose subcircuits all come with the netlist is dropped, so that the core is
always the netlist's. Every run has its own folder, nothing is kept from one run to the next,
and a failed simulation or a missing figure stops the bench with a non-zero exit.

## Measurements

| Parameter | Deck | How it is measured |
|---|---|---|
| `network.r_input_g_ohm`, `r_input_a_ohm` | `network.sp` | current into G and A from a 1 V differential input at 1 kHz |
| `network.r_dac_g_ohm`, `r_dac_a_ohm` | `network.sp` | DC step of the current into G and A from all DAC units off to all on, which is 2 VREF over the three units in parallel |
| `network.r_shunt_ohm` | `network.sp` | real part of A's admittance driven differentially, less that driven in common mode |
| `network.c1_f`, `c2_f` | `network.sp` | current into G and into Y with A driven |
| `network.c_g_f` | `network.sp` | G's admittance less C1, with the OTA outputs free |
| `network.c_a_f` | `network.sp` | A's admittance less C1 and C2 |
| `dac.unit_weights` | `network.sp` | each unit's DC step alone against the mean of the three |
| `ota.dc_gain`, `pole1_hz`, `pole2_hz`, `zero_hz` | `ota_gain.sp` | fit of the OTA's gain into its loop load |
| `ota.output_limit_v` | `ota_gain.sp` | DC sweep of a differential current into G |
| `ota.compression_input_v`, `compression_output_v` | `ota_gain.sp` | the same sweep, the linear and the real output at 13 knots |
| `adder.alpha`, `pole_hz` | `adder.sp` | AC from Y to q at 10 kHz, and the -3 dB frequency |
| `adder.direct_path_unit_v` | `adder.sp` | a third of the DC step of q from no unit to all three |
| `quantizer.thresholds_v` | `benches/cmp_thresholds.sp` | the threshold search of the sign-off bench, unchanged |
| `delay.dac_s`, `quantizer_input_s` | `mod_short_fast.sp`, `mod_short_slow.sp` | `loop_delay_ns` and `loop_delay_q_ns` of `benches/modulator.inc` |
| `noise.input_v2_per_hz` | `noise.sp` | .noise from VINP to Y, the input-referred density squared and averaged over the band |

The network deck holds every port of the core (VIN, G, A and Y) at its operating level with a
source, so that each element shows up in the current of one source, and drives one port at a
time. The AC runs are at 1 MHz at 16 MS/s and 0.5 MHz at 8 MS/s (ω Ts = 0.39, as in
`network_ac`), with the corner's TRIM code, the rate bank set by the rate, and the real DAC with
unit 0 on. The bias block feeds the OTA, so its input capacitance is counted on G. The OTA
outputs are left free while G is driven. With Y held, the first stage's output swings hundreds
of times V(G) at low frequency and its coupling to G reads as capacitance. At tt on the
extracted core, C_g would then fall from 2.3 pF at 0.1 MHz to 1.0 pF at 100 MHz, while with Y
free it reads 1.2 to 1.1 pF from 0.4 to 10 MHz.

The OTA deck is `ota_ac` with the same loop load (`benches/ota_load.inc`) and the same two
current injections (`benches/ota_zmatrix.inc`). It writes the gain A into the load, as
`ota_ac` defines it, from 1 Hz to 10 GHz. We fit

    A(s) = A0 (1 - s/wz) / ((1 + s/wp1) (1 + s/wp2))

from 1 Hz to the unity-gain frequency, by a Sanathanan-Koerner iteration weighted so that the
residual is the relative error. The zero is signed, and a positive `zero_hz` lies in the right
half plane. The bench prints the worst error of the fit in dB and degrees over the same span.
Above the unity-gain frequency the OTA has further poles that the fit does not follow.

For the output limit the same deck sweeps a DC current between the two summing nodes. The
capacitors leave the loop open at DC, so this is the OTA's transfer into the adder and its own
CMFB divider. `output_limit_v` is the differential output at which the incremental gain has
fallen to a tenth of its value at y = 0, on the nearer side. The current is the abscissa
because V(G) moves by only a few millivolts over the whole range and would carry the
simulator's tolerance.

The compression knots come from the same sweep. The linear output is the current from the
zero crossing times the slope there, which is what the OTA would give if its gain held. The
knots lie where the real output reaches 0.3, 0.5, 0.65, 0.8, 0.9 and 1.0 of `output_limit_v`
on each side, and at zero, and each pairs that output with the linear one at the same
current. At tt in the fast rate the incremental gain is still 95% at 0.38 V differential and
has fallen to 45% at 0.70 V.

The adder deck loads QP and QN with the ladder and the three comparators held in their reset
phase (CLK low), because the direct path steps on the falling edge. Y comes from an ideal
source, so `pole_hz` is the pole of the adder node alone.

The thresholds come from `cmp_thresholds` as CI runs it, with the 16 MHz clock, and the slow
rate takes the same values. RATE does not reach the comparators, the ladder or the adder, and a
drawn comparator decides about 2.1 ns after the rising edge (1.4 ns as schematic), long before
the next edge in either rate.

The delays come from a short run of the whole modulator in each rate with a half-scale DC
input, 8 settling and 20 decoded cycles. The code falls about every fourth cycle there, and
the bench fails with fewer than three falling steps for `loop_delay_q_ts` to average over.
The steps hardly differ: in the 32-cycle run at tt on bc341cf the eight delays to q of the
fast rate lay within 0.03 ps of each other. With 16 decoded cycles an earlier design had only
three steps at ss_hot in the fast rate.
A zero input gave no more at tt (two steps in 8 cycles), because the loop
then tends to hold each code for two cycles.

The noise deck runs .noise on the core in the loop load of the OTA benches, from VINP to the
differential output, over 128 points from a 128th of the band to the band edge. Driving VINP
alone is a differential input of the same size, so the input-referred density is that of
VINP - VINN. The deck switches from KLU back to the sparse solver, because KLU breaks .noise.
The figure is an estimate and is labelled so in the file. It holds the thermal noise of the
input, DAC and shunt resistors (the poly resistors make noise in .noise) and the OTA's thermal
and flicker noise, and it leaves out the DAC switches and VREF. The model takes the average as
white noise. At tt in the fast rate the density is 212 nV/√Hz at 3.9 kHz, where flicker noise
dominates, and 84 nV/√Hz at the band edge.

Comparator offsets and DAC unit errors enter the model as ten draws at the specification's
sigma limits (10 mV and 0.5%), mismatch seeds 1 to 10. Draw k also takes noise seed k and a
tone phase of 36 (k - 1) degrees, so draw 1 is the single record that the bench printed
before. The records run one after another from one compile, about 2 to 2.5 CPU-minutes of
Icarus for both rates. The unit weights in the file are systematic only, and the schematic
DAC has none. The rows alone can be run again from a parameter file:

    python3 model/params.py --model-only build/sweeps/blocks/spec/model/tt/params.json --workdir build/model/rows/tt

One record scatters by about ±1.5 dB with its draw, phase and seed, so the lowest of ten lies
2 to 3.3 dB below their power mean at the corners below.

## Figures at tt

From `signoff sim signoff/zebdualrate.toml model --corner tt` on commit 871f1c1. The core is
extracted and the other blocks are schematics. The TRIM code is 3.

| Figure | 16 MS/s | 8 MS/s |
|---|---|---|
| OTA DC gain, dB | 61.06 | 61.57 |
| OTA poles, kHz and MHz | 98.0, 85.5 | 53.2, 29.7 |
| OTA zero, MHz | -1282 | -263 |
| OTA unity-gain frequency, MHz | 84.8 | 41.0 |
| Worst fit error up to the unity-gain frequency, dB and degrees | 0.62, 1.4 | 0.66, 2.8 |
| OTA output limit, V differential | 0.825 | 0.882 |
| Input and DAC resistors, kΩ | 90.05, 90.00 | 90.05, 90.00 |
| Shunt, kΩ | 35.49 | 35.49 |
| C1 and C2, pF | 3.209, 3.199 | 6.396, 6.399 |
| C_g and C_a, pF | 1.158, 1.090 | 1.406, 1.113 |
| Adder alpha, direct-path unit (mV), pole (MHz) | -0.514, -54.7, 128.8 | the same |
| Thresholds, mV | -58.75, 0.14, 59.03 | the same |
| Delay to the DAC select and to q, Ts | 0.508, 0.518 | 0.504, 0.510 |
| Falling steps averaged | 13 | 10 |
| Input noise density, estimate, nV/√Hz | 90.2 | 99.8 |
| OTA output at 0.65 and 0.8 of the limit, against the linear output, V | 0.536 for 0.555, 0.660 for 0.716 | 0.573 for 0.593, 0.706 for 0.752 |
| Model SNDR, lowest of ten draws and power mean, dB | 49.32, 51.64 | 49.12, 51.39 |

The DAC unit weights are 1 to within 1e-9. The noise densities are 8.1e-15 and 1.0e-14 V²/Hz,
69 and 71 dB below the -6 dBFS tone over each band.

The compression row and the model SNDR come from the file of the same bench in
`build/sweeps/blocks` (Model sweeps, Parameter files), whose other values are equal to these,
with `model/params.py --model-only` on 888ac9f. The ten draws read 49.32 to 53.46 dB at 16 MS/s
and 49.12 to 52.89 dB at 8 MS/s. Before the compression and the ten draws the bench printed
53.45 and 51.05 dB, the first draw alone with a linear OTA.

One 8192-cycle record of the model scatters by about a decibel. With the file of this run,
`model/run_model.py --params PARAMS --rate RATE --seed N` for noise seeds 1 to 5 gave 52.1 to
53.5 dB at 16 MS/s and 51.4 to 52.8 dB at 8 MS/s. An earlier run of the bench with 10 settling
and 10 or 12 decoded cycles gave delays within 25 ps of these and every other value equal, and
the model gave 52.54 and 50.73 dB from it.

## Other corners

The `model` bench of the CI run of commit 58f53ae (`.ci/run` on a clean clone), at every
corner. The fit error is the worse of the two rates.

| Corner | TRIM | OTA DC gain at 16 MS/s, dB | Worst fit error, dB and degrees | Delay to q, Ts, 16 / 8 MS/s | Falling steps | Noise at 16 MS/s, nV/√Hz | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 3 | 61.06 | 0.66, 2.8 | 0.518 / 0.510 | 13 / 10 | 90.2 | 16.3 |
| ss_hot | 0 | 57.09 | 0.66, 2.7 | 0.524 / 0.512 | 8 / 9 | 109.7 | 16.0 |
| ss_cold | 0 | 62.87 | 0.80, 3.4 | 0.524 / 0.513 | 10 / 10 | 82.8 | 17.0 |
| ff_cold | 7 | 62.37 | 0.65, 2.6 | 0.517 / 0.508 | 9 / 10 | 75.3 | 16.4 |

The CPU minutes are those of the block runs, on a machine that ran about twenty simulations on
eight cores at the time, so they are higher than on a quiet machine (13.9 at tt alone). The
block runs of `signoff sim -j 2 signoff/zebdualrate.toml model --corner tt` on 119fbd0 took
5.3 CPU-minutes on a quieter machine and gave the same parameter file.

The model rows below come from the parameter files of the same bench in `build/sweeps/blocks`
(Model sweeps, Parameter files), with `model/params.py --model-only FILE` on each. With the
linear OTA their first draws repeat the single records of the CI run to 0.01 dB. The whole bench,
`signoff sim -j 2 signoff/zebdualrate.toml model --corner CORNER` on b92ed5d and c44dd9d,
printed the same rows at tt and ss_hot, in 5 minutes each (5.5 and 4.7 CPU-minutes of
block runs). The first pair of columns is the model of a8b64f9, with the linear
OTA, and the second that of 888ac9f, with the compression.

| Corner | Lowest draw, linear OTA, 16 / 8 MS/s, dB | Power mean, linear OTA, dB | Lowest draw, 16 / 8 MS/s, dB | Power mean, 16 / 8 MS/s, dB | Icarus CPU-minutes, with compression |
|---|---|---|---|---|---|
| tt | 48.53 / 47.87 | 51.02 / 50.82 | 49.32 / 49.12 | 51.64 / 51.39 | 2.5 |
| ss_hot | 47.90 / 47.94 | 51.18 / 50.62 | 48.70 / 48.67 | 50.91 / 50.94 | 2.2 |
| ss_cold | 49.98 / 49.77 | 51.71 / 51.47 | 49.33 / 48.91 | 51.41 / 51.17 | 2.0 |
| ff_cold | 48.29 / 48.06 | 51.09 / 51.08 | 49.13 / 49.44 | 51.40 / 51.58 | 2.4 |
| ss_bcs_cold | 49.00 / 48.79 | 51.72 / 51.31 | 49.42 / 48.82 | 51.75 / 51.30 | 2.0 |

Every model row (at least 46 dB) is met at every corner in both rates, with at least 2.6 dB
to spare (1.8 dB with the linear OTA), and the lowest draw is ss_hot at 8 MS/s (48.67 dB).
The stretch rows of 50 dB are missed at every corner by the lowest draw, while every power
mean is above 50 dB. The tt file
of the linear column is the one of `signoff sim -j 2 signoff/zebdualrate.toml model --corner
tt`, which is equal to the other apart from the knots. The differences between the two
models at one corner are mostly the scatter of ten records, because the compression changes
every trajectory. With the noise and the mismatch off, eight records at tt and 16 MS/s give
an in-band error of -57.59 dB with the compression and -57.99 dB with the same file's OTA
made linear (`model/run_model.py --noise off --mismatch off --records 8`).

The planted direct-path fault (`tests/faults/direct_path_unit_width.patch`), simulated with
`signoff sim -j 2 --out build/fault signoff/zebdualrate.toml model --corner tt` on the
working tree of 888ac9f with the patch applied, reads 39.22 and 39.10 dB at tt (power means
40.68 and 39.98 dB), so row `model_sndr_fast` catches it.

## Cost

CPU time of each part in the tt run of `signoff sim signoff/zebdualrate.toml model --corner tt`
on commit 871f1c1, on a machine shared with other long simulations. The bench runs two ngspice
processes at a time.

| Part | CPU seconds |
|---|---|
| `mod_short_fast` | 279 |
| `mod_short_slow` | 348 |
| `cmp_thresholds` | 161 |
| `ota_gain`, both rates | 20 |
| `network`, both rates | 12 |
| `noise`, both rates | 10 |
| `adder` | 1 |
| Total of the block runs | 831 |

After the block runs, the twenty model records of both rates take 2.0 to 2.5 CPU-minutes of
Icarus, one process at a time (Other corners).
