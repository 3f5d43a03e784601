import math
from pathlib import Path

import numpy
import pytest

from model import ideal_loop
from scripts import plot_spectrum, sndr

CASES = Path(__file__).parent / "cases"
TONE_CASE = CASES / "dout_tone_ideal_512.txt"

# Long synthetic records: 8192 bins in the fast band keep the scatter of a white-noise
# estimate near 0.07 dB, well inside the tolerances below.
SAMPLES = 2 ** 18
FAST = sndr.SAMPLE_RATE_HZ["fast"]
TONE_BIN = 1639


def sine(amplitude, tone_bin, samples=SAMPLES):
    return amplitude * numpy.sin(2 * numpy.pi * tone_bin * numpy.arange(samples) / samples + 0.3)


def white_noise(sigma, seed, samples=SAMPLES):
    return numpy.random.default_rng(seed).normal(0.0, sigma, samples)


def error_bins(edge, tone_bin):
    return [k for k in range(sndr.FIRST_BAND_BIN, edge + 1) if abs(k - tone_bin) > 1]


# sine in white noise of known power

def test_sine_in_white_noise_gives_its_sndr():
    amplitude, target_db = 0.5, 60.0
    edge = SAMPLES * sndr.BAND_HZ["fast"] // FAST
    share = 2 * len(error_bins(edge, TONE_BIN)) / SAMPLES
    sigma = math.sqrt(amplitude ** 2 / 2 / 10 ** (target_db / 10) / share)

    result = sndr.analyse(sine(amplitude, TONE_BIN) + white_noise(sigma, seed=1), FAST, sndr.BAND_HZ["fast"])
    assert result["tone_bin"] == TONE_BIN
    assert result["sndr_db"] == pytest.approx(target_db, abs=0.3)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(amplitude), abs=0.01)
    assert result["inband_error_db"] == pytest.approx(10 * math.log10(2 * sigma ** 2 * share), abs=0.3)


@pytest.mark.parametrize("offset", [0.3, 0.5, -0.17])
def test_tone_off_a_bin_centre_gives_its_sndr(offset):
    amplitude, target_db = 0.5, 60.0
    edge = SAMPLES * sndr.BAND_HZ["fast"] // FAST
    share = 2 * (edge - sndr.FIRST_BAND_BIN + 1) / SAMPLES
    sigma = math.sqrt(amplitude ** 2 / 2 / 10 ** (target_db / 10) / share)
    tone = amplitude * numpy.sin(2 * numpy.pi * (TONE_BIN + offset) * numpy.arange(SAMPLES) / SAMPLES + 1.1)

    result = sndr.analyse(tone + white_noise(sigma, seed=8), FAST, sndr.BAND_HZ["fast"])
    assert result["tone_cycles"] == pytest.approx(TONE_BIN + offset, abs=0.01)
    assert result["sndr_db"] == pytest.approx(target_db, abs=0.3)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(amplitude), abs=0.01)


def test_ideal_loop_off_a_bin_centre_reads_as_on_it():
    # the review's case: -6 dBFS, 0.3 of a bin off, where three Hann bins read 23 dB
    cycles, settle, tone_bin = 8192, 64, ideal_loop.band_fifth_bin(8192)
    readings = []
    for offset in (0.0, 0.3):
        index = numpy.arange(settle + cycles)
        ones, _ = ideal_loop.run_loop(0.5 * numpy.sin(2 * numpy.pi * (tone_bin + offset) * index / cycles + 0.4))
        readings.append(sndr.analyse(sndr.levels(ones[settle:]), FAST, sndr.BAND_HZ["fast"])["sndr_db"])
    assert readings[0] > 51
    assert readings[1] == pytest.approx(readings[0], abs=1.5)


def test_levels_have_the_right_sign_and_scale():
    assert sndr.levels([0, 1, 2, 3]) == pytest.approx([-1, -1 / 3, 1 / 3, 1])


