#!/usr/bin/env python3
"""Run the loop model in Icarus from a parameter file and write DOUT records."""

import argparse
import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

# run as a file from the project root, the package lives one folder up
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import network  # noqa: E402
from model.ideal_loop import band_fifth_bin  # noqa: E402
from scripts.decode import RecordError, read_full_record  # noqa: E402
from scripts.sndr import SpectrumError, analyse_record  # noqa: E402

MODEL_DIR = Path(__file__).resolve().parent
SOURCES = [MODEL_DIR / "loop.sv", MODEL_DIR / "loop_tb.sv"]
INCLUDE = "loop_params.svh"
MINUS_6_DBFS = 10 ** (-6 / 20)

# parameter file keys of one rate and their names in the include
RATE_KEYS = {
    ("period_s",): "PERIOD_S",
    ("network", "r_input_g_ohm"): "R_INPUT_G_OHM",
    ("network", "r_input_a_ohm"): "R_INPUT_A_OHM",
    ("network", "r_dac_g_ohm"): "R_DAC_G_OHM",
    ("network", "r_dac_a_ohm"): "R_DAC_A_OHM",
    ("network", "r_shunt_ohm"): "R_SHUNT_OHM",
    ("network", "c1_f"): "C1_F",
    ("network", "c2_f"): "C2_F",
    ("network", "c_g_f"): "C_G_F",
    ("network", "c_a_f"): "C_A_F",
    ("ota", "dc_gain"): "OTA_DC_GAIN",
    ("ota", "pole1_hz"): "OTA_POLE1_HZ",
    ("ota", "pole2_hz"): "OTA_POLE2_HZ",
    ("ota", "zero_hz"): "OTA_ZERO_HZ",
    ("ota", "output_limit_v"): "OTA_OUTPUT_LIMIT_V",
    ("adder", "alpha"): "ADDER_ALPHA",
    ("adder", "direct_path_unit_v"): "ADDER_DIRECT_PATH_UNIT_V",
    ("adder", "pole_hz"): "ADDER_POLE_HZ",
    ("delay", "dac_s"): "DELAY_DAC_S",
    ("delay", "quantizer_input_s"): "DELAY_QUANTIZER_INPUT_S",
    ("noise", "input_v2_per_hz"): "NOISE_INPUT_V2_PER_HZ",
}
COMPRESSION_KNOTS = 13
LIST_KEYS = {
    ("quantizer", "thresholds_v"): ("THRESHOLD_LOW_V", "THRESHOLD_MIDDLE_V", "THRESHOLD_HIGH_V"),
    ("dac", "unit_weights"): ("UNIT_WEIGHT_0", "UNIT_WEIGHT_1", "UNIT_WEIGHT_2"),
    ("ota", "compression_input_v"): tuple(f"COMPRESSION_INPUT_V_{k}" for k in range(COMPRESSION_KNOTS)),
    ("ota", "compression_output_v"): tuple(f"COMPRESSION_OUTPUT_V_{k}" for k in range(COMPRESSION_KNOTS)),
}
TOP_KEYS = {
    ("vref_v",): "VREF_V",
    ("mismatch", "comparator_offset_sigma_v"): "COMPARATOR_OFFSET_SIGMA_V",
    ("mismatch", "dac_unit_sigma"): "DAC_UNIT_SIGMA",
}

# quantities that must be above zero; the rest only finite
POSITIVE = {
    "PERIOD_S", "VREF_V", "R_INPUT_G_OHM", "R_INPUT_A_OHM", "R_DAC_G_OHM", "R_DAC_A_OHM",
    "R_SHUNT_OHM", "C1_F", "C2_F", "OTA_DC_GAIN", "OTA_POLE1_HZ", "OTA_POLE2_HZ",
    "OTA_OUTPUT_LIMIT_V", "ADDER_POLE_HZ", "DELAY_DAC_S", "DELAY_QUANTIZER_INPUT_S",
    "UNIT_WEIGHT_0", "UNIT_WEIGHT_1", "UNIT_WEIGHT_2",
}
NOT_NEGATIVE = {"C_G_F", "C_A_F", "NOISE_INPUT_V2_PER_HZ", "COMPARATOR_OFFSET_SIGMA_V", "DAC_UNIT_SIGMA"}


class ModelError(Exception):
    pass


def _lookup(tree, path, where):
    node = tree
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ModelError(f"parameter file: {where}{'.'.join(path)} is missing")
        node = node[key]
    return node


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter file: {name} is {value!r}, not a finite number")
    return float(value)


