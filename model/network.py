"""Loop-filter coefficients and the single-amplifier RC network that realises them."""

import sympy

# delay compensation for NRZ feedback and NTF (1 - 1/z)^2
def coefficients(delay):
    """a1, a2 and the direct path k0 for a total loop delay in periods (0 < delay < 1)."""
    if not 0 < delay < 1:
        raise ValueError("loop delay must lie between 0 and 1 period")
    return 1.0, 1.5 + delay, delay ** 2 / 2 + 1.5 * delay


def ratios(a1, a2):
    """n2 (input and DAC legs) and n1 (inner shunt to the differential ground) for the scaled a1, a2."""
    n2 = 3 / a2
    n1 = 3 * a2 / (9 * a1 - a2 ** 2)
    if n1 <= 0:
        raise ValueError("a2^2 >= 9 a1 has no passive shunt")
    return n1, n2


def admittances():
    """y12 and y32 of one side: port 1 the input, port 2 the summing node, port 3 the OTA output.

    Both are short-circuit transfer admittances: the current into port 2 from a unit voltage at
    port 1 (or 3) with the other two ports at ground. Elements: n2 R from 1 to 2 and from 1 to a,
    C1 from 2 to a, C2 from a to 3, and n1 R from a to ground.
    """
    s, r, c, n1, n2 = sympy.symbols("s R C n1 n2", positive=True)
    va = sympy.Symbol("v_a")

    def current_into_port2(v1, v3):
        node_a = sympy.Eq((v1 - va) / (n2 * r) + (0 - va) * s * c + (v3 - va) * s * c - va / (n1 * r), 0)
        a = sympy.solve(node_a, va)[0]
        return sympy.simplify(v1 / (n2 * r) + a * s * c)

    return current_into_port2(1, 0), current_into_port2(0, 1), (s, r, c, n1, n2)


def transfer():
    """V3/V1 with the OTA holding port 2 at ground and drawing no current: -y12/y32."""
    y12, y32, symbols = admittances()
    return sympy.simplify(-y12 / y32), symbols
