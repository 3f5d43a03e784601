# Model sweeps

The loop model runs an 8192-cycle record in a few seconds, so the questions of the design
review that need hundreds of records are settled on it, outside CI. Each sweep is a make
target that runs `model/sweep.py` on the parameter files that the model bench writes for
each corner from that corner's own block runs. This note keeps their results, the ones that
miss included.

| Target | Command | Review row | Wall time, s | Icarus CPU-minutes |
|---|---|---|---|---|
| `sweep_params` | `signoff sim -j 1 --out build/sweeps/blocks benches/crossings.toml model --corner tt,ss_hot,ss_cold,ff_cold,ss_bcs_cold` | | 2460 | 72.6 in ngspice |
| `delay_sweep` | `python3 model/sweep.py delay` | R1, trim step | 1461 | 43.6 |
| `swing_runs` | `python3 model/sweep.py swing` | R2, G4 | 145 | 4.5 |
| `seed_spread` | `python3 model/sweep.py seeds` | R3 | 117 | 3.8 |
| `sndr_level` | `python3 model/sweep.py level` | | 267 | 8.6 |
| `noise_estimate` | `python3 model/sweep.py noise` | | 96 | 3.1 |

The swing runs are from 888ac9f, with the OTA's compression (design review row G4). The other
sweeps ran on 58f53ae with a linear OTA and have not been run again since. The SNDR script
changed after them too (row G6), but it reads their coherent records the same.

The sweeps run two Icarus processes at a time, and `sweep_params` runs two ngspice processes
at a time. The times were taken on a machine whose other cores ran long transistor
simulations.

## Parameter files

`sweep_params` runs the model bench at the four sign-off corners and at ss_bcs_cold, the
crossing of short-RC passives with slow transistors (Crossings of the specification's
ranges). The bench entry in `benches/crossings.toml` is the one of the sign-off
configuration, so the core is its extracted layout and the other blocks are schematics.
The sweeps read `build/sweeps/blocks/spec/model/CORNER/params.json` and fail when a file is
missing or holds another corner.

The files below first came from one run of that command on commit e338ad6, and the sweeps
up to the mismatch section ran on 58f53ae, whose block decks, circuits and `model/params.py`
are the same. The files were made again for the OTA's compression knots (design review row
G4) by `signoff sim -j 1 --out build/sweeps/blocks benches/crossings.toml model --corner
ss_hot,ss_cold,ff_cold,ss_bcs_cold,tt` on 9ee8958 with the knot extraction of 888ac9f, and
every figure of the table came out the same.

| Corner | TRIM code | RC/Ts of the file, 16 / 8 MS/s | Delay to q, 16 / 8 MS/s, Ts | OTA output limit, 16 / 8 MS/s, V | Bench SNDR, 16 / 8 MS/s, dB |
|---|---|---|---|---|---|
| tt | 3 | 1.028 / 1.025 | 0.518 / 0.510 | 0.825 / 0.882 | 53.45 / 51.05 |
| ss_hot | 0 | 1.033 / 1.028 | 0.524 / 0.512 | 0.737 / 0.828 | 52.95 / 52.60 |
| ss_cold | 0 | 1.002 / 0.997 | 0.524 / 0.513 | 0.882 / 0.864 | 51.95 / 52.64 |
| ff_cold | 7 | 1.019 / 1.014 | 0.517 / 0.508 | 0.855 / 0.900 | 53.26 / 52.04 |
| ss_bcs_cold | 7 | 1.019 / 1.014 | 0.522 / 0.511 | 0.869 / 0.894 | 53.80 / 53.61 |

RC/Ts is the input leg over n2, times C1, against Ts, which is 1 for the design values. Note
that tt reads 1.028 by this measure, where `network_ac` puts the RC of tt at 1.000 of Ts from
one resistor unit and one capacitor unit. The RC axis of the sweeps is therefore a factor on
each file's own C1 and C2, and not RC/Ts. The output limit is the differential output at
which the OTA's incremental gain has fallen to a tenth (Parameters of the loop model). The
bench SNDR is the figure that the model bench printed before row G7, one record with noise
seed 1 and mismatch seed 1 and a linear OTA. The bench now prints the lowest of ten draws.

## Settings

Unless a section says otherwise, every record has 8192 cycles after 64 settling cycles, a
-6 dBFS tone at bin 51 (a fifth of the band), the file's noise density, the mismatch draw of
seed 1 at the specification's sigmas (10 mV and 0.5%) and steps of Ts/8. One record scatters
by about ±1.5 dB with the tone phase, so every figure is a power mean over N records. The
phase steps by 360/N degrees and the noise seed by one from record to record, and the SNDR is
the mean tone power over the mean in-band error power. Points that are compared with each
other use the same N phases and seeds, which keeps most of the scatter out of their
difference.

