"""The benches' clock against ngspice's handling of PULSE breakpoints.

ngspice drops the end-of-rise breakpoint of a PULSE source at some rising edges and then
takes 0.1 of the step limit at once from the edge's start. The benches' clock is a PWL with
every corner a vertex (benches/clock.inc), which keeps a breakpoint at every edge. These
tests run the kit-free case decks to show both.
"""

import bisect
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "clock_edge_steps.sp"
PWL_CASE = ROOT / "tests" / "cases" / "clock_edge_steps_pwl.sp"
CLOCK = ROOT / "benches" / "clock.inc"
RISE = 0.2e-9
EDGES = 300

# transient decks that drive a clock edge into the comparators or the retiming logic
CLOCKED = ["benches/modulator.inc", "benches/clocking_tb.sp",
           "benches/cmp_offset.sp", "benches/cmp_thresholds.sp"]

# step limit of the clocked transients
STEP_LIMIT = 2e-9

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", word.lower())
    if not match:
        raise ValueError(f"'{word}' is not a plain time")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def step_limits(text):
    """Step limit of every transient analysis in a deck; tstep where none is given."""
    limits = []
    for line in text.splitlines():
        # an expression in braces is one word
        words = re.sub(r"\{[^}]*\}", "{}", line).split()
        if not words or words[0].lower() not in (".tran", "tran"):
            continue
        if len(words) >= 5:
            limits.append(_seconds(words[4]))
        else:
            limits.append(_seconds(words[1]))
    return limits


def first_steps(period, step_limit, tmp_path, case=CASE):
    """The first step after the start of every rising and falling edge."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = case.read_text()
    for key, value in (("PERIOD", f"{period:g}"), ("RISE", f"{RISE:g}"), ("EDGES", str(EDGES)), ("TMAX", f"{step_limit:g}"),
                       ("CLOCK", str(CLOCK))):
        deck = deck.replace(key, value)
    (tmp_path / "case.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    table = tmp_path / "steps.txt"
    if run.returncode != 0 or not table.is_file():
        pytest.fail(f"ngspice failed on the case deck: {run.stdout[-2000:]}{run.stderr[-2000:]}")
    times = [float(line.split()[0]) for line in table.read_text().splitlines() if line.strip()]
    steps = {"rise": [], "fall": []}
    for kind, offset in (("rise", 0.0), ("fall", period / 2)):
        for edge in range(1, EDGES):
            start = edge * period + offset
            index = bisect.bisect_left(times, start - 1e-15)
            assert abs(times[index] - start) < 1e-15, f"no time point at the {kind} edge at {start:g} s"
            steps[kind].append(times[index + 1] - times[index])
    return steps


@pytest.mark.parametrize("name", CLOCKED)
def test_every_clocked_bench_takes_the_pwl_clock(name):
    text = (ROOT / name).read_text()
    assert re.search(r"(?im)^\.include\s+clock\.inc\s*$", text), f"{name} does not include clock.inc"
    assert not re.search(r"(?im)^vclk\b.*\bpulse\s*\(", text), f"{name} still has a PULSE clock"
    limits = step_limits(text)
    assert limits, f"{name} has no transient analysis"
    assert max(limits) <= STEP_LIMIT, f"{name} allows {max(limits):g} s steps"


def test_clock_include_is_what_its_generator_writes():
    run = subprocess.run(["python3", "scripts/clock_pwl.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_clock_covers_the_longest_bench():
    # the 8 MS/s tone record: settle, cycles and two more periods
    from scripts.clock_pwl import CYCLES
    for name in ("benches/mod_tone_slow.sp", "benches/mod_tone_fast.sp", "benches/mod_dc_slow.sp",
                 "benches/mod_dc_fast.sp", "benches/model/tone_512.sp"):
        text = (ROOT / name).read_text()
        settle = int(re.search(r"settle=(\d+)", text)[1])
        cycles = int(re.search(r"cycles=(\d+)", text)[1])
        assert settle + cycles + 2 <= CYCLES, name


@pytest.mark.parametrize("period", [62.5e-9, 125e-9])
def test_pwl_clock_keeps_every_edge(period, tmp_path):
    # with the bench's step limit and with 2 ns, where the PULSE clock crosses whole edges
    for limit in (STEP_LIMIT, 2e-9):
        steps = first_steps(period, limit, tmp_path, PWL_CASE)
        assert len(steps["rise"]) == EDGES - 1
        assert max(steps["rise"]) <= RISE / 4 * 1.001
        assert max(steps["fall"]) <= RISE / 4 * 1.001


@pytest.mark.parametrize("period", [62.5e-9, 125e-9])
def test_step_into_an_edge_stays_a_quarter_of_the_rise(period, tmp_path):
    steps = first_steps(period, 0.5e-9, tmp_path)
    assert max(steps["rise"]) <= RISE / 4 * 1.001
    assert max(steps["fall"]) <= RISE / 4 * 1.001


def test_two_nanosecond_limit_crosses_whole_rising_edges(tmp_path):
    # the case that stopped the whole-modulator runs: some rising edges in one step
    steps = first_steps(62.5e-9, 2e-9, tmp_path)
    crossing = [step for step in steps["rise"] if step >= RISE * 0.999]
    assert len(crossing) >= 10
    assert max(steps["fall"]) <= RISE / 4 * 1.001


def test_step_limit_parser_reads_both_forms():
    text = ".tran 1n {(settle + cycles)*period} 0 0.5n\ntran 5n 1.2u\n"
    assert step_limits(text) == pytest.approx([0.5e-9, 5e-9])
    with pytest.raises(ValueError):
        step_limits(".tran 1n 2u 0 {tmax}")
