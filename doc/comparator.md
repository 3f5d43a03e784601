# Quantizer comparator and ladder

## Design

The 2-bit flash quantizer is three copies of one comparator on a resistor ladder. Each
comparator has a signal pair (INP, INN) and a reference pair (REFP, REFN) sharing one
StrongARM latch, so it decides the sign of (INP - INN) - (REFP - REFN). The top level ties
INP and INN of all three to the adder outputs QP and QN, and the references as follows.

| Comparator | REFP | REFN | Threshold |
|---|---|---|---|
| 0 | TL | TH | -60 mV |
| 1 | TM | TM | 0 |
| 2 | TH | TL | +60 mV |

The inputs sit near 0.30 V, so the pairs are PMOS. CLK rises to start a decision, and an
inverter inside the cell turns on the tail. While CLK is low, XP and XN are reset to VSS and
the tail is off. DA and DB have no reset switches and discharge through XM5 and XM6 to about
one PMOS threshold. XP and XN go through two inverters each into a NOR SR latch, which holds
OUTP and OUTN through the reset half of the clock, so the retiming latches can take the
decision at the falling edge. OUTP is high when (INP - INN) > (REFP - REFN). The cell draws no
static current.

| Device | Size | Role |
|---|---|---|
| XMT | P 1u/0.5u | tail, a current limit rather than a switch |
| XM1 to XM4 | P 8u/0.25u, ng 4 | signal and reference pairs, 2 µm² each |
| XM5, XM6 | P 2u/0.13u | cross pair, PMOS side |
| XM7, XM8 | N 1u/0.13u | cross pair, NMOS side |
| XMR1, XMR2 | N 0.5u/0.13u | XN and XP reset |

The ladder is a 62.5 kΩ rppd string from VREF to VSS in the ratio 17:3:3:27, which draws
8 µA and puts TH, TM and TL at 0.33, 0.30 and 0.27 V. Each tap has 54 fF of MIM (6 µm square)
and a 10 fF wire load.

## Kickback and the outer thresholds

When the tail turns on, the gates of both pairs are kicked up through their gate
capacitance. Each comparator compares the signal pair's current against the reference
pair's, so what sets an outer threshold is the ratio of the two pairs' transconductances at
the moment of decision. If QP and QN are kicked further than the taps, the signal pair has
less overdrive than the reference pair and the outer thresholds move outwards. If the taps
are kicked further, they move inwards. The middle comparator has both reference gates on TM,
so its threshold stays at zero either way.

We therefore size the tap MIM so that the taps are kicked as far as the adder node. Early in
the decision the kick is set by charge over capacitance. QP and QN carry three signal gates
each on the capacitance of the adder's resistor ends and wire, and a tap carries two
reference gates on its MIM. More tap MIM moves the outer thresholds outwards. With the adder
at 20 kΩ (38.9 kΩ from y, 62.9 kΩ to VSS, three 357 kΩ direct-path units), `cmp_thresholds`
at tt gave these outer thresholds (one run for each MIM value, on a scratch copy of the
cells).

| Tap MIM | 42 fF | 54 fF | 65 fF | 74 fF | 96 fF |
|---|---|---|---|---|---|
| Outer thresholds, mV | ±53.7 | ±57.2 | -59.8 / +60.2 | ±61.8 | ±66.4 |

The adder now has a 10 kΩ node with shorter resistors and less capacitance on QP and QN, so
QP and QN are kicked further. With 65 fF the outer thresholds moved out to ±62.6 mV at tt,
and 54 fF brought them back to -59.6 and +59.7 mV. Any change to the adder's resistors or wire
load moves the outer thresholds, and `cmp_thresholds` must be run again to size the tap MIM.

## Benches