def check_compression(values):
    """The knots rise on both axes, the middle one sits at zero and the outer ones at the limit."""
    middle = COMPRESSION_KNOTS // 2
    limit = values["OTA_OUTPUT_LIMIT_V"]
    for axis in ("INPUT", "OUTPUT"):
        knots = [values[f"COMPRESSION_{axis}_V_{k}"] for k in range(COMPRESSION_KNOTS)]
        if any(later <= earlier for earlier, later in zip(knots, knots[1:])):
            raise ModelError(f"parameter file: ota.compression_{axis.lower()}_v must rise")
        if knots[middle] != 0.0:
            raise ModelError(f"parameter file: ota.compression_{axis.lower()}_v must be 0 at its middle knot")
    outputs = values["COMPRESSION_OUTPUT_V_0"], values[f"COMPRESSION_OUTPUT_V_{COMPRESSION_KNOTS - 1}"]
    if abs(outputs[0] + limit) > 1e-6 * limit or abs(outputs[1] - limit) > 1e-6 * limit:
        raise ModelError("parameter file: ota.compression_output_v must end at -output_limit_v and +output_limit_v")


def linear_compression(limit):
    """Knots of an OTA without compression up to its limit."""
    knots = [limit * (2 * k / (COMPRESSION_KNOTS - 1) - 1) for k in range(COMPRESSION_KNOTS)]
    knots[COMPRESSION_KNOTS // 2] = 0.0
    return {"compression_input_v": knots, "compression_output_v": list(knots)}


def ideal_parameters(tree):
    """The designed loop with an ideal OTA, adder, quantizer and DAC.

    The network keeps the file's C and takes n2 R, 2 k R and Cp from the design, so that it
    realises a1' = 0.350 and a2' = 0.707 exactly, and both selects move at the design delay.
    """
    tree = json.loads(json.dumps(tree))
    design = network.design()
    vref = tree["vref_v"]
    alpha = network.ADDER_ALPHA
    threshold = 2 / 3 * network.FILTER_SCALE * vref * alpha
    for values in tree["rates"].values():
        period = values["period_s"]
        capacitance = values["network"]["c1_f"]
        resistance = period / capacitance
        leg = design["n2"] * resistance
        values["network"].update(r_input_g_ohm=leg, r_input_a_ohm=leg, r_dac_g_ohm=leg, r_dac_a_ohm=leg,
                                 r_shunt_ohm=2 * design["k"] * resistance, c2_f=capacitance, c_g_f=0.0,
                                 c_a_f=design["parasitic"] * capacitance)
        values["ota"] = IDEAL_OTA.copy()
        values["adder"] = {"alpha": -alpha, "pole_hz": 1e12,
                           "direct_path_unit_v": -2 / 3 * vref * network.FILTER_SCALE * design["k0"] * alpha}
        values["quantizer"] = {"thresholds_v": [-threshold, 0.0, threshold]}
        values["dac"] = {"unit_weights": [1.0, 1.0, 1.0]}
        values["delay"] = {"dac_s": network.DESIGN_DELAY * period, "quantizer_input_s": network.DESIGN_DELAY * period}
    return tree


# gain-bandwidth of 10 GHz, no clipping or compression in reach
IDEAL_OTA = {"dc_gain": 1e6, "pole1_hz": 1e4, "pole2_hz": 1e12, "zero_hz": -1e15, "output_limit_v": 100.0,
             **linear_compression(100.0)}


def read_parameters(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"parameter file {path}: {error}") from None


def load_parameters(path, rate, ideal=False):
    """Include names and values of one rate, checked for presence, range and polarity."""
    tree = read_parameters(path)
    if ideal:
        tree = ideal_parameters(tree)
    rate_tree = _lookup(tree, ("rates", rate), "")
    values = {}
    for key, name in TOP_KEYS.items():
        values[name] = _number(_lookup(tree, key, ""), ".".join(key))
    for key, name in RATE_KEYS.items():
        values[name] = _number(_lookup(rate_tree, key, f"rates.{rate}."), f"rates.{rate}.{'.'.join(key)}")
    for key, names in LIST_KEYS.items():
        items = _lookup(rate_tree, key, f"rates.{rate}.")
        where = f"rates.{rate}.{'.'.join(key)}"
        if not isinstance(items, list) or len(items) != len(names):
            raise ModelError(f"parameter file: {where} must list {len(names)} numbers")
        for name, item in zip(names, items):
            values[name] = _number(item, where)

    for name in POSITIVE:
        if values[name] <= 0:
            raise ModelError(f"parameter file: {name.lower()} must be above zero")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise ModelError(f"parameter file: {name.lower()} must not be negative")
    if values["OTA_ZERO_HZ"] == 0:
        raise ModelError("parameter file: ota.zero_hz must not be zero")
    if not values["THRESHOLD_LOW_V"] < values["THRESHOLD_MIDDLE_V"] < values["THRESHOLD_HIGH_V"]:
        raise ModelError("parameter file: quantizer.thresholds_v must rise")
    check_compression(values)

    # The adder crosses the sides (QP from YN), so q falls as y rises and a unit's step is down.
    if values["ADDER_ALPHA"] >= 0 or values["ADDER_DIRECT_PATH_UNIT_V"] >= 0:
        raise ModelError("parameter file: adder.alpha and adder.direct_path_unit_v must be negative "
                         "(q = QP - QN falls when y = YP - YN rises, and when a direct-path unit turns on)")
    return values


def write_include(values, path, source):
    lines = [f"// generated by model/run_model.py from {source}"]
    lines += [f"localparam real {name} = {value!r};" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(workdir, sources=None):
    """Compile the model and its testbench once, returning the vvp image."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ModelError("iverilog not found")
    image = Path(workdir) / "loop.vvp"
    command = [iverilog, "-g2012", "-o", str(image), "-I", str(workdir)]
    command += [str(source) for source in (sources or SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return image


def write_parameters(params, rate, workdir, ideal=False):
    """Check the file's values of one rate and write them as the include in the workdir."""
    values = load_parameters(params, rate, ideal)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    write_include(values, workdir / INCLUDE, f"{params}, rate {rate}{', made ideal' if ideal else ''}")
    return values


def prepare(params, rate, workdir, sources=None, ideal=False):
    values = write_parameters(params, rate, workdir, ideal)
    return values, compile_model(Path(workdir).resolve(), sources)


def _run(image, plusargs):
    vvp = shutil.which("vvp")
    if vvp is None:
        raise ModelError("vvp not found")
    result = subprocess.run([vvp, "-n", str(image)] + [f"+{arg}" for arg in plusargs],
                            capture_output=True, text=True, cwd=Path(image).parent)
    if result.returncode != 0:
        raise ModelError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return result.stdout


def system_matrices(image):
    """The linear system of the model: rows of [M N] and the output row of y."""
    rows, output = {}, None
    for line in _run(image, ["system"]).splitlines():
        words = line.split()
        if words[:1] == ["system"]:
            rows[int(words[1])] = [float(word) for word in words[2:]]
        elif words[:1] == ["output"]:
            output = [float(word) for word in words[1:]]
    if len(rows) != 7 or output is None:
        raise ModelError("the model printed no complete system")
    return [rows[index] for index in range(7)], output


def run_record(image, stimulus, record_path, trace_path=None):
    """One run of the model. Returns the record text and the model's log."""
    body_path = Path(image).parent / "body.txt"
    body_path.unlink(missing_ok=True)
    plusargs = [
        f"cycles={stimulus['cycles']}", f"settle={stimulus['settle']}", f"record={body_path}",
        f"amplitude={stimulus['amplitude']!r}", f"tone_hz={stimulus['tone_hz']!r}",
        f"phase_deg={stimulus['phase']!r}", f"dc={stimulus['dc']!r}",
        f"noise={int(stimulus['noise'])}", f"seed={stimulus['seed']}",
        f"mismatch={int(stimulus['mismatch'])}", f"mismatch_seed={stimulus['mismatch_seed']}",
        f"steps_per_period={stimulus['steps']}",
    ]
    if trace_path:
        plusargs.append(f"trace={trace_path}")
    log = _run(image, plusargs)
    total = stimulus["settle"] + stimulus["cycles"]
    if f"record complete, {total} cycles" not in log or not body_path.is_file():
        raise ModelError(f"the model stopped before cycle {total}:\n{log}")

    header = ["zebdualrate dout record", f"input_fs {stimulus['input_fs']:.6g}",
              f"settle {stimulus['settle']}", f"cycles {stimulus['cycles']}"]
    if stimulus["tone_cycles"]:
        header.append(f"tone_cycles {stimulus['tone_cycles']}")
    text = "\n".join(header) + "\n" + body_path.read_text() + "end\n"
    try:
        read_full_record(text)
    except RecordError as error:
        raise ModelError(f"incomplete record: {error}") from None
    Path(record_path).write_text(text)
    return text, log


def output_extremes(log):
    """Highest and lowest differential OTA output over the recorded cycles, and the clipped steps."""
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["output_peak_v"] and len(words) == 5 and words[3] == "clipped_steps":
            try:
                return float(words[1]), float(words[2]), int(words[4])
            except ValueError:
                break
    raise ModelError(f"the model printed no OTA output extremes:\n{log}")


def record_paths(record, count):
    record = Path(record)
    if count == 1:
        return [record]
    return [record.with_name(f"{record.stem}_{index:03d}{record.suffix}") for index in range(count)]


def main(argv=None):
    root = MODEL_DIR.parent
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(MODEL_DIR / "nominal.json"), help="parameter file (JSON)")
    parser.add_argument("--rate", choices=("fast", "slow"), required=True)
    parser.add_argument("--cycles", type=int, default=8192, help="cycles after settling")
    parser.add_argument("--settle", type=int, default=64)
    parser.add_argument("--amplitude", type=float, help="tone amplitude in units of full scale (default -6 dBFS, or none with --dc)")
    parser.add_argument("--tone-cycles", type=int, help="tone periods in the recorded cycles (default: odd bin nearest a fifth of the band)")
    parser.add_argument("--phase", type=float, default=0.0, help="tone phase at the first sample, degrees")
    parser.add_argument("--dc", type=float, default=0.0, help="DC input in units of full scale")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    parser.add_argument("--noise", choices=("on", "off"), default="on")
    parser.add_argument("--mismatch", choices=("on", "off"), default="on", help="comparator offset and DAC unit draw")
    parser.add_argument("--mismatch-seed", type=int, default=1)
    parser.add_argument("--steps", type=int, default=8, help="integration steps per period, at most")
    parser.add_argument("--records", type=int, default=1,
                        help="records from one compile, phase advanced by 360/N degrees and seed by one from each to the next")
    parser.add_argument("--record", help="record file; several records get _000, _001 ... (default: dout.txt in the workdir)")
    parser.add_argument("--trace", help="also write each cycle's DOUT, DWA pointer and DAC selects here (one record only)")
    parser.add_argument("--workdir", help="folder for the include, the compiled model and the records")
    parser.add_argument("--include-only", action="store_true",
                        help="write the parameter include into the workdir for another bench, and stop")
    parser.add_argument("--ideal", action="store_true",
                        help="replace the file's OTA, adder, quantizer, DAC and delays by ideal ones, network at the design coefficients")
    args = parser.parse_args(argv)

    if args.cycles < 1 or args.settle < 0 or args.records < 1 or args.steps < 1:
        parser.error("cycles, records and steps must be at least 1, settle at least 0")
    if args.trace and args.records > 1:
        parser.error("--trace takes one record")
    amplitude = args.amplitude if args.amplitude is not None else (0.0 if args.dc else MINUS_6_DBFS)
    tone_cycles = 0
    if amplitude:
        tone_cycles = args.tone_cycles or band_fifth_bin(args.cycles)
    workdir = Path(args.workdir or root / "build" / "model" / args.rate)

    try:
        if args.include_only:
            write_parameters(args.params, args.rate, workdir, args.ideal)
            return 0
        values, image = prepare(args.params, args.rate, workdir, ideal=args.ideal)
        period = values["PERIOD_S"]
        records = record_paths(args.record or workdir / "dout.txt", args.records)
        errors = []
        for index, path in enumerate(records):
            stimulus = {
                "cycles": args.cycles, "settle": args.settle, "amplitude": amplitude,
                "tone_hz": tone_cycles / (args.cycles * period), "tone_cycles": tone_cycles,
                "phase": args.phase + index * 360.0 / args.records, "dc": args.dc,
                "input_fs": amplitude if tone_cycles else args.dc,
                "noise": args.noise == "on", "seed": args.seed + index,
                "mismatch": args.mismatch == "on", "mismatch_seed": args.mismatch_seed,
                "steps": args.steps,
            }
            started = time.monotonic()
            text, log = run_record(image, stimulus, path, args.trace)
            if index == 0:
                print("\n".join(line for line in log.splitlines() if line.startswith("mismatch")))
            line = f"{path}: {args.settle + args.cycles} cycles in {time.monotonic() - started:.1f} s"
            high, low, clipped = output_extremes(log)
            line += f", output_high_v = {high:.4f}, output_low_v = {low:.4f}, clipped_steps = {clipped}"
            if tone_cycles:
                result = analyse_record(text, args.rate)
                errors.append(result["inband_error_power"])
                line += f", sndr_db = {result['sndr_db']:.2f}, inband_error_db = {result['inband_error_db']:.2f}"
            print(line)
        if len(errors) > 1:
            mean = sum(errors) / len(errors)
            print(f"power mean of {len(errors)} records: inband_error_db = {10 * math.log10(mean / 0.5):.2f}")
    except (ModelError, SpectrumError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
