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

The figures below come from one run, `.ci/run` on a clean clone of commit 28f9771 with an
empty HOME on the 8-core machine (CI time and CPU, below), which ran `signoff run` on all
four configurations and ended SIGNOFF PASS for each: `signoff/zebdualrate.toml`,
`signoff/zebdualrate_comparator.toml`, `signoff/zebdualrate_core.toml` and
`signoff/zebdualrate_dac.toml`. Later commits change only documents and the list of open
items. The core (OTA, RC network, rate and trim switches), the three comparators and the DAC are
their extracted layouts with capacitance only, and the bias, clocking, adder and ladder are
schematics with junction areas and estimated wire loads. Limits are the specification's, except the rows
marked (p), which are the project's own, and the OTA output range, whose 0.2 to 0.8 V is our
design target from the level plan, not a requirement. `doc/datasheet.md` has every row.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Model SNDR, lowest of ten draws, 16 / 8 MS/s, dB | 48.38 / 48.94 | 47.81 / 48.55 | 48.94 / 48.97 | 48.85 / 48.99 | at least 46 (stretch 50) |
| Model SNDR, power mean of ten draws, 16 / 8 MS/s, dB | 50.71 / 50.94 | 50.75 / 50.83 | 51.28 / 51.38 | 51.16 / 51.28 |  |
| Agreement, in-band error power, model against transistors, dB | 0.67 |  |  |  | at most 3 |
| OTA unity-gain frequency, 16 MS/s, extracted, MHz | 81.7 | 63.8 | 62.0 | 106.3 | at least 60 |
| OTA DC gain, 16 / 8 MS/s, extracted, dB | 61.4 / 62.0 | 57.5 / 58.2 | 63.3 / 63.2 | 62.7 / 63.3 | at least 50 |
| Differential phase margin, 16 / 8 MS/s, extracted, deg | 68.6 / 55.0 | 72.6 / 58.7 | 73.8 / 58.0 | 63.5 / 50.3 | at least 45 |
| CMFB phase margin, 16 / 8 MS/s, extracted, deg | 63.1 / 56.5 | 62.9 / 57.7 | 65.2 / 57.5 | 61.3 / 54.0 | at least 45 |
| Bias current after supply ramp, µA | 20.8 | 23.4 | 12.3 | 20.6 | at least 5 |
| DAC unit error sigma, 30 samples, extracted, % | 0.021 |  |  |  | at most 0.5 |
| Comparator offset sigma, 30 samples, extracted, mV | 3.35 |  |  |  | at most 10 |
| Outer quantizer threshold error, extracted comparators, mV (p) | 2.21 | 1.52 | 2.87 | 2.52 | at most 6 |
| a1' of the built network, 16 / 8 MS/s (p) | 0.348 / 0.349 | 0.346 / 0.347 | 0.367 / 0.368 | 0.346 / 0.347 | 0.317 to 0.388 |
| a2' of the built network, 16 / 8 MS/s (p) | 0.726 / 0.699 | 0.728 / 0.698 | 0.750 / 0.719 | 0.718 / 0.694 | 0.660 to 0.760 |
| DC input at half scale, 16 MS/s, % FS error | 0.00 | 0.00 | 0.00 | 0.00 | at most 2 |
| DC input at half scale, 8 MS/s, % FS error | 0.26 |  |  |  | at most 2 |
| Supply current, 16 MS/s, mA | 0.317 | 0.350 | 0.189 | 0.319 | at most 1.2 at tt (stretch 0.8) |
| Supply current, 8 MS/s, mA | 0.180 |  |  |  |  |
| TRIM code chosen | 3 | 0 | 0 | 7 |  |
| Loop delay to the quantizer input, 16 MS/s, Ts | 0.518 | 0.521 | 0.520 | 0.515 | 0.52 ± 0.02 (budget) |
| Loop delay to the quantizer input, 8 MS/s, Ts | 0.509 |  |  |  | 0.52 ± 0.02 (budget) |
| OTA output range at half-scale DC, 16 MS/s, V | 0.33 to 0.71 | 0.34 to 0.71 | 0.34 to 0.69 | 0.32 to 0.72 | 0.2 to 0.8 (design target) |
| Retiming and DWA check failures (p) | 0 | 0 | 0 | 0 | 0 |
| Logic testbench failures, unknown outputs after reset | 0, 0 |  |  |  | 0, 0 |
| Logic worst setup and hold slack, slow and fast corners, ns | 20.35, 0.157 |  |  |  | at least 0 |
| Logic detailed-route violations | 0 |  |  |  | 0 |