`cmp_thresholds` measures the three thresholds in the loop's own conditions. A source at the
OTA output common mode (VREF) with 1.2 kΩ per side stands in for the OTA, which is the
largest closed-loop output impedance of the OTA in its network at tt (near 100 MHz). It drives
the real adder, whose direct-path units are held at one code, and the three comparators sit on
the real ladder with VREF decoupled by the top level's 2 pF. The clock comes from a 50 Ω source
with 200 ps edges, the top level's pad and wire, and inverters equal to the clocking block's
CLKB and CLKQ drive, with the rest of the CLKB load as gate-only devices. The search is limited
by count. A coarse ramp of 24 cycles (about 17 mV of q a cycle) finds each crossing, and a fine
ramp of 16 cycles (about 1.3 mV of q a cycle) over twice the coarse step around it gives each
threshold as the mean of q at the last two edges, with q = QP - QN read 1 ns before each rising
edge, so a threshold is read to within about 0.6 mV. It prints
`threshold_low_mv`, `threshold_mid_mv`, `threshold_high_mv` and `threshold_error_max_mv`, the
larger error of the outer two against ±60 mV.

`cmp_offset` drives the threshold-0 comparator from a 0.30 V common mode through 15 kΩ and
100 fF per side. Both references sit on the ladder's middle tap, which the bench gives as its
equivalent at typical (0.30 V behind 15 kΩ, with the tap's 54 fF MIM and 10 fF of wire), so
that the bench holds the comparator alone. The drawn comparator's own configuration can then
judge it with no block that is not drawn, which signoff requires of a drawn block's row. Each output carries the load that
the clocking block puts on C1 or C1B, as gate-only devices (2u/5u and 1u/2u of NMOS and PMOS),
and the clock comes from a 50 Ω source with 200 ps edges through a sg13g2_buf_4. One run is one mismatch sample. It prints `offset_mv`, the decision
time `decision_ns` and the comparator's current `idd_ua`.

## Results

Thresholds on the schematic, from `signoff sim -j 2 benches/crossings.toml cmp_thresholds
--corner tt,ss_hot,ss_cold,ff_cold` (the crossings configuration includes the sign-off
corners):

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| threshold_low_mv | -58.75 | -58.77 | -58.67 | -58.25 | |
| threshold_mid_mv | 0.14 | -0.13 | -0.09 | -0.10 | |
| threshold_high_mv | 59.03 | 58.99 | 58.99 | 58.55 | |
| threshold_error_max_mv | 1.25 | 1.23 | 1.33 | 1.75 | at most 6 |

These are for the adder with 182.6 kΩ direct-path units. With the 178 kΩ units just before,
the same command gave errors of 0.40, 0.37, 0.13 and 0.91 mV.

The table was read with the earlier ramps of 40 and 24 cycles, which resolve about 0.25 mV.
With the shorter ramps that the bench now has, `signoff sim signoff/zebdualrate.toml
cmp_thresholds --corner tt` on the circuits of bc341cf gave -59.22, -0.58 and 58.47 mV, an
error of 1.53 mV, in 69 CPU seconds against 93 before.

With the first-cut comparator (4u/0.13u tail, DA and DB reset, 100 kΩ ladder with 0.25 pF
taps) and the 20 kΩ adder, the bench gave -84.64, -0.04 and +84.56 mV at tt, an error of
24.6 mV.

`signoff sim -j 2 signoff/zebdualrate.toml cmp_offset --corner tt --samples 30` ran 29 of the
30 mismatch samples to the end, with an offset sigma of 3.24 mV (mean +0.68 mV, range -4.98 to
+8.02 mV), a decision time of 1.37 ns on average and 1.41 ns at most, and 2.04 µA. Sample 13
stopped with "timestep too small" at 1.021 µs (node `vref`), 1.2 ns after the start of a
rising edge. With trtol=1 in the configurations (below), the `.ci/run` of commit 40bb276 ran
all 30 samples to the end, and signoff gave an offset sigma of 3.19 mV.

The `.ci/run` of commit 317a009 gave 4.45 mV (range -8.58 to +8.02 mV) with the lighter loads
above. The loads do not move the offset: with the old clock inverter kept in the deck, the
old and the new bench gave the same offsets for samples 1 to 3 (-1.78 to +4.02 mV). The kit
draws each device's mismatch in netlist order, so dropping that inverter, two devices ahead
of the comparator, gave every sample new draws, and 3.19 and 4.45 mV are two estimates from 30
draws each. Such an estimate has a standard error of about 13%, so the two sets together put
the comparator's sigma near 3.9 mV, against the limit of 10 mV.

The drawn cell and its figures beside the schematic's are in the layout notes. The first
`signoff run` of its configuration had the ladder in this bench, and signoff judged the row
only on the schematic, because the ladder has no layout. With the tap's equivalent in its
place, the drawn cell's configuration gave 2.67 mV on the extracted cell and 3.35 mV with
`--schematic`, each from its own 30 draws.

## Timestep too small

Both benches first ran with a 2 to 5 ns step limit, and then they stopped with "timestep too
small". `cmp_offset` stopped in 5 of 30 mismatch samples with 65 fF taps (samples 7, 10, 23,
24 and 29) and in 2 of 30 with 54 fF (samples 2 and 9), and `cmp_thresholds` stopped at
ss_cold and at the ss_bcs_cold crossing. Every stop came 0.8 to 2 ns after the start of a
rising clock edge, just as the latch started to regenerate. The cause and the 0.5 ns step
limit are in the design failure notes, and both benches now keep that limit. With it,
`cmp_thresholds` runs at all four corners, but sample 13 of `cmp_offset` still stopped during
a regeneration, so the limit alone does not cover this comparator's failure. A tighter
truncation-error control (trtol=1) does: with it the smallest deck below ran all 41 steps even
with a 5 ns limit, and sample 13 ran to the end.

