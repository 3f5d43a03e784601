# Loop model

The loop model is a real-number SystemVerilog description of the modulator that runs in
Icarus (`iverilog -g2012`). It holds the RC network, the OTA, the adder, the three
comparators, the DWA rotation and the DAC with the figures of one corner, and it writes DOUT
records in the same format as the transistor benches, so `scripts/sndr.py` reads both. The
specification's model rows (SNDR of a -6 dBFS tone at one fifth of the band, in each rate)
and the agreement with the transistors are judged on it.

`model/loop.sv` is the module `zebdualrate_loop` and `model/loop_tb.sv` its clock and record
writer. `model/run_model.py` turns a parameter file into the include `loop_params.svh`,
compiles both once and runs as many records as asked. `model/nominal.json` holds the design
values.

| Port | Direction | Description |
|---|---|---|
| clk | input | sampling clock, the comparators sample q on its rising edge |
| dout[2:0] | output | thermometer code, bit 0 from the lowest threshold, changes with the direct-path selects (after the falling edge at the design delays) |

The clock period must be the parameter file's `period_s`, to 1 ps, or the model stops.

## Equations

Every quantity is differential (P minus N). The network is written as the node equations of
the half circuit, multiplied by two so that the node voltages are the differential ones. The
shunt between the two inner nodes therefore appears as a conductance of 2/R_shunt to ground.

With vin the input, e_dac the DAC source voltage, y the OTA output and the weights w_j of
the three DAC units (mean w), the summing node g and the inner node a obey

    (C_g + C1) vg' - C1 va'           = G_ig (vin - vg) + G_dg (e_dac - w vg)
    -C1 vg' + (C_a + C1 + C2) va'     = G_ia (vin - va) + G_da (e_dac - w va) - G_sh va + C2 y'

where G_ig = 1/r_input_g and so on, with the conductances of one side. A DAC unit whose
select is 1 puts VSS on the P node and VREF on the N node, so

    e_dac = VREF/3 × sum_j w_j (1 - 2 s_j)

which is -VREF (2N - 3)/3 for N selected units of equal weight. The DAC legs stay on the
network whatever the code, so their conductance sits in the matrix and only e_dac switches.

The OTA is y = -A(s) vg with

    A(s) = A0 (1 - s/wz) / ((1 + s/wp1)(1 + s/wp2))

and a signed zero (a positive `zero_hz` is a right-half-plane zero). Two states carry it: x1
is the first pole's output and x2 the second's, and the linear output is
y_lin = x2 - (wp2/wz)(x1 - x2).

The output compresses as the transistors' does. Thirteen knots (`compression_input_v`,
`compression_output_v`) map y_lin to y, from -`output_limit_v` through 0 to +`output_limit_v`,
and y follows the straight segment between the two knots around y_lin. Within segment k,
y = g_k y_lin + o_k, so the segment's gain g_k also scales the current that C2 takes from the
output. The segment is checked at the end of each step, like the limit, and every segment
has its own propagators. Beyond the outer knots y is held at the limit, C2 sees no current
from it, and x2 follows x1 so that y_lin stays at the outer knot. The OTA leaves the limit
when its linear output would move back inside.

This treats the compression as a static curve after a linear OTA, which is what the DC
sweep of the OTA in its loop load measures (Parameters of the loop model). At tt in the fast
rate the OTA gives 0.536 V for a linear 0.555 V, 0.660 V for 0.716 V and 0.743 V for 0.912 V.

The adder is one pole,

    q' = wq (alpha y + v_dp - q),   v_dp = u_dp (N_dp - 1.5)

where u_dp is `direct_path_unit_v`, the step of q for one direct-path unit, and N_dp the
number of direct-path selects that are high. Because the adder takes QP from YN, q falls when
y rises, so `alpha` is negative (-0.514 by design), and so is `direct_path_unit_v`. The runner
refuses a file with either sign positive.

The three comparators sample q on the rising CLK edge and compare it with `thresholds_v`
plus their offsets. The decision drives the rest as the clocking block is built:

- The DWA pointer S moves on the rising edge to (S + N) mod 3 of the previous decision, with
  N mod 3 formed from the thermometer bits as the gates form it. State 3 acts as state 0.
