# Crossings of the specification's ranges

The sign-off corners hold slow process with slow passives and fast process with fast
passives, at the supply and temperature ends that go with them. Before the corners count as
closed, each block's shortest bench is run once where the ranges cross. These runs are not
part of CI. They use their own configuration, `benches/crossings.toml`, which includes the
locked limits (so every row is judged against the specification's limits) and adds the
crossing corners below. `make crossings` runs them all.

| Corner | Process | VDD, V | Temperature, C | rppd, MIM |
|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | wcs (the sign-off corner) |
| ff_hot_low | ff | 1.08 | 125 | typical |
| ss_bcs_cold | ss | 1.08 | -40 | bcs |
| ff_wcs_hot | ff | 1.32 | 125 | wcs |

For the two crossings of passives against transistors we took the worse temperature, not
27 C, and the supply end that goes with the process. Slow transistors are slowest cold
(highest thresholds, slowest decision, least bias current) and fast transistors have the
least OTA gain hot.

## Results

All figures come from one run, `signoff sim -j 2 benches/crossings.toml ota_ac ota_stb
bias_start cmp_offset cmp_thresholds dac_match clocking_tb --corner
ss_cold,ff_hot_low,ss_bcs_cold,ff_wcs_hot --samples 0`. The core is its extracted layout
(capacitance only), as in the sign-off configuration, and every other block is schematic.
With `--samples 0`, `cmp_offset` and `dac_match` run once without mismatch, so their rows,
which are sigmas over 30 samples at tt, do not apply here, and their nominal figures are
listed for the record. `quantizer_thresholds` is the project's own row. Rate 1 is 16 MS/s.

| Bench | Figure | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot | Limit | Status |
|---|---|---|---|---|---|---|---|
| ota_ac | trim_code | 0 | 3 | 7 | 0 | | |
| ota_ac | ugf_mhz, rate 1 | 63.8 | 80.8 | 80.0 | 85.2 | at least 60 | pass |
| ota_ac | dc_gain_db, rate 1 | 62.9 | 54.8 | 61.6 | 56.8 | at least 50 | pass |
| ota_ac | dc_gain_db, rate 0 | 62.4 | 54.6 | 61.6 | 56.0 | at least 50 | pass |
| ota_stb | dm_phase_margin_deg, rate 1 | 76.8 | 70.1 | 65.2 | 76.2 | at least 45 | pass |
| ota_stb | dm_phase_margin_deg, rate 0 | 60.6 | 57.5 | 52.2 | 62.1 | at least 45 | pass |
| ota_stb | cm_phase_margin_deg, rate 1 | 69.1 | 65.7 | 62.4 | 71.6 | at least 45 | pass |
| ota_stb | cm_phase_margin_deg, rate 0 | 57.8 | 56.3 | 51.1 | 61.3 | at least 45 | pass |
| bias_start | iref_ua | 12.35 | 28.58 | 15.97 | 27.99 | at least 5 | pass |
| cmp_thresholds | threshold_low_mv | -58.67 | -58.39 | -54.51 | -62.12 | | |
| cmp_thresholds | threshold_high_mv | 58.99 | 58.51 | 54.98 | 62.04 | | |
| cmp_thresholds | threshold_error_max_mv | 1.33 | 1.62 | 5.49 | 2.12 | at most 6 | pass |
| cmp_offset | offset_mv, no mismatch | 0.02 (b) | -0.18 | 0.02 | -0.18 | | |
| cmp_offset | decision_ns | 2.35 (b) | 1.40 | 2.31 | 1.09 | | |
| dac_match | switch_drop_pct | 0.17 | 0.13 | 0.21 | 0.08 | | |
| clocking_tb | errors, of 216 checks | 0 | 0 | 0 | 0 | 0 | pass |

The quantizer is the block closest to its limit here. With short-RC passives and slow
transistors (ss_bcs_cold) the outer thresholds close in to about ±55 mV, which leaves 0.5 mV
to the 6 mV row. We read this as the taps, which are mostly MIM, being at their lowest
capacitance there, so they are kicked further than QP and QN and the thresholds move in. `cmp_offset` stopped at ss_cold in that run with "timestep too small" at 584 ns, 1.9 ns
after the start of a rising edge while the latch regenerated. That is the second way to stop
in the design failure notes, and the run predates trtol=1 in the configurations. The figures
marked (b) are from `signoff sim benches/crossings.toml cmp_offset cmp_thresholds --corner
ss_cold,ss_bcs_cold --samples 0` on commit 4d63145, with trtol=1 and the re-centred adder:
the bench finishes at ss_cold, and the thresholds read 1.33 mV (ss_cold) and 5.49 mV
(ss_bcs_cold) against 6, as before. The other figures of the table were not rerun after the
adder and the coefficients were re-centred (review row N5). Nor was the table rerun after the
retiming latches were reworked and the comparator benches got their present loads and ramps.
The clocking testbench of the table made 216 checks a corner, and today's makes 864, with the
decisions at 1.1 and 2.35 ns and a hold read.

## Supply ramps

`bias_ramp` is `bias_start` with the ramp length as the parameter `tramp`. VDD and RATE rise
from 0 V in `tramp` and are held for 10 µs, and the current is averaged over the last 1 µs.
The step limit is `tramp`/2000, so a 1 ms ramp is resolved by the same count of steps as a
1 µs ramp. The figures come from `signoff sim -j 1 benches/crossings.toml bias_ramp --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot_low,ss_bcs_cold,ff_wcs_hot`, whose row `bias_startup_ramps`
holds the current to the specification's 5 µA.

| Ramp | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot | Status |
|---|---|---|---|---|---|---|---|---|
| 1 µs, iref_ua | 20.83 | 23.43 | 12.35 | 20.63 | 28.58 | 15.97 | 27.99 | pass |
| 1 ms, iref_ua | 20.83 | 23.43 | 12.35 | 20.63 | 28.58 | 15.97 | 27.99 | pass |

The bias started on both ramps at every corner and settled to the same current as after the
10 µs ramp of `bias_start`.
