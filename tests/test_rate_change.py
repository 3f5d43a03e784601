"""Cycles to discard after a rate change, from synthetic rate_change records."""

import pytest

from scripts import rate_change

FAST = 40
CYCLES = 170


def record(upset=()):
    """A settled loop whose OTA output alternates within +-0.1 V, with the listed slow cycles upset."""
    lines = ["zebdualrate rate change record", f"fast {FAST}"]
    for index in range(CYCLES):
        period = 62.5 if index < FAST else 125
        swing = 0.1 if index % 2 else -0.1
        if index - FAST in upset:
            swing = -0.45
        lines.append(f"{index} {period} {2 + index % 2} {0.5 + swing / 2} {0.5 - swing / 2}")
    return "\n".join(lines + ["end"]) + "\n"


def test_settled_record_discards_nothing():
    figures = rate_change.discard(*rate_change.read(record()))
    assert figures["discard_cycles"] == 0
    assert figures["mean_after_settled_fs"] == pytest.approx(2 / 3)


def test_upset_slow_cycles_are_discarded():
    figures = rate_change.discard(*rate_change.read(record(upset=(0, 1, 4))))
    assert figures["discard_cycles"] == 5
    assert figures["output_low_v"] == pytest.approx(-0.45)


def test_garbled_record_fails():
    text = record().replace("41 125 3", "41 125 x3")
    with pytest.raises(rate_change.RecordError, match="garbled"):
        rate_change.read(text)


def test_short_record_fails():
    lines = record().splitlines()
    text = "\n".join(lines[:2 + FAST + 20] + ["end"]) + "\n"
    with pytest.raises(rate_change.RecordError, match="too few slow"):
        rate_change.read(text)


def test_missing_cycle_fails():
    lines = record().splitlines()
    del lines[50]
    with pytest.raises(rate_change.RecordError, match="missing"):
        rate_change.read("\n".join(lines) + "\n")
