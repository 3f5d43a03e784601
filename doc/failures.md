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

## Timestep too small at a rising clock edge

The first 289-cycle run at tt stopped at 12.375 us with "Timestep too small ... trouble with
node vref". We added 2 pF of MIM from VREF to VSS at the top level, since VREF reached the
ladder, every DAC and direct-path unit and the CMFB reference through the bench's 10 Ω with
nothing but the resistors' parasitics. The run then completed at tt, but the whole sign-off
run stopped at ff_cold at 2.75 us the same way.

Every stop was exactly on a rising clock edge, and the named node (vref, and vinp in one
trial) changed with small changes of the options, so it was not the cause. Raising the
Newton limit (itl4), a shunt on every node (rshunt) or merging close breakpoints (minbreak)
did not help. The cause was the clock node: the bench's 50 Ω source drove a single inverter
gate, a pole of about 0.15 ps, and the step control could not get past the corner of the
ramp. The comparator bench had met the same on its clock driver.

Fix: the top level carries the clock input wire as a 30 fF wire load, and the benches add
20 fF of pad on the clock pin. With 50 fF on the node, the four corners ran their 289 cycles
with no stop (ngspice on the sign-off decks of the failed run, outside CI). The VREF
decoupling stays, as the reference of a switched-resistor DAC wants it anyway.

## Shunt of the network from the plan

The plan's shunt of 2R between the inner nodes (k = 1) realises a1' = 0.293 instead of 0.35.
The network's admittances (`network.md`) give n1 R to the differential ground, so the shunt
is 2 n1 R = 32.2 kΩ.