The model gives the highest and lowest differential OTA output over the recorded cycles and
the number of integration steps spent at the output limit (`output_high_v`, `output_low_v`
and `clipped_steps` in the output of `model/run_model.py`).

## Loop delay against RC

This is review row R1. The worst corner is taken from a power mean of 16 records a corner
at 16 MS/s:

| Corner | SNDR, 16 MS/s, dB | SNDR, 8 MS/s, dB |
|---|---|---|
| tt | 52.4 | 52.2 |
| ss_hot | 52.1 | 52.3 |
| ss_cold | 52.4 | 53.0 |
| ff_cold | 52.8 | 52.8 |

ss_hot is the lowest at 16 MS/s, so the sweep starts from its file. The four corners lie
within 0.7 dB of each other, so the pick rests on small differences. By the single record of
the model bench the lowest corner would be ss_cold (51.95 dB).

From the ss_hot file, C1 and C2 of the fast rate are scaled together by the RC factor, and
both delays are scaled together so that the delay to the quantizer input takes the value of
the column. The DAC delay keeps its measured ratio to it (0.978). Each point is the power
mean of 4 records at 16 MS/s:

| RC factor | 0.50 Ts | 0.52 Ts | 0.54 Ts | 0.56 Ts | 0.58 Ts | 0.60 Ts | 0.62 Ts |
|---|---|---|---|---|---|---|---|
| 0.800 | 52.6 | 52.2 | 50.7 c | 48.5 c | 46.4 c | 45.3 c u | 43.4 c u |
| 0.870 | 53.3 | 53.4 | 52.9 | 52.3 | 52.2 | 50.8 | 49.4 |
| 0.940 | 53.5 | 53.8 | 53.2 | 53.0 | 53.6 | 53.1 | 52.2 |
| 0.965 | 53.2 | 53.3 | 53.0 | 52.8 | 52.8 | 52.7 | 52.9 |
| 1.000 | 52.4 | 52.6 | 52.9 | 52.1 | 51.6 | 52.2 | 51.7 |
| 1.035 | 51.1 | 51.9 | 51.5 | 51.6 | 51.8 | 51.7 | 52.0 |
| 1.060 | 51.2 | 51.4 | 51.3 | 50.8 | 51.3 | 51.2 | 50.7 |
| 1.150 | 50.1 | 50.6 | 49.6 | 49.8 | 49.5 | 48.9 | 49.1 |
| 1.235 | 49.4 | 48.9 | 48.6 | 47.6 | 47.2 | 46.9 | 46.5 |

SNDR in dB. A "c" marks a point where the OTA reached its output limit with the -6 dBFS
tone, and a "u" a point that is unstable.

A short RC with a long delay drives the OTA into its limit even when the loop is stable,
because the swing grows as RC falls. We therefore judge stability with a -20 dBFS tone
(2 records a point). A point is taken as unstable when the OTA still reaches its limit there,
or when the tone does not stand above the in-band error. The peak-to-peak differential
output with that tone shows the margin (the limit is ±0.737 V, 1.47 V peak to peak):

| RC factor | 0.50 Ts | 0.52 Ts | 0.54 Ts | 0.56 Ts | 0.58 Ts | 0.60 Ts | 0.62 Ts |
|---|---|---|---|---|---|---|---|
| 0.800 | 1.11 | 1.15 | 1.23 | 1.25 | 1.33 | 1.47 | 1.47 |
| 0.870 | 0.71 | 0.93 | 0.92 | 1.01 | 1.05 | 1.08 | 1.11 |
| 0.940 | 0.54 | 0.55 | 0.59 | 0.64 | 0.69 | 0.77 | 0.87 |
| 0.965 | 0.51 | 0.50 | 0.54 | 0.57 | 0.61 | 0.65 | 0.67 |
| 1.000 | 0.47 | 0.46 | 0.46 | 0.50 | 0.52 | 0.59 | 0.60 |
| 1.035 | 0.45 | 0.43 | 0.40 | 0.41 | 0.46 | 0.47 | 0.57 |
| 1.060 | 0.45 | 0.42 | 0.39 | 0.39 | 0.40 | 0.42 | 0.45 |
| 1.150 | 0.42 | 0.39 | 0.37 | 0.34 | 0.34 | 0.35 | 0.36 |
| 1.235 | 0.39 | 0.38 | 0.36 | 0.34 | 0.29 | 0.30 | 0.31 |

