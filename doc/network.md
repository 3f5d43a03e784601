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
We build for τd = 0.53, so a2 = 2.03 and k0 = 0.935. The filter output is scaled by
g = 0.35 to keep the OTA swing small, which gives

| Quantity | Value |
|---|---|
| a1' = g a1 | 0.350 |
| a2' = g a2 | 0.711 |
| n2 | 4.223 |
| k | 0.996 |
| R | 20 kΩ |
| n2 R | 84.5 kΩ (three 253.4 kΩ units) |
| 2 k R | 40 kΩ between the inner nodes (rppd 1 µm by 155 µm) |
| C at code 3, 16 MS/s | 16 Cu = 3.13 pF |

The quantizer sees `q = α (y - g k0 v)`. With α = 0.514 its thresholds of ±(2/3) of full
scale at the filter output land at ±0.06 V differential.

## Capacitance on the inner node

The table above takes Cp = 0. The rppd model puts the capacitance of each resistor at its two
ends, `90 aF/µm² × (l + 0.86 µm) w/2 + 25 aF/µm × (l + 0.86 µm + w)` per end, and node `a`
carries one end of each of its three input units, of the three DAC units that are switched
onto it and of the shunt. The rest is the junctions of the DAC and bank switches and the
nodes of the bank and trim units that are switched off, which hang on node `a` through their
large capacitors. We take that share from `network_ac` at tt, as Cp less the resistor ends.

| Part on node `a` | 16 MS/s | 8 MS/s |
|---|---|---|
| 3 input units, 1 µm by 986 µm | 207 fF | 207 fF |
| 3 DAC units, 1 µm by 986 µm | 207 fF | 207 fF |
| Shunt, 1 µm by 155 µm | 11 fF | 11 fF |
| Switches and unused units | 277 fF | 332 fF |
| Cp | 0.70 pF | 0.76 pF |
| Cp/C | 0.225 | 0.121 |

Cp raises a2' to 0.763 (+7.4%) in the fast rate and to 0.739 (+3.9%) in the slow rate, where
the slow bank doubles C, and leaves a1' alone. `python3 -m model.network` prints these
figures from the netlists.

This excess is not taken out yet. Legs of n2 = 4.474 (units of 268.3 kΩ, 1 µm by 1044 µm) with
a shunt of 2kR = 35.7 kΩ (1 µm by 139 µm) would centre a2' between the rates, at 0.722 in the
fast rate and 0.699 in the slow rate, with a1' kept at 0.350.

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
--at rate=0,1`.

| Corner | Code | RC/Ts | a1', 16 MS/s | a2', 16 MS/s | a1', 8 MS/s | a2', 8 MS/s |
|---|---|---|---|---|---|---|
| tt | 3 | 1.000 | 0.349 | 0.763 | 0.349 | 0.739 |
| ss_hot | 0 | 1.003 | 0.347 | 0.764 | 0.347 | 0.738 |
| ss_cold | 0 | 0.973 | 0.369 | 0.788 | 0.369 | 0.760 |
| ff_cold | 7 | 1.004 | 0.347 | 0.756 | 0.347 | 0.734 |

With RC set back to Ts, a1' is 0.349 at every corner and a2' is 0.759 to 0.766 in the fast
rate and 0.737 to 0.740 in the slow rate, so the network follows the derivation and the
spread comes from the RC that the trim leaves. With the 32.2 kΩ shunt of the first cut the same bench reads
a1' = 0.406 at tt.

## Limits of the network rows

The budget for RC after trim is ±5% of Ts, over temperature too (the 3-bit step leaves up to
+5.8% at 125 C near the short-RC end, which is open as `trim_step` in `signoff/pending`).
The coefficients seen by the loop go with Ts/RC, so a1' moves as (Ts/RC)² and a2' as Ts/RC.
At RC = Ts the built network gives a1' = 0.349 to 0.350 and, with its Cp, a2' = 0.737 to
0.740 in the slow rate and 0.759 to 0.766 in the fast rate over the corners (the table
above). The rows take the ±5% around these:

| Row | Figure | Minimum | Maximum |
|---|---|---|---|
| network_a1 | `network_ac.a1_prime` | 0.349/1.05² = 0.316 | 0.350/0.95² = 0.388 |
| network_a2 | `network_ac.a2_prime` | 0.737/1.05 = 0.702 | 0.766/0.95 = 0.806 |

Both rows are judged at every corner in both rates. A network that leaves out the DAC leg on
node `a` fails the a1 row, and one whose Cp doubles reads a2' = 0.82 at RC = Ts in the fast
rate, above the a2 row.

## Time-constant trim

C1 and C2 are each 13 base units of Cu plus trim units of 1, 2 and 4 Cu, and the slow rate
adds an equal bank behind a switch. With Cu = Ts/(16 R), code 3 is nominal and the code
range covers RC from 0.81 to 1.25 of Ts in steps of 1/16. The code is chosen from the
wafer's sheet resistance and MIM density at room temperature,

    code = round(16 / (r c) - 13),   clipped to 0..7,

where r and c are the rppd sheet resistance and MIM density relative to typical. A part
keeps its code over temperature, so the benches take the same code at every temperature of
a process corner.
