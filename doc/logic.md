# Output logic

## Design

The output logic sits after DOUT[2:0] and gives the decimation filter that comes later a
registered two-bit code, a bubble flag and an overload flag. It is synthesisable
SystemVerilog in `logic/`, one module a file, clocked by the modulator's own CLK.

| Module | File | Contents |
|---|---|---|
| zebdualrate_output | logic/zebdualrate_output.sv | top level and output register |
| thermometer_encoder | logic/thermometer_encoder.sv | count of ones and bubble flag |
| overload_detector | logic/overload_detector.sv | run counter and overload flag |
| reset_synchronizer | logic/reset_synchronizer.sv | two flops that release the reset |

DOUT leaves the retiming latches of the clocking block after the falling edge of CLK, so it
has been stable for half a period when the next rising edge comes, and that is the edge that
captures it. DOUT[0] is the comparator with the lowest threshold, so the valid codes are 000,
001, 011 and 111. Every code is decoded to its count of ones N, which stands for (2N - 3)/3
of full scale. The other four codes are bubbles. They still decode to their count of ones,
because that is how many DAC and direct-path units the loop fed back for them, and they set
`bubble` for that sample. For example 010 gives code 1 and 101 gives code 2, both with
`bubble` high.

`overload` is raised with the sample that completes OVERLOAD_CYCLES equal full-scale codes in
a row (all ones, or all zeros) and cleared with the first sample that breaks the run. A jump
from 111 straight to 000 ends one run and starts the next. OVERLOAD_CYCLES is a parameter of
`zebdualrate_output`, 8 for now, which the loop model will settle. The table follows a run of
eight 111 codes.

| Rising edge | DOUT captured | code | bubble | overload |
|---|---|---|---|---|
| k | 011 | 2 | 0 | 0 |
| k+1 to k+7 | 111 | 3 | 0 | 0 |
| k+8 | 111 | 3 | 0 | 1 |
| k+9 | 111 | 3 | 0 | 1 |
| k+10 | 000 | 0 | 0 | 0 |
| k+11 | 101 | 2 | 1 | 0 |

## Ports

| Port | Direction | Width | Description | Timing |
|---|---|---|---|---|
| clk | input | 1 | the modulator's CLK, 16 or 8 MHz | the rising edge captures DOUT |
| rst_n | input | 1 | reset, active low | asynchronous assertion, release on the second rising edge |
| dout | input | 3 | DOUT[2:0], thermometer code | changes after the falling edge |
| code | output | 2 | count of ones of the captured DOUT | registered on the edge that captures DOUT |
| bubble | output | 1 | the captured DOUT is not a thermometer code | registered on the same edge as code |
| overload | output | 1 | OVERLOAD_CYCLES equal full-scale codes in a row | registered on the same edge as code |

All three outputs have the same latency. They change one clock-to-output delay after the
rising edge that captures DOUT, which is half a period after DOUT moved and one period after
the comparators sampled the loop filter.

## Reset

We chose an active-low reset with asynchronous assertion and synchronous release. When rst_n
falls, every register clears at once, with no clock edge needed: code, bubble and overload go
to 0 and the run count to zero. Note that code 0 is also the output for DOUT = 000, so a
consumer that must tell reset from a full-scale low code has to look at rst_n too. The release
goes through `reset_synchronizer`, so the registers leave reset on the second rising edge
after rst_n rises, and the third rising edge captures the first DOUT. A run that spans a reset
counts only the samples after the release.

## Testbench

`logic/tb/logic_tb.sv` drives the logic from one DOUT source instance and predicts every
output in a reference of its own. The reference keeps the last OVERLOAD_CYCLES samples and
raises its overload when they are all the same full-scale code, which is a different
formulation from the counter in the RTL. Outputs are compared on every falling edge and 1 ns
after each reset assertion. From the first assertion on, every output that is X or Z at a
check counts as unknown. DOUT is driven to X while rst_n is low, so a register without a reset
would show up as X.

The sequence is fixed:

1. rst_n is asserted at 5 ns, before the first clock edge, and the outputs are checked at
   10 ns, which tests the asynchronous assertion on its own.
2. rst_n is released 0.3 period after the third rising edge, and half of the cycles run.
3. When a full-scale run has reached five samples, rst_n is asserted 0.2 period after a
   falling edge, held over two rising edges and released 0.6 period after the second.
4. The other half of the cycles runs.

The bench's own source is `dout_stimulus` (`logic/tb/dout_stimulus.sv`), a fixed-seed
pseudo-random stream (xorshift32, `+stimulus_seed=N`) that changes on the falling edge like
DOUT. It alternates short stretches of random codes, a quarter of them bubbles, with
full-scale runs whose lengths cluster around the threshold (7, 8, 9 and longer), and a run
may follow a run of the other sign directly. At the end the bench prints how often each
branch was taken (each bubble code, full-scale runs of every length from 1 to 9 and longer,
overloads, sign changes and a reset inside a run).