The loop goes unstable only at the short-RC end. At RC 0.80 it is unstable from 0.60 Ts, and
at 0.58 Ts a small tone already swings the OTA to 90% of its limit. With the -6 dBFS tone
that row clips from 0.54 Ts and falls steadily from 52.2 to 43.4 dB as the delay grows. From
RC 0.87 up the loop is stable over the whole delay range, and from RC 0.94 to 1.06 the SNDR
stays within 50.7 to 53.8 dB at every delay. A long RC costs SNDR without any sign of
instability, 46.5 to 49.4 dB at RC 1.235. The built delay of 0.517 to 0.524 Ts at 16 MS/s
(the files above) lies in the flat part of the table for every RC that the trim leaves.

## Trim step

With the 3-bit trim, RC after trim lies within about ±3.5% at 27 C, and the drift of rppd
(+2% at 125 C, -1% at -40 C) takes it to about ±6% at the ends of the temperature range. At
ss_hot with its own delay of 0.524 Ts, 64 records a point:

| RC factor | SNDR, dB | Against 1.000, dB | Single records, dB |
|---|---|---|---|
| 0.940 | 53.3 | +1.16 | 52.2 to 54.7 |
| 0.965 | 53.0 | +0.84 | 51.9 to 54.6 |
| 1.000 | 52.2 | 0.00 | 50.8 to 53.6 |
| 1.035 | 51.9 | -0.29 | 50.8 to 53.5 |
| 1.060 | 51.3 | -0.87 | 49.8 to 52.8 |

RC within ±3.5% costs at most 0.29 dB against RC = 1.00, and RC within ±6% at most 0.87 dB,
at the long-RC end. Both are less than 1 dB, so the 3-bit trim is enough and the trim step
is settled. The margin at +6% is small, though. An earlier run of the same sweep on the same
files with 16 records a point read 0.23 and 1.06 dB, so at +6% the loss is 1 dB within the
scatter of the records. A
short RC gains SNDR at this corner (+1.16 dB at 0.94), and the loop stays stable there
(previous section). At ss_hot the drift of rppd is on the long side, so its own extreme is
nearer +5.5% than +6%.

## OTA swing at fast passives

This is review row R2: a -2 dBFS tone at ff_cold and at ss_bcs_cold (fast passives with slow
transistors), 8 records a row. The OTA compresses as the DC sweep of its transistors shows
(review row G4). The table is from `make swing_runs` on 888ac9f (only documents changed in
the working tree), 145 s and 4.5 CPU-minutes of Icarus.

| Corner | Rate | Peak y, high / low, V | Each side, V | Output limit, V | Clipped steps | SNDR, dB | Single records, dB |
|---|---|---|---|---|---|---|---|
| ff_cold | 16 MS/s | +0.505 / -0.505 | 0.248 to 0.752 | 0.855 | 0 | 53.8 | 53.1 to 54.7 |
| ff_cold | 8 MS/s | +0.480 / -0.504 | 0.248 to 0.752 | 0.900 | 0 | 53.6 | 53.3 to 53.8 |
| ss_bcs_cold | 16 MS/s | +0.504 / -0.515 | 0.243 to 0.757 | 0.869 | 0 | 52.8 | 51.3 to 53.7 |
| ss_bcs_cold | 8 MS/s | +0.498 / -0.519 | 0.241 to 0.759 | 0.894 | 0 | 53.1 | 52.2 to 54.1 |

The model is differential only, so the swing of each side is taken as half of the larger
differential peak around the 0.5 V common mode. Both corners keep each side within ±0.26 V,
inside the design target of 0.2 to 0.8 V a side with about 40 mV to spare, and the OTA
never reaches its limit. At the peak the incremental gain of the OTA is still 93% of its
value at y = 0 at ff_cold and 85 to 91% at ss_bcs_cold, and the output is 2 to 6% below the
linear one. The same runs with the linear OTA of the earlier model (58f53ae) peaked at
+0.499 to +0.508 and -0.508 to -0.533 V and gave 52.7 to 54.2 dB, so the compression moves
the SNDR by less than the scatter of eight records. Both corners trim to code 7 and have an
RC close to that of tt, so these runs show the trim doing its job. At RC 0.80, the untrimmed extreme of review row R1,
the OTA of the ss_hot file reached its limit with a -6 dBFS tone from 0.54 Ts in the delay
sweep.

## Mismatch at ss_hot

