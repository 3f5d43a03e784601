import json
import math
from pathlib import Path

import pytest

from model import sweep

NOMINAL = Path(__file__).resolve().parents[1] / "model" / "nominal.json"


def nominal():
    return json.loads(NOMINAL.read_text())


def test_rc_scaling_moves_c1_and_c2_of_one_rate_only():
    tree = nominal()
    scaled = sweep.scale_rc(tree, "fast", 0.8)
    before, after = tree["rates"]["fast"]["network"], scaled["rates"]["fast"]["network"]
    assert after["c1_f"] == pytest.approx(0.8 * before["c1_f"])
    assert after["c2_f"] == pytest.approx(0.8 * before["c2_f"])
    for key in ("c_g_f", "c_a_f", "r_input_g_ohm", "r_shunt_ohm"):
        assert after[key] == before[key]
    assert scaled["rates"]["slow"] == tree["rates"]["slow"]
    # the input stays as it was
    assert tree == nominal()


def test_rc_factor_must_be_positive():
    with pytest.raises(sweep.SweepError):
        sweep.scale_rc(nominal(), "fast", 0.0)


@pytest.mark.parametrize("target", [0.50, 0.62])
def test_loop_delay_sets_the_quantizer_input_and_keeps_the_ratio(target):
    tree = nominal()
    delay = tree["rates"]["fast"]["delay"]
    ratio = delay["dac_s"] / delay["quantizer_input_s"]
    scaled = sweep.set_loop_delay(tree, "fast", target)
    new = scaled["rates"]["fast"]["delay"]
    assert new["quantizer_input_s"] == pytest.approx(target * 62.5e-9)
    assert new["dac_s"] / new["quantizer_input_s"] == pytest.approx(ratio)
    assert sweep.loop_delay_ts(scaled, "fast") == pytest.approx(target)
    assert scaled["rates"]["slow"]["delay"] == tree["rates"]["slow"]["delay"]
    assert tree == nominal()


def test_nominal_delay_reads_in_periods():
    # 32.5 ns of 62.5 ns and 63.75 ns of 125 ns
    assert sweep.loop_delay_ts(nominal(), "fast") == pytest.approx(0.520)
    assert sweep.loop_delay_ts(nominal(), "slow") == pytest.approx(0.510)


def test_rc_of_the_design_values_is_one_period():
    tree = nominal()
    assert sweep.rc_against_period(tree, "fast") == pytest.approx(1.0, abs=1e-3)
    assert sweep.rc_against_period(tree, "slow") == pytest.approx(1.0, abs=1e-3)
    assert sweep.rc_against_period(sweep.scale_rc(tree, "fast", 1.235), "fast") == pytest.approx(1.235, abs=2e-3)


def test_power_mean_averages_powers_not_decibels():
    records = [{"signal_power": 0.125, "error_power": 0.125e-5}, {"signal_power": 0.125, "error_power": 0.375e-5}]
    # mean error 2.5e-6 against 0.125 is 47.0 dB, the mean of 50 and 45.2 dB would be 47.6
    assert sweep.power_mean_sndr(records) == pytest.approx(10 * math.log10(0.125 / 2.5e-6))
    assert sweep.power_mean_sndr(list(reversed(records))) == pytest.approx(sweep.power_mean_sndr(records))


def test_power_mean_with_a_record_without_tone_is_none():
    records = [{"signal_power": 0.125, "error_power": 1e-6}, {"failure": "no tone in band"}]
    assert sweep.power_mean_sndr(records) is None
    with pytest.raises(sweep.SweepError):
        sweep.power_mean_sndr([])


def test_summary_takes_the_extremes_of_every_record():
    records = [
        {"signal_power": 0.125, "error_power": 1e-6, "sndr_db": 51.0, "output_high_v": 0.31,
         "output_low_v": -0.29, "clipped_steps": 0},
        {"signal_power": 0.125, "error_power": 2e-6, "sndr_db": 48.0, "output_high_v": 0.27,
         "output_low_v": -0.35, "clipped_steps": 3},
    ]
    value = sweep.summarise(records)
    assert value["output_high_v"] == 0.31 and value["output_low_v"] == -0.35
    assert value["clipped_steps"] == 3
    assert (value["record_min_db"], value["record_max_db"]) == (48.0, 51.0)


def test_table_writer():
    text = sweep.markdown_table(["RC", "0.50 Ts"], [["0.800", "45.1 u"], ["1.000", None]])
    assert text.splitlines() == ["| RC | 0.50 Ts |", "|---|---|", "| 0.800 | 45.1 u |", "| 1.000 | - |"]


def test_table_writer_refuses_a_short_row():
    with pytest.raises(sweep.SweepError):
        sweep.markdown_table(["RC", "0.50 Ts"], [["0.800"]])


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert sweep.main(["--params-dir", str(tmp_path), "seeds"]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_parameter_file_of_another_corner_fails(tmp_path):
    folder = tmp_path / "ss_hot"
    folder.mkdir()
    (folder / "params.json").write_text(NOMINAL.read_text())
    with pytest.raises(sweep.SweepError, match="not ss_hot"):
        sweep.provenance({"ss_hot": folder / "params.json"})
