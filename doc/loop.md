# Feedback, quantizer and retiming

This note covers everything around the loop filter: the DAC, the adder with its direct path,
the quantizer and the logic that retimes and rotates the decisions. The network itself is in
`network.md` and the OTA in `ota.md`.

## Polarity

The network inverts, so the P side of the OTA output falls when VINP rises. The adder
therefore takes QP from YN and QN from YP, and a comparator output of 1 means the input was
positive. A DAC or direct-path unit whose select is 1 puts its VSS resistor on the P node and
its VREF resistor on the N node, which subtracts from the side that the input raised.

## DAC

Each of the three main units has two resistor pairs, one into the summing nodes `g` and one
into the inner nodes `a`. Every resistor is 269.7 kΩ, an rppd 1 µm wide bent into eight
stripes of 129.35 µm like the input resistors, which the kit simulates as 1049.41 µm, so three
units in parallel are n2 R, the same as the input resistors. The resistors stay on VREF and VSS
all the time and NMOS switches (4 µm by 0.13 µm, one finger) steer their far ends, which sit at
the 0.25 V summing nodes. The switches keep at least 0.8 V of gate drive at 1.08 V, and the load on VREF does
not depend on the code.

`dac_match` holds the summing nodes at VREF/2, turns one unit on at a time and prints the
error of unit 0 against the mean of the three (`unit_error_pct`) and the drop across a
conducting switch as a share of the unit's 0.25 V (`switch_drop_pct`).

## Adder and direct path

The quantizer input is a passive sum on each side: 19.5 kΩ from the OTA output, 31.1 kΩ to
VSS and three direct-path units of 182.6 kΩ (rppd 0.5 µm by 359.23 µm) built like the DAC
units. This gives

| Quantity | Value |
|---|---|
| α (from y) | 0.514 |
| β (direct path, per volt of DAC output) | 0.165 |
| β/α | 0.320 = g k0 = 0.35 × 0.915 |
| Common mode of q | 0.30 V |
| Node resistance | 10 kΩ |

For 0.53 Ts the units were 178 kΩ (β/α = 0.327) and the shunt 31.5 kΩ. When k0 moved to
0.915 the shunt took up the conductance that the longer units gave back, so α, the node
resistance and the thresholds at the filter output did not move. `model/network.py`
(`adder_lengths`) sizes both from g k0 at the adder's α of 0.51375.

The pole of this node is loop delay, because both the filter output and the direct path
pass through it. The node carries the comparator inputs (about 60 fF), one end of each
direct-path resistor (17 fF each by the rppd model), 5 fF of the other adder resistors, the
switch junctions and 15 fF of wiring, about 140 fF in all, so the pole sits near 1.4 ns. The
first cut had every adder resistor twice as long. Its 20 kΩ node with 33 fF per direct-path
end made a pole of about 4 ns and put the loop delay outside its budget (see below).

The lower node resistance doubles the adder's load on the OTA, to 51 kΩ a side, which
costs the OTA 1.7 to 2.9 dB of DC gain and a few MHz of unity-gain frequency. The table gives
`ota_ac` and `ota_stb` on the extracted core. The figure before an arrow is from the first-cut
adder with the units for 0.53 Ts, and every other figure is from the adder, network and DAC
legs for 0.52 Ts, from `signoff sim signoff/zebdualrate.toml ota_ac ota_stb --corner CORNER
--at rate=0,1` at each corner.

| Corner, rate | DC gain, dB | Unity-gain frequency, MHz | Phase margin, differential / common mode, deg |
|---|---|---|---|
| tt, 16 MS/s | 63.0 → 61.1 | 88.6 → 84.8 | 71.7 / 69.1 |
| tt, 8 MS/s | 64.5 → 61.6 | | 57.9 / 57.9 |
| ss_hot, 16 MS/s | 58.8 → 57.1 | 68.6 → 66.1 | 75.9 / 68.1 |
| ss_hot, 8 MS/s | 61.3 → 58.6 | | 61.7 / 59.0 |
| ss_cold, 16 MS/s | 65.2 → 62.9 | 67.9 → 63.8 | 76.8 / 69.1 |
| ss_cold, 8 MS/s | 62.4 | | 60.6 / 57.8 |
| ff_cold, 16 MS/s | 64.4 → 62.4 | 116.3 → 110.8 | 66.5 / 68.8 |
| ff_cold, 8 MS/s | 62.8 | | 53.3 / 56.1 |