This is review row R3: ten draws of the comparator offsets and DAC unit errors (mismatch
seeds 1 to 10, at the specification's sigmas) with the ss_hot file, -6 dBFS. Each seed has
4 records, and the first record (phase 0, noise seed 1) has the settings of the model row.

| Mismatch seed | 16 MS/s, first record, dB | 16 MS/s, power mean, dB | 8 MS/s, first record, dB | 8 MS/s, power mean, dB |
|---|---|---|---|---|
| 1 | 53.0 | 52.0 | 52.6 | 52.9 |
| 2 | 47.9 | 49.1 | 49.9 | 49.2 |
| 3 | 49.1 | 49.0 | 49.8 | 48.8 |
| 4 | 50.5 | 51.4 | 50.7 | 50.3 |
| 5 | 50.9 | 51.5 | 51.7 | 51.7 |
| 6 | 51.4 | 51.4 | 50.8 | 51.3 |
| 7 | 52.7 | 52.2 | 52.1 | 52.4 |
| 8 | 50.8 | 50.5 | 51.7 | 51.1 |
| 9 | 52.9 | 52.8 | 51.1 | 51.8 |
| 10 | 51.9 | 51.4 | 51.4 | 51.3 |

| Figure over the ten seeds | 16 MS/s | 8 MS/s |
|---|---|---|
| Mean of the power means, dB | 51.12 | 51.07 |
| Standard deviation, dB | 1.27 | 1.30 |
| Lowest power mean, dB (seed) | 48.97 (3) | 48.85 (3) |
| Highest power mean, dB | 52.82 | 52.90 |
| Lowest first record, dB | 47.93 | 49.78 |

Every draw stays above the specification's 46 dB in both rates, and the worst draw is 3 to
4 dB below the fixed draw of seed 1 that the model row uses. The stretch figure of 50 dB is
missed by seeds 2 and 3 in both rates, so it depends on the draw. With DWA and the trim the
standard deviation is 1.3 dB, where the review's estimate without either gave 43.9 to
47.8 dB over its draws.

## SNDR against input level

At tt in both rates, the tone from -60 to 0 dBFS in 3 dB steps, 4 records a level:

| Input, dBFS | SNDR 16 MS/s, dB | SNDR 8 MS/s, dB |
|---|---|---|
| -60 | under error | under error |
| -57 | under error | under error |
| -54 | 3.2 | 3.3 |
| -51 | 7.3 | 7.7 |
| -48 | 11.6 | 11.3 |
| -45 | 13.5 | 13.3 |
| -42 | 16.7 | 16.2 |
| -39 | 19.5 | 19.4 |
| -36 | 22.2 | 21.9 |
| -33 | 26.5 | 25.9 |
| -30 | 28.7 | 28.3 |
| -27 | 32.2 | 31.7 |
| -24 | 35.1 | 34.1 |
| -21 | 37.5 | 37.9 |
| -18 | 40.6 | 41.1 |
| -15 | 43.2 | 44.2 |
| -12 | 46.5 | 46.5 |
| -9 | 49.3 | 49.2 |
| -6 | 52.8 | 51.8 |
| -3 | 53.8 | 53.9 |
| 0 | 30.0 | 29.6 |

"Under error" marks a level whose tone does not stand above the in-band error. The SNDR
rises by about 1 dB a dB from -54 to -6 dBFS and peaks at -3 dBFS, with 53.8 dB at 16 MS/s
and 53.9 dB at 8 MS/s. At 0 dBFS the quantizer overloads and the SNDR falls to about 30 dB.
The plot below is made by the same run.

![SNDR against input level](img/sndr_vs_level.png)

## Noise against quantization error

The model's noise source is one white density at the input, taken from .noise of the core
in its loop (Parameters of the loop model), so its in-band power is the density times the
band. It is an estimate from .noise, because the transistors are silent in transient. We
take the in-band error of the model at tt with the noise off as the quantization error, with
the -6 dBFS tone, the mismatch draw of seed 1 and 16 records. Here µV² means 1e-6 V², as in
the level plan, and the -6 dBFS tone is 31.4e-3 V².

| Rate | Density, V²/Hz | Noise in band, µV² | Below the tone, dB | Error without noise, µV² | Below the tone, dB | Error with noise, µV² |
|---|---|---|---|---|---|---|
| 16 MS/s | 8.14e-15 | 0.0041 | 68.9 | 0.185 | 52.3 | 0.183 |
| 8 MS/s | 9.96e-15 | 0.0025 | 71.0 | 0.178 | 52.5 | 0.191 |

The noise estimate is 16.6 dB (16 MS/s) and 18.5 dB (8 MS/s) below the quantization error,
so it adds about 0.1 dB to the in-band error. The last column is the same run with the noise
on. It differs from the error without noise by -1% and +8%, because the noise moves the loop
onto another trajectory, and a 16-record mean scatters by more than the 1 to 2% that the noise
adds. The estimate sits close to the level plan's 0.003 µV² for resistor and OTA noise.

## Tests

`tests/test_sweep.py` checks the scaling of a parameter file (C1 and C2 of one rate only,
both delays in their ratio, the input left unchanged), the RC of the design values, the power
mean against a hand figure in either order of the records, a record without a tone, the
extremes of several records, the table writer and its refusal of a short row, and the
failure on a missing parameter file or one of another corner.
