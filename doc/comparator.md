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

The inputs sit near 0.30 V, so the pairs are PMOS (4u/0.5u, 2 µm² each). CLK rises to start
a decision, and an inverter inside the cell drives the 4u/0.13u tail. DA, DB and both latch
outputs are reset to VSS while CLK is low. XP and XN go through two inverters each into a
NOR SR latch, which holds OUTP and OUTN through the reset half of the clock, so the retiming
latches can take the decision at the falling edge. OUTP is high when (INP - INN) >
(REFP - REFN). The cell draws no static current.

The ladder is a 100 kΩ rppd string from VREF to VSS in the ratio 17:3:3:27, which draws
5 µA and puts TH, TM and TL at 0.33, 0.30 and 0.27 V. Each tap has 0.25 pF of MIM.

## Known defect of this cut

Working on a revision with `cmp_offset` at tt showed that this cut kicks back hard. The
strong tail swings from about 0.55 V to VDD at every edge and kicks QP by about 150 mV
against 45 mV on the 0.25 pF taps. With the bench's 15 kΩ and 100 fF on the inputs, the outer
comparators did not change their decision anywhere between -66 and +66 mV, and the taps had
not settled by the next edge. The offset sigma of five mismatch samples was 10 mV. In the
loop the DC runs still decode 0.5 of full scale, since a DC input cannot see the threshold
error (review R7), but the model will need the thresholds that the transistors show.

## Revision that is not in the loop yet

A revision fixed the kickback in the comparator bench: a 1u/0.5u tail, so that the pairs
decide at low overdrive, pairs of 8u/0.25u (ng 4), DA and DB left without reset switches so
that they discharge through the PMOS cross pair to about one threshold, a NOR SR latch, and
a 62.5 kΩ ladder (8 µA) with 42 fF MIM taps, matched to the gate load on QP. In the
comparator bench alone it put the outer thresholds within 2 mV of ±60 mV at all four corners
(three-comparator deck run by hand outside the sign-off command) and gave an offset sigma of
3.19 mV over 29 of 30 mismatch samples at tt (`signoff sim signoff/zebdualrate.toml
cmp_offset --corner tt --samples 30`). The thirtieth sample stopped with "timestep too
small". With a 2 ns step limit in every transient and `.option rshunt=1e12` in the deck, a
later run of the same bench finished all 30 samples with a sigma of 3.16 mV (mean
+0.57 mV, range -4.78 to +7.82 mV). That bench setting is not in the project yet, because
it belongs to the revision, and it was not tried on the first cut.

In the whole modulator the revision stopped every DC run with "timestep too small" within a
nanosecond of a rising clock edge, at tt as well as at ff_cold (CI run of the revision on a
clean clone), and a scratch copy of the project with the revision stopped `mod_dc_fast` at tt at 1.06 us.
Putting the DA and DB reset switches back, `maxord=1` or `trtol=1` only moved the stop
(3.44, 3.88 and 5.38 us), always on or about 1 ns after a rising edge. So the first cut is
back in the loop and the revision is listed in
`signoff/pending` (`quantizer_kickback`).

## Bench

`cmp_offset` drives the threshold-0 comparator, with both references on the ladder's TM tap,
from a 0.30 V common mode through 15 kΩ and 100 fF per side. Each output drives the D input of
a sg13g2_dfrbp_1 and a sg13g2_inv_1, and the clock comes from a 50 Ω source with 200 ps edges
through a sg13g2_buf_4. One run is one mismatch sample. It prints `offset_mv`, the decision
time `decision_ns` and the comparator's current `idd_ua`.