Every row is met: the unity-gain frequency at 16 MS/s is at least 60 MHz, the DC gain at least
50 dB and both phase margins at least 45 degrees. The unity-gain frequency in the slow rate
(29.5 to 53.6 MHz) has no row. Against the same runs with the 0.53 Ts units, the re-centred set
moved the unity-gain frequency by at most 0.5 MHz and the phase margins by at most 0.4 degrees,
and the lowest margins are still those at ff_cold in the slow rate. By the resistor values the
common mode of q moves from 0.299 V to 0.298 V.

## Quantizer

The ladder sets taps at 0.33, 0.30 and 0.27 V, and three StrongARM comparators compare
QP - QN with -0.06, 0 and +0.06 V. Their SR latches hold each decision for the rest of the
period. Details are in `comparator.md`.

## Retiming and DWA

The comparators decide shortly after the rising edge and hold until after the next one. Each
bit is retimed by a static latch that is open while CLK is low, so DOUT, the direct-path
selects and the DAC selects all move on the falling edge, half a period after sampling.

Every latch in the block is a transmission-gate latch whose nodes are held by weak inverters
(`rt_keep`, 0.15 µm by 0.5 µm), which any gate that drives the node overrides, so no keeper
needs a clock. The gates' NMOS opens with CLKB and their PMOS one inverter later with CLKD, so
a node that falls moves first. Three subcircuits are built this way:

| Subcircuit | Structure | Used for | Transistors |
|---|---|---|---|
| `rt_hold` | two gates write a bit and its complement into two nodes at once, a weak cross-coupled pair holds them | direct-path selects P, PB | 8 |
| `rt_latch` | `rt_hold` with one inverter on each node | DAC selects U, UB | 12 |
| `rt_flop` | two single-ended latches in a row, the first open while CLK is low | DWA pointer | 12 |

Each DAC unit takes U and UB from an `rt_latch`, behind one inverter that forms the complement
of the rotated bit. Both held nodes are written at once and each select comes one inverter
after one of them, so a rising select always leads the falling one by about the same time. The
two switches of a DAC unit therefore overlap briefly in both directions of a commutation (make
before break), which keeps the unit's transient the same for a rising and a falling code. CLKD
comes from a 4 µm inverter, because its delay after CLKB sets the overlap. The table gives the
lead over all 45 commutations of the three units in `clocking_tb`, from a copy of the bench
that writes the waveforms, with the decision at 1.1 ns.

| Corner | Lead when U rises, ps | Lead when U falls, ps | CLK falling to U at VDD/2, ps |
|---|---|---|---|
| tt | 32 to 34 | 40 to 43 | 353 to 390 |
| ss_hot | 40 to 43 | 57 to 61 | 532 to 582 |
| ss_cold | 35 to 38 | 54 to 57 | 552 to 596 |
| ff_cold | 25 to 27 | 28 to 31 | 244 to 272 |

The lead is longer when U falls, by about 4 ps at ff_cold to 19 ps at ss_cold. The first cut
reached 28 to 29 and 33 to 35 ps at tt (39 to 41 and 52 to 54 ps at ss_cold) with a
22-transistor latch (clocked keepers and a half-size cross-coupled pair between the outputs).
Before that, U came through two inverters and UB through one, and at tt U crossed VDD/2 37 ps
after UB when it rose and 68 ps after UB when it fell, a break in one direction and an overlap
in the other.

