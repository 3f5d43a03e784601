import math
from pathlib import Path

import numpy
import pytest

from model import ideal_loop
from scripts import decode, sndr

CASES = Path(__file__).parent / "cases"
MINUS_6_DBFS = 10 ** (-6 / 20)


def test_quantizer_levels_and_thresholds():
    assert [ideal_loop.quantize(value) for value in (-0.9, -0.5, -0.1, 0.1, 0.5, 0.9)] == [0, 1, 1, 2, 2, 3]


def test_loop_shapes_its_error_by_the_ntf():
    inputs = ideal_loop.tone_inputs(MINUS_6_DBFS, 7, 1024, 64)
    ones, quantizer_inputs = ideal_loop.run_loop(inputs)
    output = sndr.levels(ones)
    error = output - numpy.array(quantizer_inputs)

    # v[n] = u[n - 2] + e[n] - 2 e[n - 1] + e[n - 2]
    shaped = error[2:] - 2 * error[1:-1] + error[:-2]
    assert output[2:] - inputs[:-2] == pytest.approx(shaped, abs=1e-12)


def test_dc_input_decodes_to_itself():
    ones, _ = ideal_loop.run_loop(numpy.full(1024, 0.5))
    assert decode.decode(ones[64:]) == pytest.approx(0.5, abs=0.005)
    ones, _ = ideal_loop.run_loop(numpy.full(1024, -0.25))
    assert decode.decode(ones[64:]) == pytest.approx(-0.25, abs=0.005)


def test_minus_6_dbfs_at_a_fifth_of_the_band_over_1024_samples():
    tone = ideal_loop.band_fifth_bin(1024)
    assert tone == 7
    result = sndr.analyse_record(ideal_loop.tone_record(MINUS_6_DBFS, tone, 1024, 64), "fast")
    assert result["tone_dbfs"] == pytest.approx(-6.0, abs=0.05)

    # 49.8 dB here; a dozen shaped error bins let one 1024-point record swing from 49.8 to 56.9 dB over 1% of amplitude
    assert 48.8 < result["sndr_db"] < 50.8


def test_long_record_meets_the_linear_noise_model():
    cycles = 65536
    tone = ideal_loop.band_fifth_bin(cycles)
    result = sndr.analyse_record(ideal_loop.tone_record(MINUS_6_DBFS, tone, cycles, 64), "fast")

    # uniform error of a 2/3 step through (1 - 1/z)^2, summed over the same error bins
    edge = cycles // 32
    bins = numpy.array([k for k in range(2, edge + 1) if abs(k - tone) > 1])
    error = (2 / 3) ** 2 / 12 * 2 / cycles * numpy.sum((2 * numpy.sin(numpy.pi * bins / cycles)) ** 4)
    expected = 10 * math.log10(MINUS_6_DBFS ** 2 / 2 / error)
    assert expected == pytest.approx(52.6, abs=0.1)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_committed_tone_case_is_the_ideal_loop():
    assert (CASES / "dout_tone_ideal_512.txt").read_text() == ideal_loop.tone_record(0.5, 3, 512, 64)


def test_record_like_another_takes_its_header(tmp_path):
    output = tmp_path / "ideal.txt"
    assert ideal_loop.main(["--like", str(CASES / "dout_tone_ideal_512.txt"), "--output", str(output)]) == 0
    assert output.read_text() == (CASES / "dout_tone_ideal_512.txt").read_text()


def test_record_like_a_dc_record_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        ideal_loop.main(["--like", str(CASES / "dout_half_scale.txt"), "--output", str(tmp_path / "ideal.txt")])
