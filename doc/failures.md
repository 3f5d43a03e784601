# Design failures

Each entry is a first cut that did not work, with its cause and the fix now in the design.
The OTA and bias have their own entries in `ota.md`, the comparator in `comparator.md` and the
core layout in `layout.md`.

## Retiming logic from standard cells was too slow to simulate

The first `clocking` used sg13g2 cells: eight `dfrbp_1` flops, five `mux4_1` and seventeen
buffers, about 490 transistors. ngspice spent about 5 ms a Newton iteration loading them, so
the 25-cycle `clocking_tb` took 104 s at tt and a 289-cycle modulator run would have taken
over half an hour a corner.

Fix: the retiming became own static CMOS, 208 transistors at first (178 now, loop notes). The
comparators' SR latches hold their decision until after the next rising edge, so one latch that
is open while CLK is low retimes each bit to the falling edge, and only the two pointer bits
need master-slave flops. The pointer moves on the rising edge, so the rotation inputs are
steady while the unit latches are open. The DWA selection uses transmission gates on a one-hot
pointer. The same bench then ran in 34 s with no check failing (`signoff sim
signoff/zebdualrate.toml clocking_tb --corner tt`).

A second cause was the transient step. With `.tran 0.1n` ngspice caps its internal step at
0.1 ns. The benches now give a 1 ns print step and a 2 ns maximum step and let the error
control take smaller steps at the edges.

## The clocking testbench could not see a hold failure

`clocking_tb` drove the comparator outputs 3 ns after the rising edge and read each select once
a cycle, 15 ns after the falling edge. A latch that is still open when a comparator decides
passes the new bit to the DAC at the rising edge, half a period early, but the select is right
again by the time it is read. With the lean latches and the decision moved to 0 or 0.1 ns after
the edge, the selects moved while CLK was high at tt and no check failed.

Fix: the bench checks every select, its complement and DOUT a second time, 1.25 ns before the
next falling edge, and runs the decision at both ends of the comparators' 1.1 to 2.35 ns. The
same early decisions now give 84 and 24 failures at tt.

## Timestep too small at rising clock edges

The whole-modulator runs, the tone runs and one comparator mismatch sample stopped with
"Timestep too small", always at the start of a rising clock edge or within a nanosecond of it.
Three attempts in the first cut (2 pF of VREF decoupling, a clock pin load, latch start states)
and many solver options only moved the stop. The cause is in how ngspice steps into some clock
edges and in how it retries a failed step. The fix is a step limit of 0.5 ns in every clocked
transient bench, since replaced by a clock that keeps its breakpoints, and a tighter
truncation-error control in every configuration.

**What happens.** A PULSE source sets a breakpoint at the start of each edge, and ngspice then
limits the first step after it to 0.1 of the smaller of the step before and the time to the
next breakpoint, which is normally the end of the 200 ps edge, so 20 ps. At some rising edges
ngspice does not register the end-of-rise breakpoint, and the first step is 0.1 of the step
before, that is 0.1 of the step limit: 200 ps with the 2 ns limit the benches had, the whole
edge in one backward-Euler step. Every clock buffer, comparator and latch then switches within
one step. The kit's MOS and rppd models are compiled Verilog-A without junction or voltage
limiting, so Newton can diverge on such a step. When it does, ngspice retries with steps of
1/8, 1/64 and so on, but every retry starts from the last iterate of the failed one, so none
converges and the run stops.

**How it was found.** `tests/cases/clock_edge_steps.sp` is the benches' clock alone (PULSE,
50 Ω, 50 fF, no kit model) with the error control switched off, so that every step ngspice
takes shows in the output. With a 2 ns limit, 29 of the first 136 rising edges (edges 6, 7, 31,
35, 37, 39, 44 and so on, counted from the first) got a 200 ps first step, and no falling edge
did. Every stop recorded in this project lies on one of those edges: 1.9375 µs (edge 31),
2.3125 µs (37), 2.4375 µs (39), 3.4375 µs (55), 4.25 µs (68), 4.5 µs (72), 6.25 µs (100),
6.5 µs (104), 7.8125 µs (125, the ff_cold DC run) and 8.375 µs (134) at 16 MS/s, and 0.4375 µs
(7). The comparator sample that stopped (cmp_offset, seed 18) was run with an interposer on
the compiled models' evaluation entry that logged the Newton iterates: after the edge at
207.4 ns ngspice tried one 500 ps step (its limit there was 5 ns), Newton swung to 13.6 V and
ended with 76 of the 85 unknowns not finite after 101 iterations, and each of the 11 retries
down to 6.25e-21 s started from that vector. In the same deck's first transient the same 500 ps
step had converged after 44 iterations and was then rejected by the error control. The
"trouble with node" name in the message is just the first unknown in node order that failed,
which is why it named vref, vinp, clk or clkd.