The direct-path selects P and PB are the held nodes of an `rt_hold` written from the
comparators' own true and complement outputs, because each drives only two 2 µm switches. With
no output inverter they move 50 to 210 ps ahead of the DAC selects. When P falls, PB crosses
VDD/2 7 to 34 ps after it, and when P rises the two cross within 8 ps of each other, so a
direct-path unit lets go of its nodes for at most a few tens of picoseconds, which the 1.4 ns
pole of q smooths out. DOUT is one inverter after PB.

The three main units are rotated by data-weighted averaging. A two-bit pointer S names the
first unit to use. With N ones in the code, unit j is selected when (j - S) mod 3 < N, and the
pointer then moves to (S + N) mod 3. The pointer flops change on the rising edge, so the
rotation network is steady while the unit latches are open. There is no reset pin, so the
unused pointer state 3 behaves like state 0 and leads back into the rotation.

The block holds 178 transistors, against 308 in the first cut, in which all ten latches were
the 22-transistor latch. At tt, `mod_dc_fast` took 10.8 CPU-minutes against 12.5 with the
first-cut latch, both on a shared machine, and `clocking_tb` takes 46 CPU-s for its two
transients, where the first cut's single transient took 37 CPU-s.

| Part | First cut | Now |
|---|---|---|
| Clock drive (CLKB, CLKD, CLKQ) | 6 | 6 |
| RATE and TRIM buffers | 16 | 16 |
| Retiming of DOUT and the direct-path selects | 72 | 30 |
| DWA pointer flops | 88 | 24 |
| Pointer decode, N mod 3, next pointer and rotation | 60 | 60 |
| DAC select latches and their input inverters | 66 | 42 |
| Total | 308 | 178 |

### Testbench

`clocking_tb` feeds 24 codes from PWL sources through 100 Ω with 0.2 ns edges, once with the
decision 1.1 ns and once 2.35 ns after the rising edge, which are the ends of the comparators'
decision time. It reads the pointer from the first cycle and checks every DAC select, its
complement and DOUT twice a cycle, 15 ns after the falling edge and again 1.25 ns before the
next one, 864 checks in all. The second check fails when a latch lets the next decision through
before it closes, so the early decision tests the hold margin and the late one the settling of
the rotation before the falling edge. Copies of the bench with earlier decisions fail at 0.1 ns
after the edge at tt, ss_hot and ss_cold and pass at 0.2 ns, and at ff_cold pass at 0.1 ns, so
the hold margin is about 0.9 ns. The first-cut latch failed at 0.2 ns at ss_cold. The bench
also finds no failure at the crossings ff_hot_low, ss_bcs_cold and ff_wcs_hot (`signoff sim -j
2 benches/crossings.toml clocking_tb --corner ff_hot_low,ss_bcs_cold,ff_wcs_hot --samples 0`).

## Loop delay

The loop coefficients are designed for a total delay of 0.52 Ts, and what is left
uncompensated must stay within ±0.02 Ts. The modulator benches print two figures.
`loop_delay_ts` runs from the rising CLK edge to the DAC select of unit 0 crossing VDD/2,
which is the half period plus the latch and driver. `loop_delay_q_ts` runs to 50% of the step
of q = QP - QN that the direct path makes, so it also counts the adder pole. It is averaged
over the decoded cycles in which the code fell, with the filter's share α (YN - YP) taken out
of q. Cycles in which the code rose are left out because the comparators' reset kick lands on
q at the same time. With the first-cut comparator, q dips by up to 120 mV for about a
nanosecond after the falling edge in cycles decided at code 3, more than twice the 53 mV step.

The table gives both figures from short runs of the modulator deck, with the network, DAC and
adder for 0.52 Ts, the first-cut retiming latch, comparator and ladder, and the core from its
schematic. A short run is `mod_dc_fast.sp` or `mod_dc_slow.sp` with `settle=40 cycles=20`
(4 or 5 falling steps at half-scale DC input), and it runs as `signoff sim CONFIG short_fast
--corner CORNER` (`short_slow` at 8 MS/s). CONFIG is a copy of `signoff/zebdualrate.toml` whose
cells are ota, rcnet, dac, adder, ladder, comparator, bias and clocking, all from their
schematics.