def test_lower_noise_raises_the_sndr_by_the_same_amount():
    signal = sine(0.5, TONE_BIN)
    noise = white_noise(1e-3, seed=2)
    loud = sndr.analyse(signal + noise, FAST, sndr.BAND_HZ["fast"])
    quiet = sndr.analyse(signal + noise / 2, FAST, sndr.BAND_HZ["fast"])
    assert quiet["sndr_db"] - loud["sndr_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


# the other rate's band

@pytest.mark.parametrize("rate, other, width, expected_db", [("fast", "slow", 0.5, -3.0), ("slow", "fast", 2, 3.0)])
def test_other_band_scales_white_noise_by_its_width(rate, other, width, expected_db):
    sample_rate = sndr.SAMPLE_RATE_HZ[rate]
    signal = sine(0.5, 1001) + white_noise(1e-3, seed=3)
    own = sndr.analyse(signal, sample_rate, sndr.BAND_HZ[rate])
    moved = sndr.analyse(signal, sample_rate, sndr.BAND_HZ[other])

    assert moved["edge_bin"] == own["edge_bin"] * width
    delta = moved["inband_error_db"] - own["inband_error_db"]
    assert delta == pytest.approx(expected_db, abs=0.2)


def test_other_band_scales_shaped_noise_by_the_ntf():
    shaped = numpy.convolve(white_noise(1e-3, seed=4, samples=SAMPLES + 2), [1, -2, 1], mode="valid")
    signal = sine(0.5, 1001) + shaped
    fast = sndr.analyse(signal, FAST, sndr.BAND_HZ["fast"])
    slow = sndr.analyse(signal, FAST, sndr.BAND_HZ["slow"])

    # (1 - 1/z)^2 summed over each band's error bins, about -15 dB for half the band
    def ntf_power(edge):
        bins = numpy.array(error_bins(edge, 1001))
        return numpy.sum((2 * numpy.sin(numpy.pi * bins / SAMPLES)) ** 4)

    expected = 10 * math.log10(ntf_power(slow["edge_bin"]) / ntf_power(fast["edge_bin"]))
    assert expected == pytest.approx(-15.05, abs=0.05)
    assert slow["inband_error_db"] - fast["inband_error_db"] == pytest.approx(expected, abs=0.5)


def test_record_at_the_slow_band_drops_its_error(capsys):
    assert sndr.main(["--rate", "fast", "--record", str(TONE_CASE)]) == 0
    own = _figures(capsys.readouterr().out)
    assert sndr.main(["--rate", "fast", "--band-rate", "slow", "--record", str(TONE_CASE)]) == 0
    moved = _figures(capsys.readouterr().out)
    assert moved["tone_dbfs"] == own["tone_dbfs"]
    assert moved["inband_error_db"] < own["inband_error_db"] - 6


# out-of-band tones

def test_out_of_band_tone_is_not_counted():
    edge = SAMPLES * sndr.BAND_HZ["fast"] // FAST
    wanted = sine(0.5, TONE_BIN) + white_noise(1e-3, seed=5)
    alone = sndr.analyse(wanted, FAST, sndr.BAND_HZ["fast"])

    # just past the band edge, coherent, and a larger one off-bin at twice the band
    near = sine(0.9, edge + 3)
    far = 0.9 * numpy.sin(2 * numpy.pi * (2 * edge + 0.37) * numpy.arange(SAMPLES) / SAMPLES)
    with_both = sndr.analyse(wanted + near + far, FAST, sndr.BAND_HZ["fast"])

    assert with_both["tone_bin"] == TONE_BIN
    assert with_both["sndr_db"] == pytest.approx(alone["sndr_db"], abs=0.01)
    assert with_both["inband_error_db"] == pytest.approx(alone["inband_error_db"], abs=0.01)


def test_dc_offset_is_not_counted():
    wanted = sine(0.5, TONE_BIN) + white_noise(1e-3, seed=7)
    alone = sndr.analyse(wanted, FAST, sndr.BAND_HZ["fast"])
    offset = sndr.analyse(wanted + 0.05, FAST, sndr.BAND_HZ["fast"])
    assert offset["inband_error_db"] == pytest.approx(alone["inband_error_db"], abs=0.01)


def test_out_of_band_tone_alone_fails():
    edge = SAMPLES * sndr.BAND_HZ["fast"] // FAST
    signal = sine(0.5, edge + 3) + white_noise(1e-3, seed=6)
    with pytest.raises(sndr.SpectrumError, match="no tone"):
        sndr.analyse(signal, FAST, sndr.BAND_HZ["fast"])
    with pytest.raises(sndr.SpectrumError, match="no tone"):
        sndr.analyse(signal, FAST, sndr.BAND_HZ["fast"], tone_bin=edge + 3)


def test_tone_line_outside_the_band_fails(tmp_path, capsys):
    record = tmp_path / "dout.txt"
    record.write_text(TONE_CASE.read_text().replace("tone_cycles 3", "tone_cycles 40"))
    assert sndr.main(["--rate", "fast", "--record", str(record)]) == 1
    assert "no tone in band" in capsys.readouterr().err


def test_tone_line_off_the_peak_fails(tmp_path, capsys):
    record = tmp_path / "dout.txt"
    record.write_text(TONE_CASE.read_text().replace("tone_cycles 3", "tone_cycles 5"))
    assert sndr.main(["--rate", "fast", "--record", str(record)]) == 1
    assert "no tone at bin 5" in capsys.readouterr().err


# worst corner

@pytest.mark.parametrize("values", [{"tt": 52.4, "ss_hot": 47.9}, {"ss_hot": 47.9, "tt": 52.4}])
def test_worst_corner_is_the_lowest_in_either_order(values):
    assert sndr.worst_corner(values) == "ss_hot"


@pytest.mark.parametrize("values", [{"ss_cold": 48.0, "ff_cold": 48.0, "tt": 51.0}, {"tt": 51.0, "ff_cold": 48.0, "ss_cold": 48.0}])
def test_worst_corner_tie_does_not_follow_the_order(values):
    assert sndr.worst_corner(values) == "ff_cold"


@pytest.mark.parametrize("values", [{}, {"tt": 50.0, "ss_hot": float("nan")}, {"tt": None}])
def test_worst_corner_needs_finite_values(values):
    with pytest.raises(ValueError):
        sndr.worst_corner(values)


# damaged and short records

def _damaged_records():
    lines = TONE_CASE.read_text().splitlines()
    body = 5
    return {
        "truncated": "\n".join(lines[:-40]),
        "garbled": "\n".join(lines[:body + 100] + ["100 2x"] + lines[body + 101:]),
        "bad_count": "\n".join(lines[:body + 100] + ["100 4"] + lines[body + 101:]),
        "missing_cycle": "\n".join(lines[:body + 100] + lines[body + 101:]),
        "header_cut": "\n".join(lines[:3]),
        "repeated_tone_line": "\n".join(lines[:5] + [lines[4]] + lines[5:]),
    }


@pytest.mark.parametrize("name", sorted(_damaged_records()))
def test_damaged_tone_record_fails(name, tmp_path, capsys):
    record = tmp_path / "dout.txt"
    record.write_text(_damaged_records()[name])
    assert sndr.main(["--rate", "fast", "--record", str(record)]) == 1
    assert "sndr:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["dout_truncated.txt", "dout_garbled.txt", "dout_missing_cycle.txt", "dout_bad_count.txt"])
def test_damaged_dc_record_fails(name, capsys):
    assert sndr.main(["--rate", "fast", "--record", str(CASES / name)]) == 1
    assert "sndr:" in capsys.readouterr().err


def test_record_too_short_for_the_band_fails(tmp_path, capsys):
    record = tmp_path / "dout.txt"
    record.write_text(ideal_loop.tone_record(0.5, 3, 128, 16))
    assert sndr.main(["--rate", "fast", "--record", str(record)]) == 1
    assert "bins in the 500 kHz band" in capsys.readouterr().err

    # 512 cycles are enough at 500 kHz but not at 250 kHz from an 8 MS/s record
    assert sndr.main(["--rate", "slow", "--record", str(TONE_CASE)]) == 0
    assert sndr.main(["--rate", "fast", "--band-rate", "slow", "--record", str(TONE_CASE)]) == 0
    record.write_text(ideal_loop.tone_record(0.5, 3, 256, 16))
    assert sndr.main(["--rate", "fast", "--band-rate", "slow", "--record", str(record)]) == 1


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sndr.main(["--rate", "fast"]) == 1
    assert "no record" in capsys.readouterr().err


# post script and spectrum file

def test_post_script_reads_dout_in_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "dout.txt").write_text(TONE_CASE.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sndr.main(["--rate", "fast", "--spectrum", "spectrum.csv"]) == 0
    figures = _figures(capsys.readouterr().out)
    assert set(figures) == {"sndr_db", "tone_bin", "inband_error_db", "tone_dbfs"}
    assert figures["tone_bin"] == 3

    # ideal loop passes the tone unchanged, so the level mapping shows in the tone's level
    assert figures["tone_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert figures["sndr_db"] == pytest.approx(figures["tone_dbfs"] - figures["inband_error_db"], abs=0.011)

    rows = [line.split(",") for line in (tmp_path / "spectrum.csv").read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ["frequency_hz", "dbfs"]
    frequency, level = numpy.array(rows[1:], dtype=float).T
    assert len(frequency) == 512 // 2 + 1
    assert frequency[numpy.argmax(level)] == pytest.approx(3 * 16e6 / 512)
    assert level.max() == pytest.approx(20 * math.log10(0.5), abs=0.05)


def test_plot_draws_one_small_png(tmp_path):
    record = tmp_path / "dout.txt"
    record.write_text(TONE_CASE.read_text())
    assert sndr.main(["--rate", "fast", "--record", str(record), "--spectrum", "spectrum.csv"]) == 0
    image = tmp_path / "spectrum.png"
    assert plot_spectrum.main([str(tmp_path / "spectrum.csv"), "--output", str(image), "--label", "ideal loop, 512 cycles"]) == 0

    import matplotlib.image
    assert matplotlib.image.imread(image).shape[:2] == (400, 640)


def test_plot_of_a_missing_or_garbled_csv_fails(tmp_path, capsys):
    assert plot_spectrum.main([str(tmp_path / "none.csv"), "--output", str(tmp_path / "a.png"), "--label", "x"]) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# sndr_db = 50\nfrequency_hz,dbfs\n0,-100\n1000,abc\n")
    assert plot_spectrum.main([str(garbled), "--output", str(tmp_path / "b.png"), "--label", "x"]) == 1
    assert "plot_spectrum:" in capsys.readouterr().err
    assert not (tmp_path / "b.png").exists()


def _figures(out):
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# power mean over records

def test_power_mean_weights_the_noisier_record_by_its_power():
    records = [{"tone_dbfs": -6.0, "inband_error_db": -66.0}, {"tone_dbfs": -6.0, "inband_error_db": -56.0}]
    assert sndr.power_mean(records) == pytest.approx(-6.0 - 10 * math.log10((10 ** -6.6 + 10 ** -5.6) / 2), abs=1e-9)
    assert sndr.power_mean(records[:1]) == pytest.approx(60.0)


def test_mean_of_one_record_twice_is_its_own_sndr(capsys):
    assert sndr.main(["--rate", "fast", "--record", str(TONE_CASE)]) == 0
    own = _figures(capsys.readouterr().out)
    assert sndr.main(["--rate", "fast", "--mean", str(TONE_CASE), str(TONE_CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2] == "records = 2"
    assert float(lines[-1].split("=")[1]) == pytest.approx(own["sndr_db"], abs=0.01)


def test_mean_with_a_missing_record_fails(tmp_path, capsys):
    assert sndr.main(["--rate", "fast", "--mean", str(TONE_CASE), str(tmp_path / "dout.txt")]) == 1
    assert "no record" in capsys.readouterr().err
