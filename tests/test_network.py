from pathlib import Path

import pytest
import sympy

from model import network

ROOT = Path(__file__).resolve().parents[1]
A1, A2 = 0.35, 0.35 * 2.02


def test_coefficients_follow_the_delay_formulas():
    assert network.DESIGN_DELAY == 0.52
    assert network.coefficients(0.52) == pytest.approx((1.0, 2.02, 0.9152))
    assert network.coefficients(0.53) == pytest.approx((1.0, 2.03, 0.935), abs=5e-4)
    assert network.coefficients(0.5) == pytest.approx((1.0, 2.0, 0.875))
    with pytest.raises(ValueError):
        network.coefficients(1.2)


def test_network_realises_cifb_filter():
    h, (s, r, c, cp, k, n2) = network.transfer()
    ts = r * c
    a1 = (2 / n2 + 1 / k) / n2
    a2 = (3 + cp / c) / n2
    expected = -(a1 + a2 * s * ts) / (s * ts) ** 2
    assert sympy.simplify(h - expected) == 0


def test_ratios_give_back_the_scaled_coefficients():
    n2, k = network.ratios(A1, A2)
    assert n2 == pytest.approx(4.2433, rel=1e-3)
    assert k == pytest.approx(0.9864, rel=1e-3)
    h, (s, r, c, cp, ks, n2s) = network.transfer()
    value = h.subs({ks: k, n2s: n2, r: 1, c: 1, cp: 0})
    for point in (0.3j, 2.0j):
        assert complex(value.subs(s, point)) == pytest.approx(-(A1 + A2 * point) / point ** 2, rel=1e-9)


def test_ratios_with_node_capacitance():
    n2, k = network.ratios(A1, A2, parasitic=0.12)
    assert network.realised(n2, k, 0.12) == pytest.approx((A1, A2), rel=1e-12)
    assert n2 == pytest.approx(3.12 / A2)
    with pytest.raises(ValueError):
        network.ratios(0.1, 2.0)


def test_shunt_without_the_dac_leg_misses_a1():
    # sized as n1 R from the admittances that leave out the DAC leg on node a: a1' = 0.406
    n2 = 3 / A2
    n1 = 3 * A2 / (9 * A1 - A2 ** 2)
    a1, a2 = network.realised(n2, n1)
    assert a1 == pytest.approx(0.406, abs=1e-3)
    assert a2 == pytest.approx(A2)


def test_kit_device_formulas():
    # the 269.7k DAC unit and the 17 fF ends of a direct-path resistor
    assert network.rppd_resistance(1, 1049.41) == pytest.approx(269.7e3, rel=1e-3)
    assert network.rppd_length(1, network.rppd_resistance(1, 1049.41)) == 1049.41
    assert network.rppd_end_capacitance(0.5, 359.23) == pytest.approx(17.1e-15, rel=1e-2)
    assert network.mim_capacitance(11.36, 11.36) == pytest.approx(0.1954e-12, rel=1e-3)


def test_design_centres_a2_between_the_rates():
    design = network.design()
    assert design["n2"] == pytest.approx(4.497, abs=1e-3)
    assert design["k"] == pytest.approx(0.886, abs=1e-3)
    assert design["unit_length"] == 1049.41
    assert design["shunt_length"] == 137.575
    # Cp/C of each rate with the ends of these units
    fast = (3 + 0.233) / design["n2"]
    slow = (3 + 0.125) / design["n2"]
    assert (fast + slow) / 2 == pytest.approx(A2, rel=2e-3)
    assert fast == pytest.approx(0.719, abs=1e-3)
    assert slow == pytest.approx(0.695, abs=1e-3)