### Drawn blocks

Three blocks are drawn, each by a short KLayout script that places the kit's PCells
(`layout/`, `doc/layout.md`): the core, the comparator (its three instances in the quantizer
are one cell) and the feedback DAC. Each has a configuration of its own with DRC, LVS,
capacitance-only extraction, its row on the block alone and a planted layout fault, and all
three ended SIGNOFF PASS in the run above. The main configuration simulates all three
extracted at every corner, so every figure of the table above that involves them, the model's
block runs included, is on the extracted cells. The bias, clocking, adder and ladder are still
schematics.

| Block | Area, µm² | Devices, extracted | Devices, matched by LVS | Wiring, fF | Planted fault, caught by |
|---|---|---|---|---|---|
| core | 118 352 (278.2 x 425.4 µm) | 191 | 106 | 5174 | a MIM top-via row left out, LVS |
| comparator | 1 157 (34.6 x 33.5 µm) | 45 | 29 | 82 | a latch gate strapped to its own drain, LVS |
| dac | 36 936 (205.0 x 180.2 µm) | 38 | 36 | 2406 | one unit's leg repeated in the slot table, LVS |

Each block's own row, on its extracted cell and on its schematic. The extracted figures are from
the block configurations in the run above, the schematic ones from `signoff sim -j 3
signoff/zebdualrate_comparator.toml cmp_offset --corner tt --samples 30 --schematic` and the
same for the DAC's `dac_match`, on the circuits of 28f9771. The two offsets without mismatch
come from the comparator's command with `--samples 0`, with and without `--schematic`, on the
circuits of 5b2adef, whose comparator is the same. The kit draws each device's
mismatch in netlist order, so the extracted and the schematic cell get different draws, and
each sigma from 30 draws has a standard error of about 13%.

| Figure | Extracted | Schematic | Limit |
|---|---|---|---|
| Comparator offset sigma, 30 samples at tt, mV | 2.67 | 3.35 | at most 10 |
| Comparator offset without mismatch, mV | 1.62 | 0.02 | |
| Comparator decision time at 1 mV, mean of 30 samples, ns | 2.07 | 1.44 | 5 (budget) |
| Comparator current, mean of 30 samples, µA | 2.70 | 2.08 | |
| DAC unit error sigma, 30 samples at tt, % | 0.0210 | 0.0222 | at most 0.5 |
| OTA unity-gain frequency, 16 MS/s, tt / ss_hot / ss_cold / ff_cold, MHz | 81.7 / 63.8 / 62.0 / 106.3 | 99.6 / 77.4 / 74.4 / 130.2 | at least 60 |

The drawn comparator decides later and draws more current than its schematic. Its latch
nodes carry 11.7 fF of wiring each, which we take to be the cause (`doc/layout.md`). Its offset without mismatch comes from the wiring too,
and is the same in all three instances, so it moves the three thresholds together (the
middle threshold sits at +1.9 mV at tt in the run above). The core's schematic figures are
from the layout notes. The network bench holds the schematic network with the extracted DAC,
whose wiring on the a and g nodes (45 and 34 fF) and bent units moved a1' down and a2' up by
0.001 to 0.002 against the run of 317a009, which had the DAC's former schematic.

![core layout](doc/img/core_layout.png)
![comparator layout](doc/img/comparator_layout.png)
![DAC layout](doc/img/dac_layout.png)

### CI time and CPU

Every simulator that CI starts takes a core of its own. `make` counts the machine's cores once
(`nproc`), keeps up to three of them as spare cores and gives signoff the rest (`signoff run
-j`). The command benches `model` and `agree` start their second and later simulations only on
a spare core, which they take through lock files in `build/cores` that every bench of the run
shares (`scripts/cores.py`), and the agreement records, the longest work of the run, have the
first claim on them. `.ci/run` prints its wall time and its CPU time, children included, at
the end.

