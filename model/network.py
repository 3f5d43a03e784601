"""Loop-filter coefficients and the single-amplifier RC network that realises them."""

import re
from pathlib import Path

import sympy

# design point: total loop delay to the quantizer input in periods, and the filter scale g
DESIGN_DELAY = 0.52
FILTER_SCALE = 0.35


# delay compensation for NRZ feedback and NTF (1 - 1/z)^2
def coefficients(delay):
    """a1, a2 and the direct path k0 for a total loop delay in periods (0 < delay < 1)."""
    if not 0 < delay < 1:
        raise ValueError("loop delay must lie between 0 and 1 period")
    return 1.0, 1.5 + delay, delay ** 2 / 2 + 1.5 * delay


def ratios(a1, a2, parasitic=0.0):
    """n2 (input and DAC legs) and k (shunt from node a to the differential ground) for a1', a2'.

    parasitic is Cp/C, the capacitance from node a to ground against one integrating capacitor.
    """
    n2 = (3 + parasitic) / a2
    shunt_conductance = a1 * n2 - 2 / n2
    if shunt_conductance <= 0:
        raise ValueError("a1' n2^2 <= 2 has no passive shunt")
    return n2, 1 / shunt_conductance


def realised(n2, k, parasitic=0.0):
    """a1' and a2' of a network with legs n2 R, shunt k R and Cp = parasitic C on node a."""
    return (2 / n2 + 1 / k) / n2, (3 + parasitic) / n2


def admittances():
    """y12 and y32 of one side: port 1 the input, port 2 the summing node, port 3 the OTA output.

    Both are short-circuit transfer admittances: the current into port 2 from a unit voltage at
    port 1 (or 3) with the other two ports at ground. Elements: n2 R from 1 to 2 and from 1 to a,
    the DAC legs n2 R from 2 and from a to ground (the reference is an AC ground), C1 from 2 to a,
    C2 from a to 3, k R and Cp from a to ground.
    """
    s, r, c, cp, k, n2 = sympy.symbols("s R C C_p k n2", positive=True)
    va = sympy.Symbol("v_a")

    def current_into_port2(v1, v3):
        node_a = sympy.Eq(
            (v1 - va) / (n2 * r) - va / (n2 * r) - va / (k * r)
            + (0 - va) * s * c + (v3 - va) * s * c - va * s * cp,
            0,
        )
        a = sympy.solve(node_a, va)[0]
        return sympy.simplify(v1 / (n2 * r) + a * s * c)

    return current_into_port2(1, 0), current_into_port2(0, 1), (s, r, c, cp, k, n2)


def transfer():
    """V3/V1 with the OTA holding port 2 at ground and drawing no current: -y12/y32."""
    y12, y32, symbols = admittances()
    return sympy.simplify(-y12 / y32), symbols


# kit devices at typical, as the rppd and cap_cmim subcircuits compute them
RPPD_SHEET = 260.0          # ohm per square
RPPD_WIDTH_GROWTH = 0.012   # um, 0.006 in the subcircuit and 0.006 in the model
RPPD_HEAD = 35.0            # ohm um at each end
RPPD_HEAD_LENGTH = 0.86     # um
RPPD_AREA_CAP = 90e-18      # F per um^2
RPPD_PERIMETER_CAP = 25e-18  # F per um
RPPD_KAPPA = 1.85           # squares of a bend's corner, as 2/kappa
RPPD_SPACE = 0.18           # um between stripes, the subcircuit's default
MIM_AREA_CAP = 1.5e-15      # F per um^2
MIM_PERIMETER_CAP = 40e-18  # F per um


def rppd_model_length(w, l, bends=0, space=RPPD_SPACE):
    """Length in um that the rppd subcircuit simulates for b bends of stripes l long."""
    return (bends + 1) * l + (2 / RPPD_KAPPA * (w + RPPD_WIDTH_GROWTH / 2) + space) * bends


def rppd_resistance(w, l, bends=0, space=RPPD_SPACE):
    """Resistance of an rppd, w and the stripe length l in um."""
    length = rppd_model_length(w, l, bends, space)
    return RPPD_SHEET * length / (w + RPPD_WIDTH_GROWTH) + 2 * RPPD_HEAD / w


def rppd_end_capacitance(w, l, bends=0, space=RPPD_SPACE):
    """Capacitance to the substrate at each end of an rppd, w and the stripe length l in um."""
    length = rppd_model_length(w, l, bends, space)
    area = 0.5 * (length + RPPD_HEAD_LENGTH) * w
    perimeter = length + RPPD_HEAD_LENGTH + w
    return RPPD_AREA_CAP * area + RPPD_PERIMETER_CAP * perimeter


def mim_capacitance(w, l):
    return MIM_AREA_CAP * w * l + MIM_PERIMETER_CAP * 2 * (w + l)


