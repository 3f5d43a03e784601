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
into the inner nodes `a`. Every resistor is 253.4 kΩ (rppd, 1 µm by 986 µm), so three units in
parallel are n2 R, the same as the input resistors. The resistors stay on VREF and VSS all the
time and NMOS switches (4 µm by 0.13 µm) steer their far ends, which sit at the 0.25 V summing
nodes. The switches keep at least 0.8 V of gate drive at 1.08 V, and the load on VREF does
not depend on the code.

`dac_match` holds the summing nodes at VREF/2, turns one unit on at a time and prints the
error of unit 0 against the mean of the three (`unit_error_pct`) and the drop across a
conducting switch as a share of the unit's 0.25 V (`switch_drop_pct`).

## Adder and direct path

The quantizer input is a passive sum on each side: 38.9 kΩ from the OTA output, 62.9 kΩ to
VSS and three direct-path units of 357 kΩ built like the DAC units. This gives

| Quantity | Value |
|---|---|
| α (from y) | 0.514 |
| β (direct path, per volt of DAC output) | 0.168 |
| β/α | 0.327 = g k0 |
| Common mode of q | 0.30 V |
| Node resistance | 20 kΩ |

The node's capacitance (comparator inputs, the direct-path resistors' own capacitance and
the wiring) with the 20 kΩ makes a pole of roughly 1 to 2 ns, which adds to the loop delay.

## Quantizer

The ladder sets taps at 0.33, 0.30 and 0.27 V, and three StrongARM comparators compare
QP - QN with -0.06, 0 and +0.06 V. Their SR latches hold each decision for the rest of the
period. Details are in `comparator.md`.

## Retiming and DWA

The comparators decide shortly after the rising edge and hold until after the next one.
Each bit is retimed by a static latch that is open while CLK is low, so DOUT, the direct-path
selects and the DAC selects all move on the falling edge, half a period after sampling.

The three main units are rotated by data-weighted averaging. A two-bit pointer S names the
first unit to use. With N ones in the code, unit j is selected when (j - S) mod 3 < N, and
the pointer then moves to (S + N) mod 3. The pointer flops change on the rising edge, so the
rotation network is steady while the unit latches are open. There is no reset pin, so the
unused pointer state 3 behaves like state 0 and leads back into the rotation.

`clocking_tb` feeds 24 codes, reads the pointer from the first cycle and checks every DAC
select, its complement and DOUT in every cycle (216 checks).

## Loop delay

`mod_dc_fast` measures the time from the rising CLK edge to the DAC select of unit 0 crossing
VDD/2. In the CI run of commit be928c4 this was 0.507 Ts at tt, 0.511 Ts at ss_hot and
ss_cold, and 0.503 Ts at tt in the slow rate, so the latch and driver add 0.4 to 0.7 ns to
the half period. The adder pole comes on top of this. The loop coefficients are designed for
0.53 Ts in total, and the model will take the measured delay (listed in `signoff/pending`).

## Trim code

The benches compute the code from the corner's rppd sheet resistance and MIM density, which
the kit gives at 27 C, as a production trim from wafer data would:
`code = round(16 / (r c) - 13)`, clipped to 0 to 7. The code is 3 at tt, 0 at the ss corners
and 7 at ff_cold, and a part keeps it at every temperature.
