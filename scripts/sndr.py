#!/usr/bin/env python3
"""SNDR of the tone in a modulator's DOUT record: a sine fit for the tone, a Hann spectrum for the error."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

# run as a file from the project root, the package lives one folder up
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scripts.decode import RecordError, read_full_record  # noqa: E402

OSR = 16
SAMPLE_RATE_HZ = {"fast": 16_000_000, "slow": 8_000_000}
BAND_HZ = {rate: sample_rate // (2 * OSR) for rate, sample_rate in SAMPLE_RATE_HZ.items()}

# bins 0 and 1 hold DC and its Hann leakage
FIRST_BAND_BIN = 2

# Gauss-Newton steps of the sine fit; it settles in three or four from the interpolated start
FIT_ITERATIONS = 20

# Fewer bins than this leave only a handful of error bins beside the tone and DC.
MINIMUM_BAND_BINS = 8


class SpectrumError(Exception):
    pass


def levels(ones):
    """Output in units of full scale for each cycle's count of ones."""
    return (2 * numpy.asarray(ones, dtype=float) - 3) / 3


def hann(length):
    # periodic form: a coherent tone then lands in exactly three bins
    return 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(length) / length)


def interpolated_bin(magnitude, peak):
    """Tone frequency in bins from the Hann magnitudes at the peak bin and its larger neighbour."""
    side = 1 if magnitude[peak + 1] >= magnitude[peak - 1] else -1
    ratio = magnitude[peak + side] / magnitude[peak]
    return peak + side * (2 * ratio - 1) / (ratio + 1)


def fit_sine(samples, window, start_bin):
    """Four-parameter least-squares fit of a sine and an offset, weighted by the window.

    Returns the amplitude, the frequency in bins of the record and the fitted waveform. The
    weight keeps the shaped noise far outside the band out of the fit, as the window keeps it
    out of the spectrum. Time is counted from the middle of the record, so that frequency and
    phase are nearly independent.
    """
    count = len(samples)
    time = (numpy.arange(count) - (count - 1) / 2) / count
    weight = numpy.sqrt(window)

    def solve(columns):
        return numpy.linalg.lstsq(columns * weight[:, None], samples * weight, rcond=None)[0]

    def basis(frequency):
        angle = 2 * numpy.pi * frequency * time
        return numpy.stack([numpy.cos(angle), numpy.sin(angle), numpy.ones(count)], axis=1)

    frequency = start_bin
    cosine, sine, _ = solve(basis(frequency))
    for _ in range(FIT_ITERATIONS):
        columns = basis(frequency)
        slope = 2 * numpy.pi * time * (sine * columns[:, 0] - cosine * columns[:, 1])
        cosine, sine, _, step = solve(numpy.column_stack([columns, slope]))
        frequency += step
        if abs(step) < 1e-9:
            break
    columns = basis(frequency)
    coefficients = solve(columns)
    return math.hypot(coefficients[0], coefficients[1]), frequency, columns @ coefficients


def band_edge_bin(samples, sample_rate_hz, band_hz):
    return samples * band_hz // sample_rate_hz


def analyse(samples, sample_rate_hz, band_hz, tone_bin=None):
    """Spectrum and SNDR of a record in units of full scale.

    Powers are in dB against a full-scale sine (amplitude 1), so sndr_db is tone_dbfs less
    inband_error_db. Without tone_bin the largest in-band bin is taken as the tone.
    """
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or not numpy.all(numpy.isfinite(samples)):
        raise SpectrumError("samples must be one finite sequence")
    count = len(samples)
    edge = band_edge_bin(count, sample_rate_hz, band_hz)
    if edge < MINIMUM_BAND_BINS:
        raise SpectrumError(
            f"{count} samples put only {edge} bins in the {band_hz / 1e3:g} kHz band, at least {MINIMUM_BAND_BINS} needed")

    window = hann(count)
    spectrum = numpy.fft.rfft(samples * window)

    # one-sided power a bin, scaled so that a sine of amplitude A sums to A^2/2 over its bins
    scale = 2 / (count * numpy.sum(window ** 2))
    power = scale * numpy.abs(spectrum) ** 2

    band = numpy.arange(FIRST_BAND_BIN, edge + 1)
    peak = int(band[numpy.argmax(power[band])])
    if tone_bin is None:
        tone_bin = peak
    if not FIRST_BAND_BIN < tone_bin <= edge:
        raise SpectrumError(f"no tone in band: bin {tone_bin} lies outside bins {FIRST_BAND_BIN + 1} to {edge}")
    if abs(peak - tone_bin) > 1:
        raise SpectrumError(f"no tone at bin {tone_bin}: bin {peak} is larger")

    # A tone off a bin centre spreads past three Hann bins, so it is fitted and taken out
    # of the record before the error is summed over the whole band.
    amplitude, frequency_bins, tone = fit_sine(samples, window, interpolated_bin(numpy.abs(spectrum), peak))
    if abs(frequency_bins - peak) > 1:
        raise SpectrumError(f"no tone in band: the sine fit left bin {peak} for {frequency_bins:.2f}")
    error_power = scale * numpy.abs(numpy.fft.rfft((samples - tone) * window)) ** 2
    signal = amplitude ** 2 / 2
    error = float(numpy.sum(error_power[band]))
    if error <= 0 or signal <= error:
        raise SpectrumError(f"no tone in band: bin {tone_bin} does not stand above the in-band error")

    full_scale = 0.5
    tone_dbfs = 10 * math.log10(signal / full_scale)
    inband_error_db = 10 * math.log10(error / full_scale)

    # per-bin dBFS for plots: a full-scale coherent sine peaks at 0
    magnitude = numpy.abs(spectrum) / (numpy.sum(window) / 2)
    bin_dbfs = 20 * numpy.log10(numpy.maximum(magnitude, 1e-15))

    return {
        "sndr_db": tone_dbfs - inband_error_db,
        "tone_bin": tone_bin,
        "tone_cycles": frequency_bins,
        "tone_dbfs": tone_dbfs,
        "inband_error_db": inband_error_db,
        "inband_error_power": error,
        "edge_bin": edge,
        "samples": count,
        "sample_rate_hz": sample_rate_hz,
        "band_hz": band_hz,
        "frequency_hz": numpy.arange(len(spectrum)) * sample_rate_hz / count,
        "bin_dbfs": bin_dbfs,
    }


