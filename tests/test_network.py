from pathlib import Path

import pytest
import sympy

from model import network

ROOT = Path(__file__).resolve().parents[1]
A1, A2 = 0.35, 0.35 * 2.03


def test_coefficients_follow_the_delay_formulas():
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
    assert n2 == pytest.approx(4.2226, rel=1e-3)
    assert k == pytest.approx(0.9959, rel=1e-3)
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
    # the 253.4k DAC unit and the 33 fF ends of a direct-path resistor
    assert network.rppd_resistance(1, 986) == pytest.approx(253.4e3, rel=1e-3)
    assert network.rppd_end_capacitance(0.5, 702.5) == pytest.approx(33.4e-15, rel=1e-2)
    assert network.mim_capacitance(11.36, 11.36) == pytest.approx(0.1954e-12, rel=1e-3)


def _netlist(rcnet=None):
    rcnet = rcnet if rcnet is not None else (ROOT / "circuits" / "rcnet.spice").read_text()
    return network.netlist_network(rcnet, (ROOT / "circuits" / "dac.spice").read_text())


def _check_netlist(values):
    """The netlist against the derivation: equal legs, n2 and k within 1% of the design."""
    n2, k = network.ratios(A1, A2)
    assert values["dac_a"] == pytest.approx(values["input_a"], rel=5e-3)
    assert values["dac_g"] == pytest.approx(values["input_g"], rel=5e-3)
    assert values["input_a"] / values["resistance"] == pytest.approx(n2, rel=0.01)
    assert values["shunt"] / values["resistance"] == pytest.approx(k, rel=0.01)
    a1, _, _ = network.netlist_coefficients(values, parasitic_capacitance=0.0)
    assert a1 == pytest.approx(A1, rel=0.01)


def test_netlist_matches_the_derivation():
    _check_netlist(_netlist())


def test_netlist_check_catches_the_shunt_without_the_dac_leg():
    old = (ROOT / "circuits" / "rcnet.spice").read_text().replace("l=155u", "l=124.9u")
    values = _netlist(old)
    assert network.netlist_coefficients(values, parasitic_capacitance=0.0)[0] == pytest.approx(0.406, abs=2e-3)
    with pytest.raises(AssertionError):
        _check_netlist(values)


def test_node_a_capacitance_from_the_netlist():
    values = _netlist()
    # 3 input and 3 DAC ends of 69 fF and the shunt's 11 fF
    assert values["node_a_ends"] == pytest.approx(426e-15, rel=0.01)
    for rate in ("fast", "slow"):
        a1, a2, parasitic = network.netlist_coefficients(values, rate)
        print(f"{rate}: Cp/C = {parasitic:.3f}, a1' = {a1:.3f}, a2' = {a2:.3f}")
        assert a1 == pytest.approx(A1, rel=0.01)
        # Cp raises a2' by 4% (slow) to 7.5% (fast) at RC = Ts, inside the network_a2 row
        assert 0.702 * 1.05 < a2 < 0.806 * 0.95