The reduction of the stopped sample 7 (65 fF taps) shows the second case in those notes, a
failed Newton step during the regeneration rather than a step across the whole edge. At the
last accepted points before each stop the weak tail had made the evaluation slow (DA and DB
take about 1 ns to rise), the error control had let the step grow to 100 to 140 ps, XP and XN
sat at 0.3 to 0.5 V and had just started to split, and DA and DB were within 10 to 25 mV of
TAIL. The next step failed in Newton, and no retry recovered. Such a step is already well
under the 0.5 ns limit, which is why the limit does not prevent it. Each run below is one
`tran 5n 1.45u`, because ngspice takes its first step from the print step and the stop time,
and a run with other values follows another trajectory.

| Deck | Stops |
|---|---|
| sample 7, seed 7 with the mismatch libraries, fine-ramp transient of the bench | at 83.536 ns (`xckd.net1`) |
| fine-ramp netlist of sample 7 alone (`center=2.46m span=4m cycles=20`) | at 83.536 ns, the same point |
| the same with any one part removed (loads, mismatch, ladder, buffer, input RC) | runs to the end |
| typical models, no loads, `center` from -5 to +5 mV in 21 steps | 1 of 21 (2.5 mV, `vref`) |
| typical models, one comparator on ideal sources, 41 steps | 3 of 41 (node `clk`) |
| the last deck at 2.75 mV with the step held to 50 ps | runs to the end |
| the first-cut comparator in the last deck, 41 steps | 0 of 41 |

The smallest deck that stopped is a single comparator of this revision at typical, without
mismatch, with its clock from a 50 Ω PULSE source (200 ps edges), its inputs from ideal
sources (0.30 V common mode, a ramp of 4 mV over 20 cycles around +2.75 mV) and both
references on an ideal 0.30 V source. It stopped at 458.45 ns, during the regeneration after
the eighth rising edge, so no rppd or MIM is needed for the stop. The slow evaluation of this
revision makes a failing step more likely than in the first cut, but a faster one alone did
not cure it. A 2u/0.5u tail (decision in 1.05 ns, outer thresholds at ±59.7 mV at tt with
47 fF taps) ran all 41 steps of the smallest deck to the end, but samples 1 and 3 of
`cmp_offset` still stopped with the old step limit, so it is not kept.