def rppd_length(w, resistance, grid=0.005):
    """Length in um of an unbent rppd of the given resistance, on the 5 nm grid."""
    length = (resistance - 2 * RPPD_HEAD / w) * (w + RPPD_WIDTH_GROWTH) / RPPD_SHEET
    return round(round(length / grid) * grid, 3)


# netlist reading
_DEVICE = re.compile(r"^(X\w+)\s+(.*?)\s+(rppd|cap_cmim)\s+(.*)$", re.M)


def _devices(text):
    found = {}
    for name, nodes, model, params in _DEVICE.findall(text):
        values = dict(re.findall(r"(\w+)=([\d.]+)u?", params))
        found[name] = (nodes.split(), model, {key: float(value) for key, value in values.items()})
    return found


def _shape(params):
    """w, l, bends and stripe space of an rppd instance."""
    return params["w"], params["l"], params.get("b", 0), params.get("ps", RPPD_SPACE)


def _subckt(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError(f"subcircuit {name} not found")
    return match[0]


# Node a also carries switch junctions and the nodes of the unused bank and trim units. This
# share is taken from network_ac at tt (Cp from a2', less the rppd ends) for each rate.
NODE_A_SWITCHES = {"fast": 277e-15, "slow": 332e-15}

# network units at typical
CAP_UNIT_SIDE = 11.36   # um, Cu = 0.195 pF
BASE_UNITS = 16         # C at code 3
UNIT_WIDTH = 1.0        # um, input and DAC units and the shunt
UNITS_PER_LEG = 3


def centred_network(a1, a2, period=62.5e-9, switches=NODE_A_SWITCHES, iterations=20):
    """n2 and k that put a2' of the two rates equally far either side of a2.

    Cp is the rppd ends on node a (three input units, three DAC units and the shunt, all of
    which grow with n2) plus the switch share of each rate, and the slow bank doubles C.
    Returns n2, k, the mean Cp/C of the two rates and the unit and shunt lengths in um.
    """
    capacitance = BASE_UNITS * mim_capacitance(CAP_UNIT_SIDE, CAP_UNIT_SIDE)
    resistance = period / capacitance
    n2, k = ratios(a1, a2)
    for _ in range(iterations):
        unit = rppd_length(UNIT_WIDTH, UNITS_PER_LEG * n2 * resistance)
        shunt = rppd_length(UNIT_WIDTH, 2 * k * resistance)
        ends = 2 * UNITS_PER_LEG * rppd_end_capacitance(UNIT_WIDTH, unit)
        ends += rppd_end_capacitance(UNIT_WIDTH, shunt)
        parasitic = ((ends + switches["fast"]) / capacitance
                     + (ends + switches["slow"]) / (2 * capacitance)) / 2
        n2, k = ratios(a1, a2, parasitic)
    unit = rppd_length(UNIT_WIDTH, UNITS_PER_LEG * n2 * resistance)
    shunt = rppd_length(UNIT_WIDTH, 2 * k * resistance)
    return n2, k, parasitic, unit, shunt


# Adder: 0.5 um rppd, 19.5k from y, a shunt to VSS and three direct-path units. alpha is held
# at the 10k adder's 0.51375 when k0 moves, so the node and the thresholds at y stay put.
ADDER_WIDTH = 0.5
ADDER_FROM_Y = 38.11    # um
ADDER_ALPHA = 0.51375


def adder_gains(from_y, shunt, unit, w=ADDER_WIDTH):
    """alpha, beta/alpha and the node resistance of the adder, lengths in um."""
    conductances = (1 / rppd_resistance(w, from_y), 1 / rppd_resistance(w, shunt),
                    UNITS_PER_LEG / rppd_resistance(w, unit))
    total = sum(conductances)
    return conductances[0] / total, conductances[2] / conductances[0], 1 / total


def adder_lengths(direct, alpha=ADDER_ALPHA, from_y=ADDER_FROM_Y, w=ADDER_WIDTH):
    """Direct-path unit and shunt lengths in um for beta/alpha = g k0 at a given alpha."""
    from_y_conductance = 1 / rppd_resistance(w, from_y)
    unit = UNITS_PER_LEG / (direct * from_y_conductance)
    shunt = 1 / (from_y_conductance / alpha - from_y_conductance - UNITS_PER_LEG / unit)
    return rppd_length(w, unit), rppd_length(w, shunt)


def design(delay=DESIGN_DELAY, scale=FILTER_SCALE):
    """Every coefficient and unit length of the loop for one design delay."""
    a1, a2, k0 = coefficients(delay)
    n2, k, parasitic, unit, shunt = centred_network(scale * a1, scale * a2)
    direct_unit, adder_shunt = adder_lengths(scale * k0)
    return {
        "a1": a1, "a2": a2, "k0": k0,
        "a1_prime": scale * a1, "a2_prime": scale * a2,
        "n2": n2, "k": k, "parasitic": parasitic,
        "unit_length": unit, "shunt_length": shunt,
        "direct_unit_length": direct_unit, "adder_shunt_length": adder_shunt,
    }


def netlist_network(rcnet_text, dac_text, period=62.5e-9, base_units=16):
    """Element values of one side read from the rcnet and dac netlists, at typical.

    Returns a dict with the input leg, DAC leg and shunt to the differential ground (ohm),
    C at the nominal trim (F), R = Ts/C, and the rppd end capacitance on node a (F).
    """
    net = _devices(_subckt(rcnet_text, "rcnet"))
    units = _devices(_subckt(rcnet_text, "capunits"))
    leg = _devices(_subckt(dac_text, "dacleg"))
    dac = _subckt(dac_text, "dac")

    def parallel(values):
        return 1 / sum(1 / value for value in values)

    inputs_a = [d for d in net.values() if d[1] == "rppd" and d[0][:2] == ["VINP", "AP"]]
    inputs_g = [d for d in net.values() if d[1] == "rppd" and d[0][:2] == ["VINP", "GP"]]
    shunts = [d for d in net.values() if d[1] == "rppd" and sorted(d[0][:2]) == ["AN", "AP"]]
    if not inputs_a or not inputs_g or len(shunts) != 1:
        raise ValueError("rcnet: input legs or the inner shunt not found")
    input_a = parallel([rppd_resistance(*_shape(p)) for _, _, p in inputs_a])
    input_g = parallel([rppd_resistance(*_shape(p)) for _, _, p in inputs_g])
    shunt = shunts[0][2]

    # every dacleg puts one of its two resistors on each node it serves
    unit = leg["XRREF"][2]
    if leg["XRSS"][2] != unit:
        raise ValueError("dac: the VREF and VSS resistors of a unit differ")
    legs_a = len(re.findall(r"^X\w+ .* AP AN VSS dacleg", dac, re.M))
    legs_g = len(re.findall(r"^X\w+ .* GP GN VSS dacleg", dac, re.M))
    if not legs_a or not legs_g:
        raise ValueError("dac: no legs on the network nodes")
    dac_a = rppd_resistance(*_shape(unit)) / legs_a
    dac_g = rppd_resistance(*_shape(unit)) / legs_g

    cu = mim_capacitance(units["XCT0"][2]["w"], units["XCT0"][2]["l"])
    capacitance = base_units * cu
    resistance = period / capacitance

    ends = sum(rppd_end_capacitance(*_shape(p)) for _, _, p in inputs_a)
    ends += legs_a * rppd_end_capacitance(*_shape(unit))
    ends += rppd_end_capacitance(*_shape(shunt))
    return {
        "input_g": input_g,
        "input_a": input_a,
        "dac_g": dac_g,
        "dac_a": dac_a,
        # the shunt runs between the two a nodes, so half of it goes to the differential ground
        "shunt": rppd_resistance(*_shape(shunt)) / 2,
        "capacitance": capacitance,
        "resistance": resistance,
        "node_a_ends": ends,
    }


def netlist_coefficients(values, rate="fast", parasitic_capacitance=None):
    """a1', a2' and Cp/C of the netlist's network in one rate (the slow bank doubles C).

    Cp defaults to the rppd ends read from the netlist plus the switch share of the rate.
    """
    if parasitic_capacitance is None:
        parasitic_capacitance = values["node_a_ends"] + NODE_A_SWITCHES[rate]
    capacitance = values["capacitance"] * (2 if rate == "slow" else 1)
    parasitic = parasitic_capacitance / capacitance
    n2 = values["input_a"] / values["resistance"]
    k = values["shunt"] / values["resistance"]
    a1, a2 = realised(n2, k, parasitic)
    return a1, a2, parasitic


def main():
    root = Path(__file__).resolve().parents[1]
    target = design()
    print(f"design for {DESIGN_DELAY} Ts: a2 = {target['a2']:.3f}, k0 = {target['k0']:.4f}, "
          f"n2 = {target['n2']:.4f}, k = {target['k']:.4f}, mean Cp/C = {target['parasitic']:.3f}")
    print(f"units: rppd 1u x {target['unit_length']:g}u, shunt 1u x {target['shunt_length']:g}u, "
          f"direct path 0.5u x {target['direct_unit_length']:g}u, adder shunt 0.5u x {target['adder_shunt_length']:g}u")
    values = netlist_network((root / "circuits" / "rcnet.spice").read_text(),
                             (root / "circuits" / "dac.spice").read_text())
    print(f"rppd ends on node a: {values['node_a_ends'] * 1e15:.0f} fF")
    for rate in ("fast", "slow"):
        a1, a2, parasitic = netlist_coefficients(values, rate)
        print(f"{rate}: Cp/C = {parasitic:.3f}, a1' = {a1:.3f}, a2' = {a2:.3f}")


if __name__ == "__main__":
    main()
