#!/usr/bin/env python3
"""Cycles to discard after RATE and the clock change together, from the rate_change record."""

import argparse
import os
import sys
from pathlib import Path

# the slow cycles at the end of the record that give the settled envelope of the OTA output
STEADY_CYCLES = 64

# the envelope is widened by this share of its span on each side
ENVELOPE_MARGIN = 0.1


class RecordError(Exception):
    pass


def read(text):
    """(fast, [(index, period_ns, ones, yp, yn)]) of a rate_change record."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["zebdualrate", "rate", "change", "record"]:
        raise RecordError("not a rate_change record")
    if len(lines) < 3 or lines[1][0] != "fast" or lines[-1] != ["end"]:
        raise RecordError("the record lacks its fast line or its end")
    fast = int(float(lines[1][1]))
    cycles = []
    for words in lines[2:-1]:
        if len(words) != 5:
            raise RecordError(f"garbled line: {' '.join(words)}")
        try:
            index, period, ones, yp, yn = (float(word) for word in words)
        except ValueError:
            raise RecordError(f"garbled line: {' '.join(words)}") from None
        cycles.append((int(index), period, int(ones), yp, yn))
    if [cycle[0] for cycle in cycles] != list(range(len(cycles))):
        raise RecordError("cycles are missing or out of order")
    if len(cycles) < fast + 2 * STEADY_CYCLES:
        raise RecordError(f"{len(cycles)} cycles leave too few slow ones after cycle {fast}")
    return fast, cycles


def discard(fast, cycles):
    """Slow cycles, from the first one, until the OTA output stays within its settled envelope."""
    slow = cycles[fast:]
    output = [yp - yn for _, _, _, yp, yn in slow]
    steady = output[-STEADY_CYCLES:]
    span = max(steady) - min(steady)
    low, high = min(steady) - ENVELOPE_MARGIN * span, max(steady) + ENVELOPE_MARGIN * span
    outside = [index for index, value in enumerate(output) if not low <= value <= high]
    settled = outside[-1] + 1 if outside else 0
    full_scale = sum(ones in (0, 3) for _, _, ones, _, _ in slow[:max(settled, 1)])
    levels = [(2 * ones - 3) / 3 for _, _, ones, _, _ in slow[settled:]]
    return {"discard_cycles": settled, "full_scale_codes_before_settled": full_scale,
            "output_low_v": min(output), "output_high_v": max(output),
            "envelope_low_v": low, "envelope_high_v": high,
            "mean_after_settled_fs": sum(levels) / len(levels)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "rate_change.txt"))
    args = parser.parse_args(argv)
    try:
        fast, cycles = read(Path(args.record).read_text())
        figures = discard(fast, cycles)
    except (OSError, RecordError) as error:
        print(f"rate_change: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