| Run | Cores | Wall time, minutes | CPU-minutes | Verdict |
|---|---|---|---|---|
| 28f9771, the run above, the core with its substrate-tie columns | 8, nothing else running | 46.5 | 243 | SIGNOFF PASS on all four configurations |
| 698bce7, the circuits and layouts of a15c0ec | 8, nothing else running | 41.8 | 216 | SIGNOFF PASS on all four configurations |
| a15c0ec, with the drawn comparator and DAC | 8, nothing else running | 37.0 | 186 | SIGNOFF PASS on all four configurations |
| 317a009, before the comparator and DAC were drawn | 8, nothing else running | 29.8 | 163 | SIGNOFF PASS on both configurations |
| 317a009, the same commit | 2 (`taskset -c 0,1`, under which `nproc` gives 2), nothing else running | 84.2 | 159 | SIGNOFF PASS on both configurations, every figure equal to the 8-core run's |
| 8d5b46d, comments changed since 317a009 | 8, nothing else running | 31.3 | 175 | SIGNOFF PASS on both configurations |
| 458ca99, before the changes below | 8, nothing else running but a 26-second run of the core configuration in its first minute | 72.4 | 402 | SIGNOFF PASS on both configurations |

Between 458ca99 and 317a009 the whole-modulator runs got cheaper without a change to any
circuit. mod_dc_fast runs with trtol=3 at the configuration's reltol of 1e-4, the DC runs
settle for 16 cycles and the agreement records for 32 (32 and 64 before), the model bench's
short runs decode 20 cycles (32 before), the offset bench loads the comparator with gate-only
devices in place of two flip-flops, the threshold bench has shorter ramps, and the DWA fault
runs `clocking_tb` at tt alone (design failure notes, comparator notes). Part of the difference is the machine and not the changes. The agreement bench of
bc341cf, with 64 settling cycles, took 85 CPU-minutes on the day of the 317a009 run (`signoff
sim signoff/zebdualrate.toml agree --corner tt` beside up to four other simulations) against 142 in
the 458ca99 run, so the same work took about 1.7 times the CPU time in the 458ca99 run.

