# Loop filter network

The loop filter is one OTA inside a passive RC network. Each side of the network has
two nodes besides the input: the summing node `g`, which the OTA holds at virtual ground,
and an inner node `a`. The elements of one side are

| Element | Between | Value |
|---|---|---|
| Input resistor | input and `g` | n2 R |
| Input resistor | input and `a` | n2 R |
| DAC leg | DAC and `g` | n2 R, three units |
| DAC leg | DAC and `a` | n2 R, three units |
| C1 | `g` and `a` | C |
| C2 | `a` and the OTA output `y` | C |
| Shunt | `a` and the differential ground | k R (2 k R between the two `a` nodes) |
| Cp | `a` and ground | resistor ends, switch junctions and wiring |

The input and the DAC see the same resistors, so the filter acts on their difference and
the network only has to realise the loop filter of a CIFB modulator,

    T(s) = -(a1 + a2 s Ts) / (s Ts)^2,   with RC = Ts.

## Short-circuit admittances

We treat one side as a three-port: port 1 the input, port 2 the summing node and port 3
the OTA output. The DAC legs end on VREF or VSS through a conducting switch, so for the
transfer they are n2 R to AC ground, on `g` and on `a` alike. Node `a` therefore sums

    Ya = 2 G2 + Gk + 2 sC + sCp,   with G2 = 1/(n2 R) and Gk = 1/(k R).

With ports 2 and 3 grounded and 1 V on port 1, node `a` sits at `G2 / Ya` and the current
into port 2 is

    y12 = G2 + sC G2 / Ya

With ports 1 and 2 grounded and 1 V on port 3,

    y32 = (sC)^2 / Ya

The OTA draws no current and holds port 2 at ground, so `y12 V1 + y32 V3 = 0` and

    V3/V1 = -y12/y32 = -(2/n2 + 1/k + (3 + Cp/C) sRC) / (n2 (sRC)^2)

This is T(s) with

    a1 = (2/n2 + 1/k)/n2,   a2 = (3 + Cp/C)/n2,

which inverts to `n2 = (3 + Cp/C)/a2` and `1/k = a1 n2 - 2/n2`. Without Cp, k can also be
written as `k = n1 n2/(n2 - n1)` with `n1 = 3 a2/(9 a1 - a2^2)`, because k R in parallel
with the DAC leg n2 R is the n1 R that a network without DAC legs would need. The algebra
is checked symbolically in `tests/test_network.py`.

The first cut of this derivation left out the DAC leg on node `a`. It sized the shunt as
n1 R (32.2 kΩ between the inner nodes), which realised a1' = 0.406 instead of 0.350.

## Coefficients

Excess loop delay is compensated for NRZ feedback after Radjen, "Continuous-Time ΔΣ
Modulators for Ultra-Low-Power Radios", chapter 5.2.1: with the total delay τd in periods,
`a1 = 1`, `a2 = 1.5 + τd` and a direct path `k0 = τd²/2 + 1.5 τd` summed at the quantizer.
We build for τd = 0.52, so a2 = 2.02 and k0 = 0.915. The built loop has 0.516 to 0.524 Ts
of delay to the quantizer input at 16 MS/s and 0.508 to 0.512 Ts at 8 MS/s (Feedback,
quantizer and retiming, Loop delay), and 0.52 leaves both rates inside the ±0.02 Ts budget.
The filter output is scaled by g = 0.35 to keep the OTA swing small, which gives

| Quantity | Value |
|---|---|
| a1' = g a1 | 0.350 |
| a2' = g a2 | 0.707 |
| n2 | 4.497 |
| k | 0.886 |
| R | 20 kΩ |
| n2 R | 89.9 kΩ (three 269.7 kΩ units, rppd 1 µm by 1049.41 µm) |
| 2 k R | 35.4 kΩ between the inner nodes (rppd 1 µm by 137.575 µm) |
| C at code 3, 16 MS/s | 16 Cu = 3.13 pF |

n2 is chosen with the capacitance on node `a` counted, as the next section explains, and k then
follows from a1'. The quantizer sees `q = α (y - g k0 v)`. With α = 0.514 its thresholds of
±(2/3) of full scale at the filter output land at ±0.06 V differential.

`python3 -m model.network` derives every number of this section and the adder's unit lengths
from the design delay (`design()` in `model/network.py`), and `tests/test_network.py` checks
the rcnet, dac and adder netlists against it. Lengths are rounded to the 5 nm grid.

## Capacitance on the inner node

The rppd model puts the capacitance of each resistor at its two ends,
`90 aF/µm² × (l + 0.86 µm) w/2 + 25 aF/µm × (l + 0.86 µm + w)` per end, and node `a`
carries one end of each of its three input units, of the three DAC units that are switched
onto it and of the shunt. The rest is the junctions of the DAC and bank switches and the
nodes of the bank and trim units that are switched off, which hang on node `a` through their
large capacitors. We take that share from `network_ac` at tt, as Cp less the resistor ends.

