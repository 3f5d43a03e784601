# Design failures

Each entry is a first cut that did not work, with its cause and the fix now in the design.
The OTA and bias have their own entries in `ota.md`, and the comparator in `comparator.md`.

## Retiming logic from standard cells was too slow to simulate

The first `clocking` used sg13g2 cells: eight `dfrbp_1` flops, five `mux4_1` and seventeen
buffers, about 490 transistors. ngspice spent about 5 ms a Newton iteration loading them, so
the 25-cycle `clocking_tb` took 104 s at tt and a 289-cycle modulator run would have taken
over half an hour a corner.

Fix: the retiming is now own static CMOS, about 200 transistors. The comparators' SR latches
hold their decision until after the next rising edge, so one latch that is open while CLK is
low retimes each bit to the falling edge, and only the two pointer bits need master-slave
flops. The pointer moves on the rising edge, so the rotation inputs are steady while the unit
latches are open. The DWA selection uses transmission gates on a one-hot pointer. The same
bench now runs in 34 s with no check failing (`signoff sim signoff/zebdualrate.toml
clocking_tb --corner tt`).

A second cause was the transient step. With `.tran 0.1n` ngspice caps its internal step at
0.1 ns. The benches now give a 1 ns print step and a 2 ns maximum step and let the error
control take smaller steps at the edges.

## Timestep too small in the modulator run at ff_cold

This one is still open. The whole-circuit run stops with ngspice's "Timestep too small",
naming vref, vinp or clk as the node in trouble, always within a nanosecond of a rising
clock edge, where the comparators regenerate. It happens most at ff_cold. Three attempts are
recorded:

1. The first 289-cycle run at tt stopped at 12.375 us. We added 2 pF of MIM from VREF to VSS
   at the top level, since VREF fed the ladder, every DAC and direct-path unit and the CMFB
   reference through the bench's 10 Ω with only the resistors' parasitics on it. The tt run
   then completed and decoded exactly 0.5 of full scale, but the whole sign-off run stopped
   at ff_cold at 2.75 us.
2. The clock node was a pole of about 0.15 ps (50 Ω into one inverter gate), and the
   comparator bench had stopped on its clock driver too. The top level now carries the clock
   input wire as a 30 fF wire load and the benches put 20 fF of pad on the clock pin. With an
   ideal 50 fF on the pin, all four corners ran their 289 cycles in ngspice outside CI, but
   the next whole sign-off run, with the wire loads, stopped at ff_cold at 7.81 us.
3. The comparators' SR latches sat metastable at mid-supply after the operating point, and
   everything behind them started at mid-level. Starting the latches at a code of 0 with
   `.ic` let one stopped ff_cold deck finish. With the revised comparator (see the comparator
   notes) the ff_cold run still stopped at 0.63 us, and a clean-clone CI run of the revision
   stopped every DC run, at tt too. The first-cut comparator went back into the loop, and
   the `.ic` went with the revision, since it had not been tried with the first cut.

Options tried on the stopped decks without success: a higher Newton limit (itl4), a shunt on
every node (rshunt), a larger breakpoint merge (minbreak), trapezoidal integration, the KLU
solver, gmin, trtol and abstol. Isolating the ladder from VREF, ideal capacitors on the ladder
taps, a 1 pF pad on VREF, VINP and VINN, and 0.1 fF from every node to ground (cshunt) moved
the stop but did not remove it. A reltol of 1e-4 instead of 1e-3 had not stopped after
15 minutes on a loaded machine, but had not finished either, so it is no fix yet.

The same stop hit the comparator bench in 1 or 2 of 30 mismatch samples, within 2 ns of a
rising edge. There, 0.1 fF from every node to ground (cshunt) and 1 pF of pad on the clock
driver and VREF nodes of the bench cleared some samples but not all, so neither is kept.

The row `dc_fast` stays in `signoff/pending` until the run completes at every corner.

## Shunt of the network from the plan

The plan's shunt of 2R between the inner nodes (k = 1) realises a1' = 0.293 instead of 0.35.
The network's admittances (`network.md`) give n1 R to the differential ground, so the shunt
is 2 n1 R = 32.2 kΩ.