`logic/tb/run.sh` compiles and runs the bench in Icarus and prints `failures = N` and
`unknown_outputs = N`. Its work folder is `$SIGNOFF_DIR`, or `build/logic_tb`. It exits
non-zero, and prints no figure, when Icarus fails to compile or run, or when the bench does
not reach its end. Plusargs are passed on to vvp (`+cycles=N`, default 5000, and
`+clock_period_ns=X`, default 62.5).

A second DOUT source with the same ports (`input logic clk`, `output logic [2:0] dout`) can
run beside the stimulus. With `--source MODULE FILE...` the script runs a second pass with
that module in place of `dout_stimulus`, and `--include DIR` adds a folder for its includes.
Failures and unknown outputs add up over the passes. Every branch must be taken in at least
one pass, and one taken in neither counts as a failure, because a flash quantizer with
monotonic thresholds makes no bubbles and the model alone would leave the bubble path
unchecked.

The signoff bench `logic_tb` runs `logic/tb/bench.sh`, which puts the loop model
(`zebdualrate_loop`, `doc/model.md`) in that second pass. It writes the model's parameter
include from `model/nominal.json` at 16 MS/s and drives the model with a 1.25 FS tone at
62.5 kHz, noise and the fixed mismatch draw on, so that DOUT holds full-scale runs. In that
pass the model gave 5102 checks, 40 overloads, 39 full-scale runs of 9 or more and no bubble
(`logic/tb/bench.sh`).

`logic/tb/run.sh` with the bench's own stimulus gave these figures in about one second.

| Figure | Value |
|---|---|
| Output checks | 5032 |
| Bubbles (010, 100, 101, 110) | 90, 101, 74, 88 |
| Full-scale runs of 7, 8, 9 or more | 40, 52, 184 |
| Overloads | 236 |
| Sign changes between full-scale codes | 285 |
| failures | 0 |
| unknown_outputs | 0 |

`tests/test_logic_tb.py` checks that the script fails on a source that does not compile, on a
missing source file and on a source that ends the simulation early, and that coverage from the
stimulus pass serves a second source that holds one mid-scale code.

## Planted fault

`tests/faults/overload_count_early.patch` compares the run length with OVERLOAD_CYCLES - 1,
as if the count started at zero, so the flag rises on the seventh full-scale code and drops on
the eighth. `logic/tb/bench.sh` on a copy with the patch reports 4781 failures over both passes.

## Implementation

`flow/run_flow.sh` takes the logic through the stock OpenROAD flow scripts (`$FLOW_HOME`,
platform ihp-sg13g2) from synthesis to the final layout, then times the routed block again
with `flow/report_timing.tcl` and prints `setup_slack_ns`, `hold_slack_ns` (each the worst of
the slow and fast corners) and `drc_violations` (the detailed router's count). Its work folder
is `$SIGNOFF_DIR/flow`, or `build/flow`, emptied first. It exits non-zero if the flow fails or a
report is missing or cannot be read. OpenROAD runs on two threads.

| Setting | Value |
|---|---|
| Clock | clk, 62.5 ns (16 MHz), uncertainty 0.2 ns setup and 0.05 ns hold |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), `CORNERS = slow fast` |
| Derate | 5%, early and late, on cells and nets |
| dout | input delay after the falling edge, 10 ns maximum and 0.5 ns minimum |
| rst_n | maximum delay of one period to the synchronizer, no removal check |
| Outputs | output delay 12.5 ns maximum (20% of the period) and 0 minimum, 10 fF load |
| Input drive | sg13g2_buf_4 |
| Floorplan | 20% core utilization, placement density 0.6 |
| Clock tree | `CTS_CLUSTER_SIZE = 8`, `CTS_BUF_DISTANCE = 100` |
| Routing | tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, layer adjustment 0.3 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |

The 16 MHz clock is the binding case, because the slow rate has twice the period. The setup
path that binds is the DOUT input, which has half a period less its 10 ns input delay. The
timing uses the flow's RCX extraction at both corners, so the RC does not move with the
corner.

`flow/run_flow.sh` gave these figures, and a run of the same script under signoff gave the
same. On two threads of a shared machine the flow took 76 s on its own and 89 s under
signoff.

| Figure | Value | Corner, path |
|---|---|---|
| setup_slack_ns | 20.348 | slow, dout[1] to a run-length register |
| hold_slack_ns | 0.157 | fast, run-length register to the overload register |
| drc_violations | 0 | |
| Cells | 55, 11 of them flops | |
| Cell area | 956 µm² | |
| Die | 99.9 µm by 99.9 µm | |

The GDS from this flow is not checked with the kit's DRC deck here, and the flow's LVS step is
not run.