| Part on node `a` | 16 MS/s | 8 MS/s |
|---|---|---|
| 3 input units, 1 µm by 1049.41 µm | 221 fF | 221 fF |
| 3 DAC units, 1 µm by 1049.41 µm | 221 fF | 221 fF |
| Shunt, 1 µm by 137.575 µm | 10 fF | 10 fF |
| Switches and unused units | 277 fF | 332 fF |
| Cp | 0.73 pF | 0.78 pF |
| Cp/C | 0.233 | 0.125 |

Cp raises a2' and leaves a1' alone. Because the slow bank doubles C, it raises a2' less in
the slow rate, so one n2 can't be right for both rates. We centre a2' between them with the
mean Cp/C,

    n2 = (3 + 0.179)/0.707 = 4.497,

which gives a2' = 0.719 (+1.7%) at 16 MS/s and 0.695 (-1.7%) at 8 MS/s. The resistor ends grow
with n2, so `model/network.py` repeats the sizing until n2 settles. The network for 0.53 Ts had
n2 = 4.223 (986 µm units) with Cp left out, and `network_ac` read a2' 7.4% (fast) and 3.9%
(slow) above its design value of 0.711.

## Measured coefficients

`network_ac` measures the coefficients of the built network at every corner, in both rates,
with the corner's trim code. It holds the summing nodes at 0.25 V and the OTA outputs at
0.5 V with ideal sources, drives the input and then the outputs with AC, and forms
T = -y12/y32 from the currents of the summing-node sources. At 1 MHz in the fast rate and
0.5 MHz in the slow rate ω Ts = 0.393, and

    a1' = Re(T) (ω Ts)^2,   a2' = Im(T) ω Ts.

The deck also measures one resistor unit and one capacitor unit of the corner and prints the
coefficients with RC set back to Ts (`a1_prime_exact_rc`, `a2_prime_exact_rc`).

The figures below are from `signoff sim signoff/zebdualrate.toml network_ac --corner CORNER
--at rate=0,1`, run at each of the four corners.

| Corner | Code | RC/Ts | a1', 16 MS/s | a2', 16 MS/s | a1', 8 MS/s | a2', 8 MS/s |
|---|---|---|---|---|---|---|
| tt | 3 | 1.000 | 0.350 | 0.719 | 0.350 | 0.695 |
| ss_hot | 0 | 1.003 | 0.348 | 0.720 | 0.348 | 0.694 |
| ss_cold | 0 | 0.973 | 0.370 | 0.742 | 0.370 | 0.716 |
| ff_cold | 7 | 1.004 | 0.347 | 0.712 | 0.347 | 0.691 |

At tt the bench reads what the derivation predicts, to the third digit. With RC set back to Ts,
a1' is 0.350 at every corner and a2' is 0.714 to 0.722 in the fast rate and 0.693 to 0.696 in
the slow rate, so the spread comes from the RC that the trim leaves. With the 32.2 kΩ shunt of
the first cut (on the 986 µm units) the same bench read a1' = 0.406 at tt.

## Limits of the network rows

The budget for RC after trim is ±5% of Ts, over temperature too (the 3-bit step leaves up to
+5.8% at 125 C near the short-RC end, which is open as `trim_step` in `signoff/pending`).
The coefficients seen by the loop go with Ts/RC, so a1' moves as (Ts/RC)² and a2' as Ts/RC.
At RC = Ts the built network gives a1' = 0.350 and, with its Cp, a2' = 0.693 to 0.696 in the
slow rate and 0.714 to 0.722 in the fast rate over the corners (the table above). The Cp share
puts the two rates 3.4% apart, and the rows take the ±5% of RC around that span:

| Row | Figure | Minimum | Maximum |
|---|---|---|---|
| network_a1 | `network_ac.a1_prime` | 0.350/1.05² = 0.317 | 0.350/0.95² = 0.388 |
| network_a2 | `network_ac.a2_prime` | 0.693/1.05 = 0.660 | 0.722/0.95 = 0.760 |

Both rows are judged at every corner in both rates. The a2 row moved down with the design
value, from 0.702 to 0.806 for the 0.53 Ts network, and is about as wide as it was. A shunt
sized without the DAC leg on node `a` (29.6 kΩ at this n2) fails the a1 row: `network_ac` at tt
on a copy of the network with that shunt reads a1' = 0.399 in both rates. By the derivation, a
network whose Cp doubles gives a2' = 0.771 at RC = Ts in the fast rate, above the a2 row, and
the 0.53 Ts network read 0.763 at tt, also above it.

## Time-constant trim

C1 and C2 are each 13 base units of Cu plus trim units of 1, 2 and 4 Cu, and the slow rate
adds an equal bank behind a switch. With Cu = Ts/(16 R), code 3 is nominal and the code
range covers RC from 0.81 to 1.25 of Ts in steps of 1/16. The code is chosen from the
wafer's sheet resistance and MIM density at room temperature,

    code = round(16 / (r c) - 13),   clipped to 0..7,

where r and c are the rppd sheet resistance and MIM density relative to typical. A part
keeps its code over temperature, so the benches take the same code at every temperature of
a process corner.