The drawn comparators and DAC cost the run 7 minutes. The extracted comparator holds 45 MOS
where its schematic holds 29, so every whole-modulator run carries 48 more, and two benches
that ran at reltol 1e-3 (the model bench's short runs and the 8 MS/s DC run) stopped on the
new trajectories and now run at 1e-4 with trtol=3 (design failure notes). The 8 MS/s DC run
then takes 12 CPU-minutes. signoff starts the benches in the order of the locked rows, so it
gets a slot only in the 17th minute, after the four 16 MS/s runs, and ends in the 31st, ten
minutes after the agreement records, before the planted faults can start.

CPU-minutes by bench and corner in the 8-core run of a15c0ec, from `scripts/cpu_profile.py`,
which sampled the run's processes once a second, so each is counted up to its last sample. It
counted the ngspice, vvp and Icarus processes, 179.6 of the 185.9 CPU-minutes that `.ci/run`
reported. KLayout, Magic, Netgen, Yosys and OpenROAD are on its list too, and none of them
showed in its samples. A planted fault's runs are counted apart. It never saw more than 8
simulators at once.

| Bench | tt | ss_hot | ss_cold | ff_cold | Without corner | Minutes into the run |
|---|---|---|---|---|---|---|
| agree | 68.1 |  |  |  |  | 1 to 21 |
| mod_dc_fast | 11.2 | 11.0 | 12.0 | 11.3 |  | 6 to 19 |
| model | 4.4 | 4.4 | 4.8 | 4.5 |  | 1 to 7 |
| mod_dc_slow | 12.2 |  |  |  |  | 17 to 31 |
| model fault, clean and patched copies | 9.8 |  |  |  |  | 30 to 36 |
| comparator configuration: cmp_offset |  |  |  |  | 7.1 | 35 to 37 |
| cmp_offset | 6.4 |  |  |  |  | 3 to 7 |
| cmp_thresholds | 1.4 | 1.3 | 1.4 | 1.5 |  | 19 to 23 |
| clocking_tb | 1.0 | 1.1 | 1.1 | 0.9 |  | 18 to 21 |
| clocking_tb fault, clean and patched copies | 2.1 |  |  |  |  | 30 to 33 |
| outside signoff (pytest, layout) |  |  |  |  | 0.5 | 0 to 1 |
| ota_stb | 0.0 | 0.0 | 0.0 | 0.0 |  | 3 to 4 |
| fault overload_count_early |  |  |  |  | 0.1 | 30 to 31 |
| ota_ac |  | 0.0 | 0.0 | 0.0 |  | 3 to 4 |
| logic_tb | 0.0 |  |  |  |  | 18 to 19 |
| dac configuration: dac_match |  |  |  |  | 0.0 | 36 to 37 |
| dac_match | 0.0 |  |  |  |  | 6 to 7 |
| network_ac | 0.0 | 0.0 |  |  |  | 19 to 20 |
| bias_start |  | 0.0 |  |  |  | 3 to 4 |
| core configuration: ota_ac |  |  |  |  | 0.0 | 36 to 37 |
| logic_flow | 0.0 |  |  |  |  | 18 to 19 |
| all | | | | | 179.6 | |

The agreement records take 38% of the CPU time: each is a 544-cycle tone record of the whole
modulator with the extracted core, comparators and DAC, and they ran at once from the first
minute to the 21st. The four 16 MS/s DC runs ran from the 6th minute to the 19th and the 8 MS/s
run from the 17th to the 31st. The planted faults then took 6 minutes, most of it the
direct-path fault, which runs the model bench at tt on a clean copy and on the patched one,
and the three block configurations took the last 2 minutes.

On 2 cores make keeps no spare core, so the agreement bench runs its four records one after
the other on its own core, while the other core takes the rest of the benches. In the run of
317a009 the records ran from the 9th minute to the 72nd and the planted faults from the 74th
to the 84th, within the 100 minutes that CI's limit of 120 leaves. A 2-core run of 3046746
(the circuits of a15c0ec) was stopped by hand after 50 minutes to free the machine for the
8-core run, so the 2-core time of the drawn blocks is not measured. At the 186 CPU-minutes of
the 8-core run and the ratio of 317a009's two runs (84 minutes for 159 CPU-minutes) it would
be about 99 minutes, at the edge of those 100.

698bce7 and 28f9771 ran the circuits of a15c0ec, 28f9771 with the core's substrate-tie columns
(1.8 fF less wiring), and took 16% and 30% more CPU time than a15c0ec. The cause was not looked
into; as above, the same work has taken up to 1.7 times the CPU time on this machine on
different days. No work was done against it here. At the 243 CPU-minutes of the 28f9771 run, a
2-core run at the same CPU time would take at least 121 minutes, above CI's limit of 120; the 2-core time of these
commits was not measured.

### The loop model and the output logic

The model (`model/loop.sv`, `doc/model.md`) is a real-number SystemVerilog description of the
loop that runs in Icarus. The `model` bench simulates the blocks at the corner (OTA gain and
its output compression in the loop load, the built network with the corner's TRIM code,
adder, thresholds, DAC units, the two loop delays from a short run of the whole modulator, and
.noise), writes the parameter file and runs the model with a -6 dBFS tone at one fifth of the
band over 8192 cycles in each rate, ten times, with a mismatch draw at the specification's
sigma limits, a noise seed and a tone phase of its own each time (`doc/model_params.md`).
Each model row takes the lowest of the ten, and the power mean is printed beside it. The
SNDR comes from a four-parameter sine fit weighted by a Hann window, which holds a tone at
any frequency in the band. Its noise is an estimate from .noise. The `agree` bench compares
the model's in-band error power with four 512-cycle transistor records at tt, their tones at
0, 45, 90 and 135 degrees. The longer sweeps (RC against loop delay, trim step, -2 dBFS swing,
mismatch seeds, SNDR against level, noise) are make targets whose results are in
`doc/sweeps.md`.

The logic after DOUT (`logic/`, `doc/logic.md`) decodes the thermometer code with a bubble
flag, registers it, and raises an overload flag after eight equal full-scale codes. Its
testbench runs with its own stimulus and then around the loop model, and the stock OpenROAD
flow routes it on the kit's standard cells.

Six planted faults are caught: a DWA wiring slip by `clocking_tb`, direct-path resistors at
the DAC units' width by the model row at tt (38.37 and 38.19 dB at 16 and 8 MS/s), an overload
counter that fires a cycle early by `logic_tb`, and by LVS a missing MIM top-via row in the
core, a comparator latch gate strapped to its own drain and a DAC unit's leg repeated in the
slot table, all in the run above. A seventh, the core's substrate-tie columns left out, is
caught by `scripts/latchup.py` in pytest: 28 parts of N+ active beyond 20 µm of a tie.

![model spectrum](doc/img/model_spectrum_tt_fast.png)

### A tone on transistors

The tone bench runs a -6 dBFS tone at one fifth of the band, 64 settling and 1024 decoded
cycles: `make mod_tone CORNER=... RATE=...`, which is `signoff sim benches/tone.toml
mod_tone_RATE --corner CORNER`, now with the drawn blocks extracted. The runs of the first
table below were made with every block as schematic, before the retiming latches were
reworked and before the comparator and DAC were drawn. Their SNDR comes from the Hann-window estimator of that time, which
reads a coherent tone, as these are, correctly. An ideal four-level loop fed with the same
sine (`model/ideal_loop.py --like`) is given beside each.

Each run is one record. Two single records differ with a sigma of about 2.8 dB, so these
runs show that the modulator converts a tone at every corner and in both rates without
stopping, and they cannot show how closely the loop shapes its noise as designed. That rests
on the agreement row, which compares the power means of four transistor records and 64 model
records, and on the model rows.

The runs were made one ngspice thread each on an 8-core machine that also ran short
diagnosis simulations during their first 35 minutes; the 8 MS/s run, the ss_cold run at 1e-4
and the second tt run then shared the machine with the CI run of cdb8de2. Commit 060b7a2 gave
the tone bench the DC benches' reltol of 1e-3 to shorten the runs (72 to 81 CPU-minutes for a
16 MS/s record against about 150). Its ss_cold run stopped 2.3 ns after the rising edge of
cycle 165, the second way to stop in the design failure notes, so the bench went back to the
configuration's 1e-4 (e79a853), and ss_cold and a second tt run were made at 1e-4. The
figures are those that each run printed (sndr_db, idd_ma and the extremes of the OTA outputs
yp and yn).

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