def read_record(path, rate, band_rate=None):
    """Analyse the record file at path; RecordError if there is none."""
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    return analyse_record(path.read_text(errors="replace"), rate, band_rate)


def analyse_record(text, rate, band_rate=None):
    """Read a record and analyse its cycles after settling at the rate's sample rate and band."""
    header, ones = read_full_record(text)
    return analyse(levels(ones), SAMPLE_RATE_HZ[rate], BAND_HZ[band_rate or rate], header.get("tone_cycles"))


def worst_corner(sndr_by_corner):
    """The corner with the lowest SNDR. Ties go to the first name in sorted order."""
    if not sndr_by_corner:
        raise ValueError("no corners to pick from")
    for corner, value in sndr_by_corner.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite SNDR ({value!r})")
    return min(sorted(sndr_by_corner), key=lambda corner: sndr_by_corner[corner])


def power_mean(results):
    """SNDR of the power means of tone and in-band error over several records' results."""
    if not results:
        raise SpectrumError("no records to average")
    signal = sum(10 ** (result["tone_dbfs"] / 10) for result in results) / len(results)
    error = sum(10 ** (result["inband_error_db"] / 10) for result in results) / len(results)
    return 10 * math.log10(signal / error)


def write_spectrum(path, result):
    lines = [
        f"# sndr_db = {result['sndr_db']:.2f}",
        f"# tone_dbfs = {result['tone_dbfs']:.2f}",
        f"# tone_bin = {result['tone_bin']}",
        f"# band_hz = {result['band_hz']}",
        f"# sample_rate_hz = {result['sample_rate_hz']}",
        f"# samples = {result['samples']}",
        "frequency_hz,dbfs",
    ]
    lines += [f"{frequency:.1f},{level:.2f}" for frequency, level in zip(result["frequency_hz"], result["bin_dbfs"])]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", help="record file (default: dout.txt in $SIGNOFF_DIR)")
    parser.add_argument("--rate", choices=sorted(SAMPLE_RATE_HZ), required=True, help="rate the record was taken at")
    parser.add_argument("--band-rate", choices=sorted(SAMPLE_RATE_HZ), help="evaluate in this rate's band instead")
    parser.add_argument("--spectrum", help="write the spectrum as CSV; a relative path is taken from the record's folder")
    parser.add_argument("--mean", nargs="+", metavar="RECORD", help="records of one bench at several tone phases: "
                        "each one's SNDR and the SNDR of their power means")
    args = parser.parse_args(argv)
    if args.mean:
        return print_mean(args.mean, args.rate, args.band_rate)

    path = Path(args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "dout.txt")
    try:
        result = read_record(path, args.rate, args.band_rate)
    except (RecordError, SpectrumError) as error:
        print(f"sndr: {path}: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"tone_bin = {result['tone_bin']}")
    print(f"inband_error_db = {result['inband_error_db']:.2f}")
    print(f"tone_dbfs = {result['tone_dbfs']:.2f}")

    if args.spectrum:
        write_spectrum(path.parent / args.spectrum, result)
    return 0


def print_mean(paths, rate, band_rate):
    results = []
    for name in paths:
        path = Path(name)
        try:
            results.append(read_record(path, rate, band_rate))
        except (RecordError, SpectrumError) as error:
            print(f"sndr: {path}: {error}", file=sys.stderr)
            return 1
        print(f"{path}: sndr_db = {results[-1]['sndr_db']:.2f}")
    print(f"records = {len(results)}")
    print(f"sndr_power_mean_db = {power_mean(results):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
