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
| Shunt | `a` and the differential ground | n1 R (2 n1 R between the two `a` nodes) |

The input and the DAC see the same resistors, so the filter acts on their difference and
the network only has to realise the loop filter of a CIFB modulator,

    T(s) = -(a1 + a2 s Ts) / (s Ts)^2,   with RC = Ts.

## Short-circuit admittances

We treat one side as a three-port: port 1 the input, port 2 the summing node and port 3
the OTA output. With ports 2 and 3 grounded and 1 V on port 1, node `a` sits at
`G2 / (G2 + 2 sC + Gs)`, where `G2 = 1/(n2 R)` and `Gs = 1/(n1 R)`, and the current into
port 2 is

    y12 = 1/(n2 R) + sC / (n2 R (2 sC + 1/(n2 R) + 1/(n1 R)))

With ports 1 and 2 grounded and 1 V on port 3,

    y32 = (sC)^2 / (2 sC + 1/(n2 R) + 1/(n1 R))

The OTA draws no current and holds port 2 at ground, so `y12 V1 + y32 V3 = 0` and

    V3/V1 = -y12/y32 = -(3 sRC + 1/n2 + 1/n1) / (n2 (sRC)^2)

This is T(s) with

    a2 = 3/n2,   a1 = (1/n1 + 1/n2)/n2,

which inverts to `n2 = 3/a2` and `n1 = 3 a2 / (9 a1 - a2^2)`. The algebra is checked
symbolically in `tests/test_network.py`, together with the netlist's resistor ratio.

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
| n1 | 0.806 |
| R | 20 kΩ |
| n2 R | 84.5 kΩ (three 253.4 kΩ units) |
| 2 n1 R | 32.2 kΩ between the inner nodes |
| C at code 3, 16 MS/s | 16 Cu = 3.12 pF |

Note that a shunt of 2R between the inner nodes (k = 1) would give a1' = 0.293, about 16%
low. The shunt is set from n1 directly.

The quantizer sees `q = α (y - g k0 v)`. With α = 0.514 its thresholds of ±(2/3) of full
scale at the filter output land at ±0.06 V differential.

## Time-constant trim

C1 and C2 are each 13 base units of Cu plus trim units of 1, 2 and 4 Cu, and the slow rate
adds an equal bank behind a switch. With Cu = Ts/(16 R), code 3 is nominal and the code
range covers RC from 0.81 to 1.25 of Ts in steps of 1/16. The code is chosen from the
wafer's sheet resistance and MIM density at room temperature,

    code = round(16 / (r c) - 13),   clipped to 0..7,

where r and c are the rppd sheet resistance and MIM density relative to typical. A part
keeps its code over temperature, so the benches take the same code at every temperature of
a process corner.