- Unit j takes comparator bit (j - S) mod 3, so with a clean code unit j is selected when
  (j - S) mod 3 < N.
- The DAC selects change `delay.dac_s` after the rising edge.
- The direct-path selects and DOUT change ln 2/wq earlier than `delay.quantizer_input_s`,
  so that the q step that the adder pole rounds off crosses its 50% point at the measured
  delay. In the circuit DOUT comes from the same latch as the direct-path selects.

The noise is one white source at the input, with the file's one-sided density S held over
each integration step h with a variance of S/(2h), from a seeded generator. The mismatch is
one draw at the start of a run from its own seed: each comparator offset with
`comparator_offset_sigma_v` and each unit weight scaled by (1 + `dac_unit_sigma` × n), with n
a standard normal deviate. The model prints the draw.

## Integration

Between two events (a rising edge, a DAC select change and a direct-path select change) the
network, the OTA, the adder and the tone form one linear system x' = M x + N u. The tone is
generated by two oscillator states inside it, so the only inputs are the DAC and
direct-path levels, the clip level, a DC input and the noise, and these are constant over a
step. The model forms the propagator exp(h M) and its input integral once for every step
length, from the augmented matrix exp(h [M N; 0 0]) by scaling and squaring of the Taylor
series. The propagator is exact for any h, so the OTA's second pole at hundreds of MHz needs no
small step and cannot make the integration unstable. Each interval between events is split
into equal steps no longer than Ts/`--steps`, and a period has three intervals, so it has
only three step lengths and the propagators are computed in the first period.

The step therefore sets only how often the output limit is checked and how long each noise
sample is held. We use Ts/8. With the noise off, the records at Ts/2, Ts/4, Ts/8 and Ts/16
are identical bit for bit in both rates, so halving the step changes the SNDR by 0.00 dB
(`python3 model/run_model.py --rate RATE --noise off --steps STEPS`, nominal.json, 8192
cycles, 52.45 dB at 16 MS/s and 52.76 dB at 8 MS/s). With the noise on, a different step
draws a different noise sequence and the loop takes another trajectory, so one record
moves by as much as the scatter between records. The power mean of 64 records (seeds 1 to
64, tone phases 5.6 degrees apart) shows the step's own effect:

| Rate | In-band error, Ts/8, dB | In-band error, Ts/16, dB | Change, dB |
|---|---|---|---|
| 16 MS/s | -58.08 | -58.14 | 0.06 |
| 8 MS/s | -58.43 | -58.48 | 0.05 |

Both rows come from `python3 model/run_model.py --rate RATE --steps STEPS --records 64`.

An 8192-cycle run takes 3 to 4 s of Icarus time at Ts/8 and about 2 s at Ts/2. Icarus
runs a loop over an array several times slower than one written-out expression, so the
propagator product is spelled out row by row.

## Parameter file

One JSON file holds one corner in both rates, in SI units, every quantity differential unless
it is a network element, which is given for one side. The extraction from each corner's block
runs writes it, and `model/nominal.json` is the same file with the design values
(`"netlist": "design values"`). A missing key, a value that is not a finite number, an
out-of-range value or the wrong adder sign makes the runner exit with 1 before anything is
compiled. Keys that the model does not read (such as `trim_code` and the noise's `estimate`
label) are allowed.

