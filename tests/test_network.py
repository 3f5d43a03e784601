import re
from pathlib import Path

import pytest
import sympy

from model import network

ROOT = Path(__file__).resolve().parents[1]


def test_coefficients_follow_the_delay_formulas():
    assert network.coefficients(0.53) == pytest.approx((1.0, 2.03, 0.935), abs=5e-4)
    assert network.coefficients(0.5) == pytest.approx((1.0, 2.0, 0.875))
    with pytest.raises(ValueError):
        network.coefficients(1.2)


def test_network_realises_cifb_filter():
    h, (s, r, c, n1, n2) = network.transfer()
    ts = r * c
    a1 = (1 / n1 + 1 / n2) / n2
    a2 = 3 / n2
    expected = -(a1 + a2 * s * ts) / (s * ts) ** 2
    assert sympy.simplify(h - expected) == 0


def test_ratios_give_back_the_scaled_coefficients():
    a1, a2 = 0.35, 0.35 * 2.03
    n1, n2 = network.ratios(a1, a2)
    assert n2 == pytest.approx(4.2226, rel=1e-3)
    assert n1 == pytest.approx(0.8058, rel=1e-3)
    h, (s, r, c, n1s, n2s) = network.transfer()
    value = h.subs({n1s: n1, n2s: n2, r: 1, c: 1})
    # -(a1 + a2 s)/s^2 at two frequencies
    for point in (0.3j, 2.0j):
        assert complex(value.subs(s, point)) == pytest.approx(-(a1 + a2 * point) / point ** 2, rel=1e-9)


def test_plan_shunt_of_k_one_misses_a1():
    # a shunt of 2 R between the inner nodes (R to the differential ground) gives a1 = 0.293, not 0.35
    n2 = 3 / (0.35 * 2.03)
    assert (1 / 1.0 + 1 / n2) / n2 == pytest.approx(0.293, abs=1e-3)


def _length(text, name):
    return float(re.search(rf"^{name} .* l=([\d.]+)u", text, re.M)[1])


def test_netlist_ratios_match_the_design():
    text = (ROOT / "circuits" / "rcnet.spice").read_text()
    n1, n2 = network.ratios(0.35, 0.35 * 2.03)
    # equal widths, so resistance goes with length; input resistor is three units in parallel
    input_resistor = _length(text, "XRIGP1") / 3
    shunt_per_side = _length(text, "XRSH") / 2
    assert input_resistor / shunt_per_side == pytest.approx(n2 / n1, rel=0.01)
