#!/usr/bin/env python3
"""In-band error power of the loop model against the transistors, 512 cycles at 16 MS/s.

Runs as signoff's command bench agree: four transistor records with the tone at 0, 45, 90
and 135 degrees (no two of them mirror images, whose error powers would be equal), and 64
model records with the parameters that the block runs give at the same corner. Noise is off
on both sides and the model draws no mismatch, because the transistor records have neither.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.ideal_loop import band_fifth_bin  # noqa: E402
from model.params import ExtractionError, assemble_deck, block_tasks, run_ngspice, write_parameter_file  # noqa: E402
from scripts.cores import run_in_order  # noqa: E402
from scripts.decode import RecordError  # noqa: E402
from scripts.sndr import SpectrumError, analyse_record  # noqa: E402

# the transistor deck's record; the model records take the same
TONE_DECK = ROOT / "benches" / "model" / "tone_512.sp"
SETTLE = 32
CYCLES = 512
INPUT_FS = 0.5
TRANSISTOR_PHASES = (0, 45, 90, 135)
MODEL_RECORDS = 64


class AgreeError(Exception):
    pass


def error_power(record):
    """In-band error power of one record, in units of a full-scale sine's power."""
    try:
        result = analyse_record(record.read_text(errors="replace"), "fast")
    except (OSError, RecordError, SpectrumError) as error:
        raise AgreeError(f"{record}: {error}") from error
    return 10 ** (result["inband_error_db"] / 10)


def run_model(workdir, parameters):
    """Power of each model record, tone phases spread over a period, no noise and no mismatch."""
    folder = workdir / "model"
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(parameters), "--rate", "fast",
               "--cycles", str(CYCLES), "--settle", str(SETTLE), "--amplitude", str(INPUT_FS),
               "--tone-cycles", str(band_fifth_bin(CYCLES)), "--noise", "off", "--mismatch", "off",
               "--records", str(MODEL_RECORDS), "--workdir", str(folder), "--record", str(folder / "dout.txt")]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise AgreeError(f"model/run_model.py failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    records = sorted(folder.glob("dout_*.txt"))
    if len(records) != MODEL_RECORDS:
        raise AgreeError(f"the model wrote {len(records)} records, {MODEL_RECORDS} expected")
    return [error_power(record) for record in records]


def transistor_tasks(workdir, header, netlist):
    """{name: callable} of the transistor records, each returning its error power."""
    def task(phase):
        def run():
            folder = workdir / f"transistor_{phase}"
            run_ngspice(folder, "tone", assemble_deck(TONE_DECK, header, netlist, {"phase": phase}))
            return error_power(folder / "dout.txt")
        return run

    return {f"transistor_{phase}": task(phase) for phase in TRANSISTOR_PHASES}


def run_simulations(workdir):
    """The transistor records and the block runs for the model's parameters, longest first."""
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = workdir / "parameters"
    blocks = block_tasks(folder, header, netlist)
    tasks = transistor_tasks(workdir, header, netlist) | blocks
    try:
        done = run_in_order(tasks, len(tasks), priority=True)
        results = {name: done[name][0] for name in blocks}
        _, path = write_parameter_file(results, os.environ["SIGNOFF_CORNER"], netlist, float(os.environ["SIGNOFF_VREF"]),
                                       folder)
    except ExtractionError as error:
        raise AgreeError(str(error)) from error
    return [done[f"transistor_{phase}"] for phase in TRANSISTOR_PHASES], path


def power_db(powers):
    return 10 * math.log10(sum(powers) / len(powers))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/agree")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        transistor, parameters = run_simulations(workdir)
        model = run_model(workdir, parameters)
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    transistor_db, model_db = power_db(transistor), power_db(model)
    for phase, power in zip(TRANSISTOR_PHASES, transistor):
        print(f"error_power_transistor_{phase}_db = {10 * math.log10(power):.2f}")
    print(f"error_power_transistor_db = {transistor_db:.2f}")
    print(f"error_power_model_db = {model_db:.2f}")
    print(f"error_power_delta_db = {abs(transistor_db - model_db):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