#### The drawn blocks against their schematics

The same bench at tt, 16 MS/s, with the tone at 0, 45, 90 and 135 degrees, once with the
extracted core, comparators and DAC (`make mod_tone CORNER=tt PHASES=0,45,90,135`, which is
`signoff sim -j 4 benches/tone.toml mod_tone_fast --corner tt --at phase=0,45,90,135`) and once
with their schematics (`benches/tone.toml` of 41f7ee0, which had no layout keys yet, on the
same circuits; `make mod_tone ... VIEW=--schematic` makes the same runs now). The drawn runs are on 5b2adef's
layouts, before the core gained its substrate-tie columns. Each set is summed as the SNDR of the power means of tone and in-band error
(`python3 scripts/sndr.py --rate fast --mean RUN/dout.txt ...`). Each ran one ngspice thread a
record at the configuration's reltol of 1e-4, and none stopped.

| Tone phase, degrees | 0 | 45 | 90 | 135 | Power mean | Supply current, mA | OTA output range, V | Delay to q, Ts |
|---|---|---|---|---|---|---|---|---|
| Extracted core, comparators and DAC, SNDR, dB | 52.26 | 52.28 | 50.83 | 46.75 | 49.86 | 0.318 | 0.30 to 0.71 | 0.513 |
| Schematics, SNDR, dB | 51.98 | 50.59 | 50.10 | 49.41 | 50.42 | 0.315 | 0.31 to 0.70 | 0.513 |

The drawn blocks read 0.56 dB below their schematics as power means. Single records scatter
with a sigma of about 2.8 dB, so the power mean of four has one of about 1.4 dB, and the two
sets do not differ by more than that scatter. In the drawn set the lower extremes of the two OTA
outputs differ (yn reaches 0.30 V and yp 0.33 V), where the schematic set's lie within 0.02 V
of each other. Its cause was not looked into.