| Key | Unit | Meaning | Design value (nominal.json) |
|---|---|---|---|
| vref_v | V | reference, full scale is ±vref_v differential | 0.5 |
| period_s | s | sampling period | 62.5 ns, 125 ns |
| network.r_input_g_ohm, r_input_a_ohm | Ω | input to g, input to a | 89.89 k, from `model/network.py` for 0.52 Ts |
| network.r_dac_g_ohm, r_dac_a_ohm | Ω | three DAC units in parallel, to g and to a | 89.89 k |
| network.r_shunt_ohm | Ω | whole shunt between the two a nodes | 35.42 k |
| network.c1_f, c2_f | F | C1 and C2 at code 3 | 3.126 pF, 6.253 pF |
| network.c_a_f | F | node a to ground | 0.728 pF, 0.783 pF (rppd ends plus the switch share, Loop filter network, Capacitance on the inner node) |
| network.c_g_f | F | node g to ground | 1.093 pF, 1.148 pF (estimate: 441 fF of rppd ends, the switch share of node a, 375 fF of OTA input) |
| ota.dc_gain | V/V | A0 | 1135, 1202 (61.1 and 61.6 dB, extracted core at tt) |
| ota.pole1_hz | Hz | first pole | 53.7 kHz, 31.8 kHz, which put the unity-gain frequency at the extracted 84.8 and 41.2 MHz |
| ota.pole2_hz | Hz | second pole | 300 MHz, 146 MHz (assumed, the slow value scaled with the unity-gain frequency) |
| ota.zero_hz | Hz | signed zero, positive in the right half-plane | -81.2 MHz, 1/(2π Rz Cc) of the nulling resistor |
| ota.output_limit_v | V | differential output where the OTA stops following | 0.6 (0.2 to 0.8 V a side, the design target) |
| adder.alpha | V/V | dq/dy, negative | -0.51375 |
| adder.direct_path_unit_v | V | step of q for one direct-path unit from 0 to 1, negative | -54.85 mV = -(2/3) vref g k0 \|alpha\| |
| adder.pole_hz | Hz | adder node pole | 113.7 MHz (1.4 ns) |
| quantizer.thresholds_v | V | low, middle, high threshold of q | -0.06, 0, 0.06 |
| dac.unit_weights | | systematic unit weights, mean 1 | 1, 1, 1 |
| delay.dac_s | s | rising edge to the DAC select of unit 0 at VDD/2 | 0.508 Ts, 0.504 Ts at tt (Feedback, quantizer and retiming, Loop delay) |
| delay.quantizer_input_s | s | rising edge to 50% of the q step | 0.520 Ts, 0.510 Ts |
| noise.input_v2_per_hz | V²/Hz | one-sided, differential, referred to VIN | 6.21e-15, 6.46e-15 (estimate by hand, see below) |
| mismatch.comparator_offset_sigma_v | V | sigma of the offset draw | 0.010 (the specification's limit) |
| mismatch.dac_unit_sigma | | relative sigma of the unit draw | 0.005 (the specification's limit) |

Where two design values are given, the first is for 16 MS/s and the second for 8 MS/s.

The noise density in nominal.json is an estimate by hand and not from .noise. The input and
DAC resistors on the summing nodes give 16 kT n2R = 5.96e-15 V²/Hz differential at 27 C. The
resistors on node a reach the output through C1 and add about 2% over the band, so they are
left out. The input pair of the OTA, in weak inversion with n = 1.4 and 20 µA a device at
16 MS/s (10 µA at 8 MS/s), gives 2qI/gm² a device. With 50% added for the first-stage loads
and a factor of 4 in power to refer it from g to the input, that is 0.25e-15 V²/Hz at 16 MS/s
and 0.50e-15 V²/Hz at 8 MS/s. Flicker noise is not counted. Over the 500 kHz band this is
3.1e-9 V², 70 dB below the -6 dBFS tone.

## Running

    python3 model/run_model.py --rate fast                      # 8192 cycles, -6 dBFS, nominal.json
    python3 model/run_model.py --rate fast --params FILE --noise off --cycles 512 --records 64

| Option | Default | Meaning |
|---|---|---|
| --params | model/nominal.json | parameter file |
| --rate | (required) | fast or slow |
| --cycles, --settle | 8192, 64 | recorded and settling cycles |
| --amplitude | -6 dBFS, none with --dc | tone amplitude in units of full scale |
| --tone-cycles | odd bin nearest one fifth of the band | tone periods in the recorded cycles |
| --phase | 0 | tone phase at the first sample, degrees |
| --dc | 0 | DC input in units of full scale |
| --noise, --seed | on, 1 | input noise and its seed |
| --mismatch, --mismatch-seed | on, 1 | comparator offset and DAC unit draw and its seed |
| --steps | 8 | steps per period, at most |
| --records | 1 | records from one compile, the phase advanced by 360/N degrees and the noise seed by one for each |
| --record, --workdir | dout.txt in build/model/RATE | output record (several get _000, _001 ...) and working folder |
| --trace | | also write each cycle's DOUT, DWA pointer and DAC selects |
| --ideal | | ideal OTA, adder, quantizer and DAC, both selects at 0.52 Ts, network at a1' = 0.350 and a2' = 0.707 |
| --include-only | | write `loop_params.svh` into the workdir for another bench, such as `logic_tb`, and stop |

The runner prints the mismatch draw, then for each record the highest and lowest differential
OTA output over the recorded cycles (`output_high_v`, `output_low_v`), the number of steps
spent at the output limit (`clipped_steps`), and the SNDR and in-band error of a tone record,
and the power mean of the in-band error when it runs several. It exits with 1 when Icarus fails to
compile or run, or when a record is short or malformed, and then writes no record.

## SNDR of a record

`scripts/sndr.py` reads the SNDR of every tone record, the model's and the transistors'. The
tone is taken out of the record by a four-parameter least-squares sine fit (amplitude, phase,
frequency and offset, the fit of IEEE Std 1241), which is then subtracted. The in-band error
is the Hann spectrum of what is left, summed from bin 2 to the band edge, and the tone power
is half the fitted amplitude squared. Bins 0 and 1 hold DC and its leakage and are left out.
The fit is weighted by the same Hann window, because the shaped noise outside the band is
more than 40 dB above the in-band error and would otherwise leak into the fitted amplitude. The
frequency starts from the ratio of the two largest Hann bins and settles in three or four
Gauss-Newton steps.

The fit holds a tone at any frequency in the band. A Hann window with three tone bins, which
the script used before, holds only a coherent tone: on the ideal loop at -6 dBFS it read
52.5 dB for a tone on bin 51 and 23.0 dB for a tone 0.3 of a bin off it, where the fit reads
52.8 dB. The error now also counts the bins beside the tone, which were left out before.
On a coherent record the two read the same, because the shaped error near the tone is small:
the model bench's records at tt read 53.45 and 51.05 dB with both, and the power mean of the
agreement bench's 64 model records at tt moved by 0.002 dB (single records by 0 to 0.025 dB).
The agreement bench's four transistor records, coherent as well, have not been run again
with the fit.

`tests/test_sndr.py` holds a sine 0.3, 0.5 and -0.17 of a bin off centre in white noise of
known power within 0.3 dB of its SNDR, and the ideal loop with the tone 0.3 of a bin off
within 1.5 dB of the coherent tone.

## Results

The runs below use `model/nominal.json`, 8192 recorded and 64 settling cycles, a -6 dBFS tone
at bin 51, the noise on with seed 1 and the mismatch draw of seed 1 (comparator offsets of
+5.5, +1.6 and -4.0 mV, unit weights 0.9882, 1.0041 and 0.9970).

| Rate | SNDR, dB | Command | Icarus time, s |
|---|---|---|---|
| 16 MS/s | 52.25 | `python3 model/run_model.py --rate fast` | 4.2 |
| 8 MS/s | 52.85 | `python3 model/run_model.py --rate slow` | 4.0 |

These are design values, so they are no corner's figure. One 8192-cycle record scatters with
the tone phase. With the ideal settings of `--ideal`, eight records with the phase stepped by
45 degrees range from 50.8 to 53.7 dB at 16 MS/s, so one record is good to about ±1.5 dB.

With `--ideal --noise off --mismatch off --records 8`, the power mean of the in-band error is
-58.14 dB at 16 MS/s and -58.12 dB at 8 MS/s. The discrete-time loop of
`model/ideal_loop.py`, fed with the same eight tone phases, gives -58.67 dB, so the
continuous-time loop reads 0.5 dB worse. Over 64 records (`--records 64 --steps 2`, 16 MS/s)
the two are -58.47 and -58.73 dB, 0.26 dB apart, so most of the 0.5 dB is the scatter of
eight records. `tests/test_model.py` holds the eight-record difference within 1 dB.

The second pole of the OTA is an assumption in nominal.json. In a copy with
`rates.fast.ota.pole2_hz` at 150 MHz and at 600 MHz, the power mean of eight records at
16 MS/s with the noise off is -58.88 and -58.46 dB, against -58.59 dB at 300 MHz
(`--noise off --records 8`), so the assumed pole moves the result by less than the scatter.

The agreement run needs 64 records of 512 cycles with the noise off. From one compile they
took 31 s in all (`python3 model/run_model.py --rate fast --noise off --cycles 512 --records 64`).

## Agreement with the transistors

The `agree` bench (`scripts/agree.py`) compares the in-band error power of the model with that
of the transistors at tt in the fast rate, with the noise off on both sides and no mismatch
draw in the model, because the transistor records have neither. It runs the model bench's
block runs for the tt parameter file beside four 512-cycle transistor records (32 settling
cycles, the tone at bin 3 with phases of 0, 45, 90 and 135 degrees, one ngspice thread each,
Gear steps at reltol 1e-3 as in the 8 MS/s DC bench), then 64 model records with the phase
stepped by 5.6 degrees. Phases 180 degrees apart would give mirror images of one record with
equal error powers, so the four phases lie within half a turn. It prints each transistor
record's error power, the two power means and their
difference (`error_power_delta_db`).

A 512-cycle record has only 15 bins in the band, so its error power scatters widely. The 64
model records from the tt parameter file of `signoff sim signoff/zebdualrate.toml model
--corner tt` (commit 871f1c1) have a power mean of -56.68 dB and a standard deviation of
2.4 dB, from -63.4 to -52.2 dB. Taking four of them 90 degrees apart, the sixteen possible
sets have power means within ±2.4 dB of the 64-record mean (standard deviation 1.2 dB). Four
records drawn at random from the 64 miss the mean by more than 3 dB in 1.2% of 20000 draws.
By the same resampling, a model that matches the transistors exactly passes the 3 dB row in
99% of draws, and one whose true error power is 1.5 dB off in 89 to 93% (the range covers
both signs).

With the OTA's compression (888ac9f) the same file, with its knots, gives a power mean of
-56.80 dB over the 64 records (`model/run_model.py --params PARAMS --rate fast --cycles 512
--amplitude 0.5 --tone-cycles 3 --noise off --mismatch off --records 64`). Against the
transistors' -58.29 dB of the CI run of 58f53ae the difference would fall from 1.61 to
1.49 dB, but the `agree` bench has not been run with this model.

## Tests

`tests/test_model.py` checks the following:

- With an ideal OTA, the model's own linear system realises the a1' and a2' that
  `model/network.py` derives for the file's elements and for the built network, in both rates,
  and the DAC reaches the network exactly as the input does.
- The same check fails on a copy of `loop.sv` without the DAC leg at node a.
- The `--ideal` settings realise a1' = 0.350 and a2' = 0.707.
- The ideal model and the ideal discrete-time loop agree within 1 dB, as above.
- The DWA pointer and the unit selects follow the rotation rule in every cycle of a tone run.
- 100 times the nominal noise density adds the expected in-band power within 30%.
- A half-scale DC input decodes to within 1% of full scale.
- Several records come from one compile.
- Compression knots that scale every segment by a half give the same record as half the DC
  gain, and knots that cut the gain to a fifth beyond ±0.25 V lower the SNDR of a -2 dBFS
  tone by more than 1 dB (2.3 dB with nominal.json).
- A missing parameter, a positive adder gain, knots that do not rise, miss zero or end away
  from the output limit, a failing compile and a model that stops early make the runner fail.

## What the model leaves out

- The comparators decide at the edge with no regeneration time, hysteresis, metastability or
  kickback onto q and the ladder.
- The DAC and direct-path units switch instantly at their delays. The make-before-break
  overlap, the switch resistance, the reference ripple on VREF and the charge injection of the
  switches are not modelled.
- The OTA's compression is a static curve on its output. Its poles do not move with the
  swing, its first stage has no limit of its own, and it has no slew limit and no offset.
- The compression segment and the limit are checked at the end of each step, so the step on
  which the OTA crosses a knot keeps the gain of the segment it started in, and the step on
  which it reaches the limit overshoots it.
- Everything is differential. The common mode, the CMFB and the supply are not modelled.
- The resistors and capacitors are linear and noiseless apart from the one input-referred
  noise source, and there is no flicker noise, clock jitter or mismatch inside the network.
- The loop delay is fixed. It does not vary from cycle to cycle or with the code.
