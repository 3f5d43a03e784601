from pathlib import Path

import pytest

from scripts import decode

CASES = Path(__file__).parent / "cases"


def test_half_scale_record_decodes_exactly(capsys):
    assert decode.main(["--rate", "fast", "--record", str(CASES / "dout_half_scale.txt")]) == 0
    out = capsys.readouterr().out
    assert "decoded_fs = 0.500000" in out
    assert "dc_error_pct_fs = 0.0000" in out


def test_settling_cycles_are_left_out():
    target, ones = decode.read_record((CASES / "dout_half_scale.txt").read_text())
    assert target == 0.5
    assert len(ones) == 8


def test_level_mapping_has_the_right_sign_and_scale():
    assert decode.decode([3]) == 1.0
    assert decode.decode([0]) == -1.0
    assert decode.decode([2]) == pytest.approx(1 / 3)
    assert decode.decode([1, 2]) == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["dout_truncated.txt", "dout_garbled.txt", "dout_missing_cycle.txt", "dout_bad_count.txt"])
def test_damaged_records_fail(name, capsys):
    assert decode.main(["--rate", "fast", "--record", str(CASES / name)]) == 1
    assert "decode:" in capsys.readouterr().err


def test_missing_record_fails(tmp_path, capsys):
    assert decode.main(["--rate", "fast", "--record", str(tmp_path / "none.txt")]) == 1
    assert "no record" in capsys.readouterr().err


def test_empty_record_fails():
    with pytest.raises(decode.RecordError):
        decode.read_record("")
