#!/usr/bin/env python3
"""Ideal discrete-time second-order four-level loop, writing DOUT records to set beside the transistors'."""

import argparse
import math
import sys
from pathlib import Path

import numpy

# run as a file from the project root, the package lives one folder up
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scripts.decode import read_full_record  # noqa: E402

# levels -1, -1/3, 1/3 and 1 sit midway between these, so the quantizer gain is one
THRESHOLDS = (-2 / 3, 0.0, 2 / 3)
OSR = 16


def quantize(value):
    """Count of ones (0 to 3) for a quantizer input in units of full scale."""
    return sum(value > threshold for threshold in THRESHOLDS)


def run_loop(inputs):
    """Ones of every cycle, with the quantizer inputs, for an input sequence in units of full scale.

    Two delaying integrators in CIFB form with a1 = 1 and a2 = 2 give the NTF (1 - 1/z)^2 and an
    STF of two cycles' delay.
    """
    first = second = 0.0
    ones, quantizer_inputs = [], []
    for value in inputs:
        count = quantize(second)
        output = (2 * count - 3) / 3
        ones.append(count)
        quantizer_inputs.append(second)

        # both integrators update from last cycle's states
        second, first = second + first - 2 * output, first + value - output
    return ones, quantizer_inputs


def tone_inputs(amplitude, tone_cycles, cycles, settle):
    """A sine that makes exactly tone_cycles periods over the cycles after settling."""
    index = numpy.arange(settle + cycles)
    return amplitude * numpy.sin(2 * numpy.pi * tone_cycles * index / cycles)


def tone_record(amplitude, tone_cycles, cycles, settle):
    """A DOUT record of the ideal loop for a coherent tone, in the testbench's format."""
    ones, _ = run_loop(tone_inputs(amplitude, tone_cycles, cycles, settle))
    lines = [
        "zebdualrate dout record",
        f"input_fs {amplitude:.6g}",
        f"settle {settle}",
        f"cycles {cycles}",
        f"tone_cycles {tone_cycles}",
    ]
    lines += [f"{index} {count}" for index, count in enumerate(ones)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def band_fifth_bin(cycles):
    """Odd tone bin nearest to one fifth of the band, never below bin 3.

    An odd bin shares no factor with a power-of-two record, so the quantization error does not
    repeat within it.
    """
    target = cycles / (2 * OSR) / 5
    return max(3, 2 * math.floor(target / 2) + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--like", help="take amplitude, settle, cycles and tone_cycles from this record's header")
    parser.add_argument("--amplitude", type=float, help="tone amplitude in units of full scale")
    parser.add_argument("--cycles", type=int, help="cycles after settling")
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--tone-cycles", type=int, help="tone periods in the cycles after settling")
    parser.add_argument("--output", required=True, help="record file to write")
    args = parser.parse_args(argv)

    if args.like:
        header, _ = read_full_record(Path(args.like).read_text(errors="replace"))
        if "tone_cycles" not in header:
            parser.error(f"{args.like} has no tone_cycles line")
        amplitude, cycles, settle, tone = header["input_fs"], header["cycles"], header["settle"], header["tone_cycles"]
    else:
        if args.amplitude is None or args.cycles is None:
            parser.error("give --like, or --amplitude and --cycles")
        amplitude, cycles, settle = args.amplitude, args.cycles, args.settle
        tone = args.tone_cycles or band_fifth_bin(cycles)

    Path(args.output).write_text(tone_record(amplitude, tone, cycles, settle))
    return 0


if __name__ == "__main__":
    sys.exit(main())