**Fix, first part.** Every clocked transient bench limits its step to 0.5 ns, so the first step
into any edge is at most 50 ps, a quarter of the edge, about the size of the steps the error
control takes inside normal edges. `tests/test_clock_steps.py` runs the case deck and checks
that the first step into every edge stays at or under a quarter of the rise at 16 and 8 MS/s
with that limit and that the 2 ns limit still crosses whole rising edges. This part was
replaced by the clock below.

**Fix, revised: a clock that keeps its breakpoints.** The 0.5 ns limit forced about 120 steps
into every 16 MS/s period, wherever nothing switched. The benches now take their clock from
`benches/clock.inc`, a PWL source with every corner of every edge an explicit vertex, written by
`scripts/clock_pwl.py` for the longest bench. ngspice keeps a breakpoint at each vertex, so the
first step into every edge is 20 ps whatever the limit. The case deck
`tests/cases/clock_edge_steps_pwl.sp` shows it for 300 edges at 16 and 8 MS/s with a 2 ns limit,
where the PULSE clock still crosses whole rising edges. A PWL with a repeat (`r=0`) loses the
breakpoints as PULSE does (89 of 1088 rising edges with a 200 ps first step), so the vertices are
written out. On a 42-cycle copy of mod_dc_fast at tt (extracted core) the PWL clock with the old
0.5 ns limit took the same 42 091 Newton iterations as the PULSE clock (41 953). A 2 ns limit cut
them to 35 071, and 5 ns and 20 ns to 33 591 and 33 327, so the benches take 2 ns. Every Newton
iteration costs about the same, so the run time follows.

**A second way to stop, and the second part of the fix.** The step limit does not cover a
Newton failure that starts inside the decision window, and since ngspice never recovers from a
failed attempt, one such failure is enough. Three cases were seen:

- Two of four 96-cycle tone runs at tt with a 1 ns limit stopped at 63.5 ns and 2.3134 µs,
  about 0.93 ns after the start of an edge.
- The tone run at ss_cold with the 0.5 ns limit and the benches' reltol of 1e-3 stopped at
  1.5643 µs, 1.84 ns after the edge of cycle 25. The interposer showed the comparators'
  decision resolved in steps of 30 to 150 ps, then one 254 ps step, during which the next
  latch switched, ended after 101 iterations with iterates of 9.9 kV, and every retry started
  from there with 316 unknowns not finite.
- The revised comparator (comparator notes) with its weak tail evaluates slowly, so the error
  control grows the step to 100 to 140 ps while the latch sits near its trip point. One
  comparator on ideal sources with a 5 ns limit stopped for 3 of 41 input values, and one
  cmp_offset sample of 30 (seed 13) stopped with the 0.5 ns limit.

A tighter truncation-error control (trtol=1 instead of 7, in every configuration) keeps those
steps about half as long. With it the single comparator ran all 41 input values even with the
5 ns limit, and the seed-13 sample finished with the offset that maxord=1 and trtol=2 also gave
(-2.18 mV). The whole modulator shows it too: a 33-cycle mod_dc_fast at tt on commit 40bb276
(extracted core, revised comparator, KLU) stopped at 63.5 ns with the default trtol of 7,
1 ns after the first rising edge, and ran to the end with trtol=2 (205 s) and trtol=1 (242 s).
It costs about 1.5 times the run time of the comparator bench (57 s against 38 s for
seed 12). KLU, in every configuration too, takes half the time of the default solver on
the whole modulator with the extracted core (134 s against 252 s for 32 cycles at tt), which
pays for it. The DC benches keep their reltol of 1e-3, since they measure cycle averages, and
the tone benches use the configuration's 1e-4.

