#!/usr/bin/env python3
"""In-band error power of the loop model against the transistors, 512 cycles at 16 MS/s.

Runs as signoff's command bench agree: four transistor records with the tone a quarter
period apart, one ngspice thread each, and 64 model records with the parameters that the
block runs give at the same corner. Noise is off on both sides and the model draws no
mismatch, because the transistor records have neither.
"""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.ideal_loop import band_fifth_bin  # noqa: E402
from model.params import ExtractionError, assemble_deck, run_ngspice  # noqa: E402
from scripts.decode import RecordError  # noqa: E402
from scripts.sndr import SpectrumError, analyse_record  # noqa: E402

# the transistor deck's record; the model records take the same
TONE_DECK = ROOT / "benches" / "model" / "tone_512.sp"
SETTLE = 64
CYCLES = 512
INPUT_FS = 0.5
TRANSISTOR_PHASES = (0, 90, 180, 270)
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


def start_parameters(workdir):
    """Block runs of the model bench at this corner, writing params.json, one ngspice thread."""
    folder = workdir / "parameters"
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "params.log", "w")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    process = subprocess.Popen([sys.executable, str(ROOT / "model" / "params.py"), "--jobs", "1", "--no-model"],
                               cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    return folder, log, process


def finish_parameters(folder, log, process):
    code = process.wait()
    log.close()
    if code != 0 or not (folder / "params.json").is_file():
        raise AgreeError(f"the block runs for the model's parameters failed (exit {code}); see {folder / 'params.log'}")
    return folder / "params.json"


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


def run_transistors(workdir):
    """Error power of each transistor record, one ngspice thread each, all at once."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    def one(phase):
        folder = workdir / f"transistor_{phase}"
        run_ngspice(folder, "tone", assemble_deck(TONE_DECK, header, netlist, {"phase": phase}))
        return error_power(folder / "dout.txt")

    with ThreadPoolExecutor(max_workers=len(TRANSISTOR_PHASES)) as pool:
        futures = [pool.submit(one, phase) for phase in TRANSISTOR_PHASES]
        try:
            return [future.result() for future in futures]
        except ExtractionError as error:
            raise AgreeError(str(error)) from error


def power_db(powers):
    return 10 * math.log10(sum(powers) / len(powers))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/agree")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        parameters = start_parameters(workdir)
        transistor = run_transistors(workdir)
        model = run_model(workdir, finish_parameters(*parameters))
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
