#!/usr/bin/env python3
"""Decode the DOUT record of a modulator DC run and print its error in % of full scale."""

import argparse
import os
import sys
from pathlib import Path


class RecordError(Exception):
    pass


# header lines that a tone record may add after cycles
OPTIONAL_KEYS = ("tone_cycles",)


def read_record(text):
    """Parse a record: a title, input_fs, settle, cycles, one 'index ones' line a cycle, then 'end'."""
    header, ones = read_full_record(text)
    return header["input_fs"], ones


def read_full_record(text):
    """The header as a dict (with any optional lines) and the ones of every cycle after settling."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "zebdualrate dout record":
        raise RecordError("not a DOUT record (title line missing)")
    header = {}
    for line, key in zip(lines[1:4], ("input_fs", "settle", "cycles")):
        words = line.split()
        if len(words) != 2 or words[0] != key:
            raise RecordError(f"header line '{line}' should give {key}")
        header[key] = _number(words[1], line)
    if len(header) != 3:
        raise RecordError("record is truncated (header incomplete)")
    settle, cycles = int(header["settle"]), int(header["cycles"])
    if settle != header["settle"] or cycles != header["cycles"] or settle < 0 or cycles < 1:
        raise RecordError("settle and cycles must be whole numbers, cycles at least 1")
    header["settle"], header["cycles"] = settle, cycles

    # optional lines, each a whole number at least 1
    position = 4
    while position < len(lines) and lines[position].split()[0] in OPTIONAL_KEYS:
        words = lines[position].split()
        if len(words) != 2 or words[0] in header:
            raise RecordError(f"header line '{lines[position]}' is garbled or repeated")
        value = _number(words[1], lines[position])
        if value != int(value) or value < 1:
            raise RecordError(f"{words[0]} must be a whole number, at least 1")
        header[words[0]] = int(value)
        position += 1

    body = lines[position:]
    if not body or body[-1] != "end":
        raise RecordError("record is truncated (no end line)")
    body = body[:-1]
    if len(body) != settle + cycles:
        raise RecordError(f"record has {len(body)} cycles, header says {settle + cycles}")
    ones = []
    for expected, line in enumerate(body):
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"garbled cycle line '{line}'")
        index, count = _number(words[0], line), _number(words[1], line)
        if index != expected:
            raise RecordError(f"cycle {expected} is missing or out of order (found '{line}')")
        if count not in (0, 1, 2, 3):
            raise RecordError(f"cycle {expected} has {words[1]} ones, not 0 to 3")
        ones.append(int(count))
    return header, ones[settle:]


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise RecordError(f"'{word}' in '{line}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise RecordError(f"'{word}' in '{line}' is not a finite number")
    return value


def decode(ones):
    """Mean output in units of full scale: N ones stand for (2N - 3)/3."""
    return sum((2 * count - 3) / 3 for count in ones) / len(ones)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="record file (default: dout.txt in $SIGNOFF_DIR)")
    parser.add_argument("--rate", choices=("fast", "slow"), required=True)
    args = parser.parse_args(argv)
    path = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "dout.txt")
    try:
        if not path.is_file():
            raise RecordError(f"no record at {path}")
        target, ones = read_record(path.read_text(errors="replace"))
    except RecordError as error:
        print(f"decode: {path}: {error}", file=sys.stderr)
        return 1
    value = decode(ones)
    print(f"decoded_fs = {value:.6f}")
    print(f"dc_error_pct_fs = {abs(value - target) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
