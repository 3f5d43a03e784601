"""The logic testbench's run script: figures only from a bench that ran to its end."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "logic" / "tb" / "run.sh"
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([str(RUN), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


def test_own_stimulus_passes(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 0", "unknown_outputs = 0"]


def test_source_that_does_not_compile_fails(tmp_path):
    result = run_bench(tmp_path, "--source", "broken_source",
                       str(CASES / "logic_source_syntax_error.sv"))
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_source_that_stops_the_simulation_fails(tmp_path):
    result = run_bench(tmp_path, "--source", "stopping_source",
                       str(CASES / "logic_source_stops.sv"))
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_second_source_is_checked_and_coverage_comes_from_either_pass(tmp_path):
    result = run_bench(tmp_path, "--source", "mid_scale_source",
                       str(CASES / "logic_source_mid_scale.sv"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 0", "unknown_outputs = 0"]
    assert "mid_scale_source: checks" in result.stderr


def test_missing_source_file_fails(tmp_path):
    result = run_bench(tmp_path, "--source", "absent_source", str(CASES / "nosuchfile.sv"))
    assert result.returncode != 0
    assert figures(result.stdout) == []