def test_adder_keeps_alpha_with_the_new_direct_path():
    design = network.design()
    assert design["direct_unit_length"] == 359.23
    assert design["adder_shunt_length"] == 61.03
    alpha, direct, node = network.adder_gains(38.11, 61.03, 359.23)
    assert alpha == pytest.approx(0.514, abs=5e-4)
    assert direct == pytest.approx(0.35 * 0.9152, rel=1e-3)
    assert node == pytest.approx(10.0e3, rel=0.01)
    # the adder for 0.53 Ts had the same alpha and node
    assert network.adder_gains(38.11, 61.76, 351.11)[::2] == pytest.approx((alpha, node), rel=1e-4)


def test_adder_netlist_matches_the_design():
    adder = (ROOT / "circuits" / "adder.spice").read_text()
    top = network._devices(network._subckt(adder, "adder"))
    unit = network._devices(network._subckt(adder, "dpleg"))
    design = network.design()
    assert top["XRYP"][2]["l"] == top["XRYN"][2]["l"] == network.ADDER_FROM_Y
    assert top["XRGP"][2]["l"] == top["XRGN"][2]["l"] == design["adder_shunt_length"]
    assert unit["XRREF"][2]["l"] == unit["XRSS"][2]["l"] == design["direct_unit_length"]


def test_bent_units_simulate_the_design_lengths():
    design = network.design()
    net = network._devices(network._subckt((ROOT / "circuits" / "rcnet.spice").read_text(), "rcnet"))
    unit = network._shape(net["XRIGP1"][2])
    shunt = network._shape(net["XRSH"][2])
    assert unit[2] == 7 and shunt[2] == 1
    assert network.rppd_model_length(*unit) == pytest.approx(design["unit_length"], abs=0.01)
    assert network.rppd_model_length(*shunt) == pytest.approx(design["shunt_length"], abs=0.01)


def _netlist(rcnet=None):
    rcnet = rcnet if rcnet is not None else (ROOT / "circuits" / "rcnet.spice").read_text()
    return network.netlist_network(rcnet, (ROOT / "circuits" / "dac.spice").read_text())


def _check_netlist(values):
    """The netlist against the derivation: equal legs, n2 and k within 1% of the design."""
    design = network.design()
    n2, k = design["n2"], design["k"]
    assert values["dac_a"] == pytest.approx(values["input_a"], rel=5e-3)
    assert values["dac_g"] == pytest.approx(values["input_g"], rel=5e-3)
    assert values["input_a"] / values["resistance"] == pytest.approx(n2, rel=0.01)
    assert values["shunt"] / values["resistance"] == pytest.approx(k, rel=0.01)
    a1, _, _ = network.netlist_coefficients(values, parasitic_capacitance=0.0)
    assert a1 == pytest.approx(A1, rel=0.01)


def test_netlist_matches_the_derivation():
    _check_netlist(_netlist())


def test_netlist_check_catches_the_shunt_without_the_dac_leg():
    # sized from a1' = (1/n2 + 1/k)/n2 at n2 = 4.497: 2kR = 29.6k, 114.89 um bent once
    text = (ROOT / "circuits" / "rcnet.spice").read_text()
    assert "l=67.745u" in text
    values = _netlist(text.replace("l=67.745u", "l=56.4u"))
    assert network.netlist_coefficients(values, parasitic_capacitance=0.0)[0] == pytest.approx(0.399, abs=2e-3)
    with pytest.raises(AssertionError):
        _check_netlist(values)


def test_node_a_capacitance_from_the_netlist():
    values = _netlist()
    # 3 input and 3 DAC ends of 74 fF and the shunt's 10 fF
    assert values["node_a_ends"] == pytest.approx(451e-15, rel=0.01)
    for rate in ("fast", "slow"):
        a1, a2, parasitic = network.netlist_coefficients(values, rate)
        print(f"{rate}: Cp/C = {parasitic:.3f}, a1' = {a1:.3f}, a2' = {a2:.3f}")
        assert a1 == pytest.approx(A1, rel=0.01)
        # a2' within 2% of 0.707 either way at RC = Ts, inside the network_a2 row
        assert a2 == pytest.approx(A2, rel=0.02)
        assert 0.660 * 1.05 < a2 < 0.760 * 0.95