**Seen again with trtol=1.** To shorten the tone runs, commit 060b7a2 gave the tone benches
the DC benches' reltol of 1e-3 (trtol=1 and the 0.5 ns limit kept). The 16 MS/s run at ss_cold
stopped at 10.3148 µs, 2.3 ns after the rising edge of cycle 165 ("Timestep too small ...
trouble with node vref"), the signature of the second way above; the runs at the other corners
went on. So trtol=1 narrows the window and does not close it at 1e-3, and the tone benches went
back to the configuration's 1e-4, which has not stopped in any tone run. The DC benches and the
agreement records still run at 1e-3: their trajectories have ended in every CI run, and one
that changes (a new netlist, corner or phase) can meet the same stop, which then voids the run. The
configuration's 1e-4 costs twice the time: the 42-cycle copy of mod_dc_fast above, with the
PWL clock and the 2 ns limit, took 67 903 Newton iterations at 1e-4 against 35 071 at 1e-3.

**Seen again with the lean design.** With the reworked retiming latches and the lean core
layout, mod_dc_fast at ss_cold stopped at 5.0648 µs, 2.3 ns after the rising edge of cycle 81,
in the comparators' decision ("Timestep too small ... trouble with node vref"), in two clean-clone
runs of b6d59d9 and 0a6b8bc alike. A step limit of 1 ns stopped it at 5.0651 µs and one of
0.5 ns at 17.877 µs, again 2.3 ns after an edge, so the step limit does not cover it, as
above. At the configuration's 1e-4 the run ended, with 0% FS of DC error and a delay to q of
0.519 Ts. So mod_dc_fast now runs at 1e-4 at every corner. The 8 MS/s DC run, which runs at tt
alone, the model bench's 42-cycle runs and the agreement records, which runs at tt, keep 1e-3
to hold the CI time: their trajectories ended in the CI run of 0a6b8bc at every corner they
run at, and one that changes can meet the same stop.

**Cheaper steps, tried for the CI time.** These runs used the circuits of bc341cf, on the
extracted core, one ngspice thread each with the machine full.

- The trapezoidal rule at 1e-3 with trtol=1 took 26 205 Newton iterations on the 42-cycle copy
  of mod_dc_fast at tt against 34 081 for Gear, and mod_dc_fast ran to its end with it at all
  four corners, ss_cold included. The agreement record with the tone at 0 degrees then stopped
  at 5.3135 µs, 1.0 ns after the rising edge of cycle 85, in a decision ("Timestep too small
  ... trouble with node vref"), where Gear at 1e-3 had ended all four records. So the
  trapezoidal rule moves the stop as well, and it was not kept. With trtol=7 it stopped at
  63.5 ns at tt, and trtol=3 saved nothing against trtol=1 (51 against 50 CPU seconds).
- `.option newtrunc` stopped mod_dc_fast at ss_cold at 1e-3 at the same 5.06485 µs as without
  it.
- Gear at the configuration's 1e-4 with trtol=3 ran mod_dc_fast to its end at all four
  corners (`signoff sim -j 4 signoff/zebdualrate.toml mod_dc_fast --corner
  tt,ss_hot,ss_cold,ff_cold`), with DC errors of 0, 0, 0.26 and 0.26% FS at tt, ss_hot,
  ss_cold and ff_cold and delays to q of 0.518 to 0.521 Ts, in 52 CPU-minutes for the four.
  Its truncation-error tolerance, which scales with trtol times reltol, is three times that of
  trtol=1 at 1e-4 and a third of that of the 1e-3 runs, and its Newton tolerance is the
  configuration's. mod_dc_fast now runs with it. The 8 MS/s DC run, the model bench's short
  runs and the agreement records keep Gear at 1e-3 with trtol=1. They now end earlier than
  before (16 and 32 settling cycles instead of 32 and 64, 20 decoded cycles in the short runs
  instead of 32), and their trajectories are the first part of ones that ended.

**Seen again with the drawn comparator and DAC.** With the extracted comparators and DAC in
the loop (commit 5b2adef), the model bench's 16 MS/s short run at ss_cold stopped at 1e-3 at
751.746 ns, 1.75 ns after the clock edge at 750 ns, inside the comparators' decision
("Timestep too small ... trouble with node vref"). The drawn comparator decides in about
2.1 ns against 1.4 ns for the schematic, so the run follows a new trajectory. The same deck,
run again alone, stopped at the same instant. It ran to its end at the configuration's 1e-4
with trtol=3 (108 CPU seconds) and at 1e-3 with a 0.5 ns step limit (87 CPU seconds). In the
same run (a `signoff run` of 5b2adef) the 8 MS/s DC run at tt stopped at 1e-3 at 28.5014 µs,
1.4 ns after the clock edge of cycle 228, also in a decision. The short runs and mod_dc_slow
now take 1e-4 with trtol=3 like mod_dc_fast, the setting that has ended every run it was
given, because the 0.5 ns limit did not cover the earlier stop of mod_dc_fast at ss_cold. The
agreement records keep 1e-3 and ended in that run, with the exposure described above.

**What did not help, and why.** Solver options that leave the steps alone (KLU or Sparse, gmin,
itl4 up to 500, abstol) stopped at the same instant, because the failing step is unchanged.
With the 2 ns limit, options that change the step sequence (reltol, trtol, trap, maxord, the
start-up operating point) only moved the stop to another affected edge. Tying the floating bottom plates of the
switched-off trim and rate units to 0.6 V through 10 MΩ (a diagnosis only) also stopped, at
4.25 µs and 6.5 µs (edges 68 and 104). The ngspice here is built with its predictor enabled
(`version -f`), and the compiled models read node voltages from the previous iterate, so no
model-side prediction helps either. The step limit and trtol are workarounds for two faults of the
tool, and workarounds only: a PULSE source whose edge breakpoints ngspice always keeps, and a
retry that starts from the last accepted solution, would be the real fixes.

## Shunt of the network left out the DAC leg

The first cut changed the plan's shunt of 2kR = 40 kΩ between the inner nodes to 32.2 kΩ,
from a derivation of the network that left out the DAC leg on node a. For the input's transfer
that leg is an AC ground, so it sits in parallel with the shunt, and the 32.2 kΩ shunt realised
a1' = 0.406 instead of 0.350 (an AC bench of the built network at tt read 0.405). The plan was
right: kR in parallel with the leg n2 R makes the n1 R that the coefficients need. The
derivation and its netlist test now count the leg and the capacitance on node a, and the
network is sized from them (`network.md`).
