import re

from model.ideal_loop import band_fifth_bin
from scripts import agree


def deck_parameters():
    text = agree.TONE_DECK.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param period="))
    return {name: value for name, value in re.findall(r"(\w+)=(\S+)", line)}


def test_model_records_match_the_transistor_deck():
    deck = deck_parameters()
    assert int(deck["settle"]) == agree.SETTLE
    assert int(deck["cycles"]) == agree.CYCLES
    assert float(deck["input_fs"]) == agree.INPUT_FS
    assert int(deck["tone_cycles"]) == band_fifth_bin(agree.CYCLES)


def test_phases_are_not_mirror_images():
    phases = agree.TRANSISTOR_PHASES
    assert len(set(phases)) == len(phases)
    for first in phases:
        for second in phases:
            assert first == second or (first - second) % 180 != 0