The spectrum is the tt run of 060b7a2:

![tone spectrum](doc/img/tone_spectrum_tt_fast.png)

### Changing the rate

RATE and the clock may change together while the modulator runs. `make rate_change` runs 40
cycles at 16 MS/s and then 130 at 8 MS/s with a half-scale DC input at tt, RATE falling a
quarter of a period before the first slow clock edge, and `scripts/rate_change.py` counts the
slow cycles until the OTA output stays within the range that it settles to. One run was made,
on the circuits of commit 77c9933 (before the retiming latches were reworked), whose deck read
the first slow cycle 0.9 of a fast period after its edge; the record was read again by the
script of 39b8b5d, which mended that indexing. The OTA output swung to 0.25 and 0.78 V a side
as the slow banks switched in, one code of 1 followed, and the output was back within its
settled range after 4 slow cycles, with a mean of 0.497 of full scale from there on. So we
discard 4 cycles after a rate change. Holding the unused bank's plates at a defined level was
not tried.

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

    make run     # the whole modulator at typical, 16 MS/s, half-scale DC input (11 CPU-minutes in the CI run of a15c0ec)
    make test    # pytest, then `signoff run` on every configuration in signoff/, then the open items

`make BENCH CORNER=ss_cold` runs one bench at one corner (benches: ota_ac, ota_stb, bias_start,
cmp_offset, cmp_thresholds, dac_match, clocking_tb, network_ac, mod_dc_fast, mod_dc_slow, model,
agree). `model` runs the block simulations that give the loop model its parameters at the
corner and then the model in both rates (`doc/model.md`, `doc/model_params.md`), and `agree`
compares the model with four transistor records at tt.
`make layout` draws the core, the comparator and the DAC (build/gds/, not committed) and
reads the latch-up rule LU.b on them part by part (`scripts/latchup.py`, `doc/layout.md`). `make logic` runs the output
logic's testbench in Icarus and `make flow` takes the logic through the stock OpenROAD flow
(`doc/logic.md`). Outside CI, `make mod_tone`
runs the tone bench (CORNER, RATE=fast or slow, PHASES=0,45,90,135 for one run a tone phase,
VIEW=--schematic for the drawn blocks' schematics), `make rate_change` switches RATE and the
clock from 16 to 8 MS/s while running, and `make crossings` runs the crossings of the ranges
(`doc/crossings.md`). `make sweep_params` writes the model's parameter files at the corners, and
`make delay_sweep`, `swing_runs`, `seed_spread`, `sndr_level` and `noise_estimate` run the
model sweeps on them (`doc/sweeps.md`). CI runs `.ci/run`, which calls `make test`.

The benches take their clock from `benches/clock.inc`, a PWL source with every corner of its
edges a vertex (written by `scripts/clock_pwl.py`), because ngspice drops some edge
breakpoints of a PULSE source, and every configuration sets trtol=1, which mod_dc_fast raises to 3
at its reltol of 1e-4. Both work round faults of ngspice that stopped the whole-modulator runs
(`doc/failures.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level |
| layout/ | the KLayout scripts that draw the core, the comparator and the DAC |
| logic/ | the output logic after DOUT in SystemVerilog, and its testbench in logic/tb/ |
| flow/ | the script and settings that take the output logic through OpenROAD |
| benches/ | ngspice testbenches, one per sign-off bench |
| signoff/ | the configurations (the modulator and each drawn block), the locked limits and the list of open items (`pending`) |
| scripts/ | decoding of the DOUT record, SNDR, the latch-up reading of the drawn cells, the spectrum plot, the benches' clock, the cores of the command benches and the CPU profile of a run |
| model/ | the loop model and its runner, the parameter extraction, loop coefficients, the network algebra and an ideal reference loop |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults |
| doc/ | design notes, design review, design failures |

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, with its reason,
and `make test` prints it at the end. It keeps the CI time's 30-minute aim open: with the drawn
comparator and DAC the 8-core run took 37.0 minutes at best (a15c0ec) and 46.5 minutes in the
run above, and the 2-core time was not measured for them. The four agreement records and the 8 MS/s DC run, which signoff starts late, set the
critical path on 8 cores.