| Corner, rate | `loop_delay_ts` | `loop_delay_q_ts` | Residual against 0.52 |
|---|---|---|---|
| tt, 16 MS/s | 0.508 | 0.520 | 0.000 |
| ss_hot, 16 MS/s | 0.512 | 0.524 | +0.004 |
| ss_cold, 16 MS/s | 0.512 | 0.524 | +0.004 |
| ff_cold, 16 MS/s | 0.505 | 0.516 | -0.004 |
| tt, 8 MS/s | 0.504 | 0.510 | -0.010 |
| ss_hot, 8 MS/s | 0.506 | 0.512 | -0.008 |
| ss_cold, 8 MS/s | 0.506 | 0.512 | -0.008 |
| ff_cold, 8 MS/s | 0.503 | 0.508 | -0.012 |

The delay in periods is shorter in the slow rate, because the latch, driver and adder take
about the same time in nanoseconds. Every residual is within ±0.012 Ts. The direct-path step
on q is 51 to 52 mV at 16 MS/s and 53 mV at 8 MS/s. With the coefficients for 0.53 Ts the
same runs gave delays within 0.001 Ts of these (ss_cold at 8 MS/s was not run), and against
0.53 the slow rate was 0.018 to 0.022 Ts short, so ff_cold at 8 MS/s missed the budget.

With the lean latches the whole-modulator DC decks (extracted core, revised comparator, 256
decoded cycles) gave the figures below, from `signoff sim -j 2 signoff/zebdualrate.toml
mod_dc_fast --corner CORNER` (`mod_dc_slow` at 8 MS/s). The last row is the same deck on a copy
with the first-cut latch. At tt the lean latches shorten the delay by 0.001 Ts to the DAC
select and by 0.002 Ts to q, because the DAC selects move about 70 ps earlier and the
direct-path selects, which no longer have an output inverter, 90 to 140 ps earlier. The 8 MS/s
deck was not run at ss_hot and ss_cold.

| Corner, rate | `loop_delay_ts` | `loop_delay_q_ts` | DC error, % FS | Supply current, mA |
|---|---|---|---|---|
| tt, 16 MS/s | 0.507 | 0.518 | 0.26 | 0.315 |
| ss_hot, 16 MS/s | 0.511 | 0.520 | 0.26 | 0.348 |
| ss_cold, 16 MS/s | 0.510 | 0.519 | 0.26 | 0.188 |
| ff_cold, 16 MS/s | 0.505 | 0.515 | 0.00 | 0.317 |
| tt, 8 MS/s | 0.504 | 0.509 | 0.26 | 0.179 |
| ff_cold, 8 MS/s | 0.502 | 0.508 | 0.52 | 0.179 |
| tt, 16 MS/s, first-cut latch | 0.508 | 0.520 | 0.26 | 0.317 |

The first-cut adder, with every resistor twice as long, was run the same way at tt and ss_hot
at 16 MS/s, with the 2 ns step limit that the deck had then and an earlier state of the
retiming latch. It gave 0.538 and 0.542 Ts to the 50% point, and there the 50% point
understates the delay, because the 4 ns pole has a long tail. The area above its normalised
step, which is the delay that a pole adds at low frequency, was 0.552 Ts at tt and 0.557 Ts at
ss_hot, outside the budget. With the 1.4 ns pole the two measures differ by at most 0.003 Ts.

## Trim code

The benches compute the code from the corner's rppd sheet resistance and MIM density, which
the kit gives at 27 C, as a production trim from wafer data would:
`code = round(16 / (r c) - 13)`, clipped to 0 to 7. The code is 3 at tt, 0 at the ss corners
and 7 at ff_cold, and a part keeps it at every temperature.
