#!/usr/bin/env python3
"""Longer sweeps of the loop model on the corners' own parameter files, outside CI."""

import argparse
import copy
import json
import math
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# run as a file from the project root, the package lives one folder up
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import network, run_model  # noqa: E402
from model.ideal_loop import band_fifth_bin  # noqa: E402
from scripts.sndr import BAND_HZ, SpectrumError, analyse_record, worst_corner  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARAMS_DIR = ROOT / "build" / "sweeps" / "blocks" / "spec" / "model"
WORK_DIR = ROOT / "build" / "sweeps"

SIGNOFF_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SWING_CORNERS = ["ff_cold", "ss_bcs_cold"]
CYCLES = 8192
SETTLE = 64
WORKERS = 2
MINUS_6_DBFS = 10 ** (-6 / 20)

# RC against the file's own, with the trim's reach at 27 C and over temperature inside
RC_FACTORS = [0.80, 0.87, 0.94, 0.965, 1.00, 1.035, 1.06, 1.15, 1.235]
LOOP_DELAYS_TS = [0.50, 0.52, 0.54, 0.56, 0.58, 0.60, 0.62]
TRIM_FACTORS = [0.94, 0.965, 1.00, 1.035, 1.06]

# A -6 dBFS tone can drive a stable loop with a short RC into the OTA's limit, so stability is
# judged on a small tone: a loop whose OTA still reaches its limit there, or whose record has
# no tone, is taken as unstable.
PROBE_DBFS = -20.0

# the OTA outputs sit at VREF a side, and the model is differential only
OUTPUT_COMMON_MODE_V = 0.5


class SweepError(Exception):
    pass


# parameter files

def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no parameter file at {path}; make sweep_params writes the corners' files")
    try:
        tree = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    if not isinstance(tree, dict) or "rates" not in tree:
        raise SweepError(f"{path} is not a model parameter file")
    return tree


def corner_file(folder, corner):
    return Path(folder) / corner / "params.json"


def scale_rc(tree, rate, factor):
    """A copy with C1 and C2 of one rate scaled, so that every RC of the loop moves by factor."""
    if not factor > 0:
        raise SweepError(f"RC factor {factor} must be above zero")
    scaled = copy.deepcopy(tree)
    elements = scaled["rates"][rate]["network"]
    elements["c1_f"] *= factor
    elements["c2_f"] *= factor
    return scaled


def set_loop_delay(tree, rate, delay_ts):
    """A copy whose two delays are scaled together so that the quantizer-input delay is delay_ts."""
    scaled = copy.deepcopy(tree)
    values = scaled["rates"][rate]
    delay = values["delay"]
    if not delay["quantizer_input_s"] > 0 or not delay_ts > 0:
        raise SweepError("loop delays must be above zero")
    ratio = delay_ts * values["period_s"] / delay["quantizer_input_s"]
    delay["quantizer_input_s"] *= ratio
    delay["dac_s"] *= ratio
    return scaled


def loop_delay_ts(tree, rate):
    values = tree["rates"][rate]
    return values["delay"]["quantizer_input_s"] / values["period_s"]


def rc_against_period(tree, rate):
    """The input leg over n2, times C1, against Ts, which is 1 for the designed network."""
    values = tree["rates"][rate]
    return values["network"]["r_input_g_ohm"] * values["network"]["c1_f"] / (network.design()["n2"] * values["period_s"])


# model runs

def stimuli(period, records, amplitude=MINUS_6_DBFS, noise=True, mismatch_seed=1):
    """Records with the tone phase stepped by 360/records degrees and the noise seed by one."""
    tone_cycles = band_fifth_bin(CYCLES)
    return [{
        "cycles": CYCLES, "settle": SETTLE, "amplitude": amplitude,
        "tone_hz": tone_cycles / (CYCLES * period), "tone_cycles": tone_cycles,
        "phase": index * 360.0 / records, "dc": 0.0, "input_fs": amplitude,
        "noise": noise, "seed": 1 + index,
        "mismatch": True, "mismatch_seed": mismatch_seed, "steps": 8,
    } for index in range(records)]


def run_point(tree, rate, folder, stimulus_list):
    """Compile the model for one parameter set and run its records.

    Each record gives its tone and error power, or the reason it has no tone, and the OTA
    output extremes.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "params.json"
    params.write_text(json.dumps(tree, indent=1) + "\n")
    try:
        _, image = run_model.prepare(params, rate, folder)
        records = []
        for index, stimulus in enumerate(stimulus_list):
            text, log = run_model.run_record(image, stimulus, folder / f"dout_{index:03d}.txt")
            high, low, clipped = run_model.output_extremes(log)
            record = {"phase": stimulus["phase"], "seed": stimulus["seed"], "output_high_v": high,
                      "output_low_v": low, "clipped_steps": clipped}
            try:
                result = analyse_record(text, rate)
                record.update(signal_power=0.5 * 10 ** (result["tone_dbfs"] / 10),
                              error_power=result["inband_error_power"], sndr_db=result["sndr_db"])
            except SpectrumError as error:
                record["failure"] = str(error)
            records.append(record)
    except run_model.ModelError as error:
        raise SweepError(f"{folder}: {error}") from None
    return records


def run_points(points, workers=WORKERS):
    """Run (key, tree, rate, folder, stimuli) points, at most workers at a time, in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(point[0], pool.submit(run_point, *point[1:])) for point in points]
        return {key: future.result() for key, future in futures}


def power_mean_sndr(records):
    """SNDR of the power means of tone and error over records, or None if one has no tone."""
    if not records:
        raise SweepError("no records to average")
    if any("failure" in record for record in records):
        return None
    signal = sum(record["signal_power"] for record in records) / len(records)
    error = sum(record["error_power"] for record in records) / len(records)
    return 10 * math.log10(signal / error)


def summarise(records):
    sndr = [record["sndr_db"] for record in records if "sndr_db" in record]
    return {
        "sndr_db": power_mean_sndr(records),
        "record_min_db": min(sndr) if sndr else None,
        "record_max_db": max(sndr) if sndr else None,
        "failed_records": sum("failure" in record for record in records),
        "output_high_v": max(record["output_high_v"] for record in records),
        "output_low_v": min(record["output_low_v"] for record in records),
        "clipped_steps": sum(record["clipped_steps"] for record in records),
        "records": len(records),
    }


# tables

def markdown_table(header, rows):
    """A Markdown table. None prints as a dash and floats as they come, so round them first."""
    if not header or any(len(row) != len(header) for row in rows):
        raise SweepError("every table row needs one cell a column")

    def cell(value):
        return "-" if value is None else str(value)

    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(value) for value in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def decibels(value):
    return None if value is None else f"{value:.1f}"


def commit():
    """The commit of the working tree, marked when files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=ROOT, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git cannot name the commit: {error}") from None
    return head + (" with changes in the working tree" if dirty else "")


def provenance(files):
    lines = [f"Commit: {commit()}"]
    for corner, path in files.items():
        tree = read_parameters(path)
        if tree.get("corner") != corner:
            raise SweepError(f"{path} holds corner {tree.get('corner')!r}, not {corner}")
        lines.append(f"Parameter file: {corner}, {Path(path).resolve().relative_to(ROOT)} ({tree.get('netlist')})")
    return lines


def report(name, text, data, started, cpu_before):
    """Write the tables and the raw figures, and print the tables with the run's cost."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - cpu_before
    text += f"\nRun time: {time.monotonic() - started:.0f} s, {cpu / 60:.1f} CPU-minutes in Icarus.\n"
    folder = WORK_DIR / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.md").write_text(text)
    (folder / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
    print(text, end="")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# sweeps

def corner_figures(files, records):
    """Power-mean SNDR at -6 dBFS of each file as it stands, both rates."""
    points = []
    for corner, path in files.items():
        tree = read_parameters(path)
        for rate in ("fast", "slow"):
            period = tree["rates"][rate]["period_s"]
            points.append(((corner, rate), tree, rate, WORK_DIR / "corners" / f"{corner}_{rate}",
                           stimuli(period, records)))
    return {key: summarise(value) for key, value in run_points(points).items()}


def delay_sweep(args):
    started, cpu_before = time.monotonic(), children_cpu()
    files = {corner: corner_file(args.params_dir, corner) for corner in SIGNOFF_CORNERS}
    lines = provenance(files)

    corners = corner_figures(files, args.corner_records)
    rows = []
    for corner in SIGNOFF_CORNERS:
        tree = read_parameters(files[corner])
        rows.append([corner, tree["rates"]["fast"]["trim_code"], f"{rc_against_period(tree, 'fast'):.3f}",
                     f"{loop_delay_ts(tree, 'fast'):.3f}",
                     decibels(corners[(corner, "fast")]["sndr_db"]), decibels(corners[(corner, "slow")]["sndr_db"])])
    fast = {corner: corners[(corner, "fast")]["sndr_db"] for corner in SIGNOFF_CORNERS}
    if any(value is None for value in fast.values()):
        raise SweepError(f"a corner's record has no tone: {fast}")
    worst = worst_corner(fast)
    text = "\n".join(lines) + "\n\n"
    text += f"Corners at -6 dBFS, power mean of {args.corner_records} records:\n\n"
    text += markdown_table(["Corner", "TRIM code", "RC / Ts", "Delay to q, Ts", "SNDR 16 MS/s, dB", "SNDR 8 MS/s, dB"], rows)
    text += f"\nWorst corner at 16 MS/s: {worst}\n"

    # RC against total loop delay at the worst corner
    base = read_parameters(files[worst])
    period = base["rates"]["fast"]["period_s"]
    points = []
    for factor in RC_FACTORS:
        for delay in LOOP_DELAYS_TS:
            tree = set_loop_delay(scale_rc(base, "fast", factor), "fast", delay)
            points.append(((factor, delay), tree, "fast", WORK_DIR / "delay" / f"rc{factor:.3f}_d{delay:.2f}",
                           stimuli(period, args.records)))
    grid = {key: summarise(value) for key, value in run_points(points).items()}
    points = [(key, tree, rate, Path(str(folder) + "_probe"),
               stimuli(period, args.probe_records, amplitude=10 ** (PROBE_DBFS / 20)))
              for key, tree, rate, folder, _ in points]
    probe = {key: summarise(value) for key, value in run_points(points).items()}
    unstable = sorted(key for key, value in probe.items() if value["sndr_db"] is None or value["clipped_steps"])

    def mark(key):
        value = grid[key]
        label = decibels(value["sndr_db"]) or "no tone"
        if value["clipped_steps"]:
            label += " c"
        return label + (" u" if key in unstable else "")

    header = ["RC / file's RC"] + [f"{delay:.2f} Ts" for delay in LOOP_DELAYS_TS]
    rows = [[f"{factor:.3f}"] + [mark((factor, delay)) for delay in LOOP_DELAYS_TS] for factor in RC_FACTORS]
    text += (f"\nSNDR at 16 MS/s, {worst}, power mean of {args.records} records, dB (c: the OTA reached its "
             f"output limit, u: unstable, the OTA also reached it with a {PROBE_DBFS:g} dBFS tone):\n\n")
    text += markdown_table(header, rows)
    text += "\nUnstable points: " + (", ".join(f"RC {f:.3f} at {d:.2f} Ts" for f, d in unstable) or "none") + "\n"
    rows = [[f"{factor:.3f}"] + [f"{probe[(factor, delay)]['output_high_v'] - probe[(factor, delay)]['output_low_v']:.2f}"
                                 for delay in LOOP_DELAYS_TS] for factor in RC_FACTORS]
    text += (f"\nPeak-to-peak OTA output with a {PROBE_DBFS:g} dBFS tone, {args.probe_records} records, V "
             f"(the limit is {2 * base['rates']['fast']['ota']['output_limit_v']:.2f} V):\n\n")
    text += markdown_table(header, rows)

    # trim step at the worst corner's own delay, more records a point
    points = [(factor, scale_rc(base, "fast", factor), "fast", WORK_DIR / "trim" / f"rc{factor:.3f}",
               stimuli(period, args.trim_records)) for factor in TRIM_FACTORS]
    trim = {key: summarise(value) for key, value in run_points(points).items()}
    reference = trim[1.00]["sndr_db"]
    if reference is None or any(value["sndr_db"] is None for value in trim.values()):
        raise SweepError("a trim-step record has no tone")
    rows = [[f"{factor:.3f}", decibels(trim[factor]["sndr_db"]), f"{trim[factor]['sndr_db'] - reference:+.2f}",
             f"{trim[factor]['record_min_db']:.1f} to {trim[factor]['record_max_db']:.1f}"] for factor in TRIM_FACTORS]
    text += (f"\nTrim step at {worst}, its own delay of {loop_delay_ts(base, 'fast'):.3f} Ts, "
             f"power mean of {args.trim_records} records:\n\n")
    text += markdown_table(["RC / file's RC", "SNDR, dB", "Against 1.000, dB", "Single records, dB"], rows)
    inner = min(trim[factor]["sndr_db"] for factor in (0.965, 1.00, 1.035)) - reference
    outer = min(value["sndr_db"] for value in trim.values()) - reference
    text += f"\nLargest loss within ±3.5%: {-inner:.2f} dB, within ±6%: {-outer:.2f} dB\n"

    data = {"corners": {f"{c}/{r}": v for (c, r), v in corners.items()}, "worst": worst,
            "grid": {f"{f}/{d}": v for (f, d), v in grid.items()},
            "probe": {f"{f}/{d}": v for (f, d), v in probe.items()}, "trim": {str(f): v for f, v in trim.items()}}
    report("delay_sweep", text, data, started, cpu_before)


def swing_runs(args):
    started, cpu_before = time.monotonic(), children_cpu()
    files = {corner: corner_file(args.params_dir, corner) for corner in SWING_CORNERS}
    lines = provenance(files)
    amplitude = 10 ** (-2 / 20)
    points = []
    for corner, path in files.items():
        tree = read_parameters(path)
        for rate in ("fast", "slow"):
            points.append(((corner, rate), tree, rate, WORK_DIR / "swing" / f"{corner}_{rate}",
                           stimuli(tree["rates"][rate]["period_s"], args.records, amplitude=amplitude)))
    results = {key: summarise(value) for key, value in run_points(points).items()}

    rows = []
    for (corner, rate), value in results.items():
        tree = read_parameters(files[corner])
        limit = tree["rates"][rate]["ota"]["output_limit_v"]
        high, low = value["output_high_v"], value["output_low_v"]
        rows.append([corner, "16 MS/s" if rate == "fast" else "8 MS/s", f"{high:+.3f} / {low:+.3f}",
                     f"{OUTPUT_COMMON_MODE_V - max(high, -low) / 2:.3f} to {OUTPUT_COMMON_MODE_V + max(high, -low) / 2:.3f}",
                     f"{limit:.3f}", value["clipped_steps"], decibels(value["sndr_db"]),
                     f"{value['record_min_db']:.1f} to {value['record_max_db']:.1f}" if value["record_min_db"] is not None else "-"])
    text = "\n".join(lines) + "\n\n"
    text += f"-2 dBFS tone at a fifth of the band, {args.records} records a row (phases and noise seeds stepped):\n\n"
    text += markdown_table(["Corner", "Rate", "Peak y, V (high / low)", "Each side, V", "Output limit, V",
                            "Clipped steps", "SNDR, dB", "Single records, dB"], rows)
    report("swing_runs", text, {f"{c}/{r}": v for (c, r), v in results.items()}, started, cpu_before)


def one_corner(args, corner):
    """Provenance lines and parameters of one corner's file."""
    files = {corner: corner_file(args.params_dir, corner)}
    return provenance(files), read_parameters(files[corner])


def seed_spread(args):
    started, cpu_before = time.monotonic(), children_cpu()
    lines, tree = one_corner(args, "ss_hot")
    points = []
    for rate in ("fast", "slow"):
        period = tree["rates"][rate]["period_s"]
        for seed in range(1, args.seeds + 1):
            points.append(((rate, seed), tree, rate, WORK_DIR / "seeds" / f"{rate}_{seed:02d}",
                           stimuli(period, args.records, mismatch_seed=seed)))
    results = run_points(points)

    text = "\n".join(lines) + "\n\n"
    data = {}
    for rate in ("fast", "slow"):
        rows, means, firsts = [], [], []
        for seed in range(1, args.seeds + 1):
            records = results[(rate, seed)]
            value = summarise(records)
            if value["sndr_db"] is None:
                raise SweepError(f"mismatch seed {seed} at {rate}: a record has no tone")
            means.append(value["sndr_db"])
            firsts.append(records[0]["sndr_db"])
            data[f"{rate}/{seed}"] = value
            rows.append([seed, f"{records[0]['sndr_db']:.1f}", decibels(value["sndr_db"])])
        mean = sum(means) / len(means)
        deviation = math.sqrt(sum((value - mean) ** 2 for value in means) / (len(means) - 1))
        worst = min(range(len(means)), key=lambda index: means[index])
        text += (f"{'16' if rate == 'fast' else '8'} MS/s, -6 dBFS, mismatch seeds 1 to {args.seeds}, "
                 f"{args.records} records a seed:\n\n")
        text += markdown_table(["Mismatch seed", "First record, dB", "Power mean, dB"], rows)
        text += (f"\nMean {mean:.2f} dB, standard deviation {deviation:.2f} dB, range {min(means):.2f} to "
                 f"{max(means):.2f} dB, worst seed {worst + 1}. First records range {min(firsts):.2f} to "
                 f"{max(firsts):.2f} dB.\n\n")
    report("seed_spread", text, data, started, cpu_before)


def sndr_level(args):
    started, cpu_before = time.monotonic(), children_cpu()
    lines, tree = one_corner(args, "tt")
    levels = [-60 + 3 * step for step in range(21)]
    points = []
    for rate in ("fast", "slow"):
        period = tree["rates"][rate]["period_s"]
        for level in levels:
            points.append(((rate, level), tree, rate, WORK_DIR / "level" / f"{rate}_{-level:02d}",
                           stimuli(period, args.records, amplitude=10 ** (level / 20))))
    results = {key: summarise(value) for key, value in run_points(points).items()}

    rows, peaks = [], {}
    for level in levels:
        rows.append([level] + [decibels(results[(rate, level)]["sndr_db"]) or "under error" for rate in ("fast", "slow")])
    for rate in ("fast", "slow"):
        found = [(results[(rate, level)]["sndr_db"], level) for level in levels
                 if results[(rate, level)]["sndr_db"] is not None]
        peaks[rate] = max(found)
    text = "\n".join(lines) + "\n\n"
    text += f"Tone at a fifth of the band, {args.records} records a level, power mean:\n\n"
    text += markdown_table(["Input, dBFS", "SNDR 16 MS/s, dB", "SNDR 8 MS/s, dB"], rows)
    for rate in ("fast", "slow"):
        text += (f"\nPeak SNDR at {'16' if rate == 'fast' else '8'} MS/s: {peaks[rate][0]:.1f} dB at "
                 f"{peaks[rate][1]} dBFS")
    text += "\n"
    label = f"make sndr_level: model/sweep.py level, tt parameter file, commit {commit()}"
    plot_level(levels, results, args.plot, label)
    report("sndr_level", text, {f"{r}/{l}": v for (r, l), v in results.items()}, started, cpu_before)


def plot_level(levels, results, output, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for rate, name in (("fast", "16 MS/s, 500 kHz"), ("slow", "8 MS/s, 250 kHz")):
        shown = [(level, results[(rate, level)]["sndr_db"]) for level in levels
                 if results[(rate, level)]["sndr_db"] is not None]
        axes.plot([level for level, _ in shown], [value for _, value in shown], marker="o", markersize=3,
                  linewidth=1.0, label=name)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Loop model, SNDR against input level at tt", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.text(0.01, 0.01, f"Run: {label}.\nGenerated by model/sweep.py.", fontsize=7, color="dimgray", va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    pyplot.close(figure)


def noise_estimate(args):
    started, cpu_before = time.monotonic(), children_cpu()
    lines, tree = one_corner(args, "tt")
    vref = tree["vref_v"]
    points = []
    for rate in ("fast", "slow"):
        period = tree["rates"][rate]["period_s"]
        for noise in (False, True):
            points.append(((rate, noise), tree, rate, WORK_DIR / "noise" / f"{rate}_{'on' if noise else 'off'}",
                           stimuli(period, args.records, noise=noise)))
    results = run_points(points)

    # powers in units of a full-scale sine (amplitude 1, power 0.5), full scale is vref differential,
    # and µV² is 1e-6 V² as in the level plan
    tone = (MINUS_6_DBFS * vref) ** 2 / 2
    rows, data = [], {}
    for rate in ("fast", "slow"):
        values = tree["rates"][rate]["noise"]
        density = values["input_v2_per_hz"]
        if "estimate from .noise" not in str(values.get("estimate", "")):
            raise SweepError(f"the {rate} noise density is not labelled as an estimate from .noise")
        thermal = density * BAND_HZ[rate]
        quiet = sum(r["error_power"] for r in results[(rate, False)]) / args.records * vref ** 2
        noisy = sum(r["error_power"] for r in results[(rate, True)]) / args.records * vref ** 2
        data[rate] = {"density_v2_per_hz": density, "noise_v2": thermal, "quantization_v2": quiet,
                      "with_noise_v2": noisy}
        rows.append(["16 MS/s" if rate == "fast" else "8 MS/s", f"{density:.3g}", f"{thermal * 1e6:.4f}",
                     f"{10 * math.log10(tone / thermal):.1f}", f"{quiet * 1e6:.3f}",
                     f"{10 * math.log10(tone / quiet):.1f}", f"{noisy * 1e6:.3f}"])
    text = "\n".join(lines) + "\n\n"
    text += (f"In-band noise of the model's source (estimate from .noise) against the in-band error with the "
             f"noise off, -6 dBFS tone, mismatch draw of seed 1, power mean of {args.records} records:\n\n")
    text += markdown_table(["Rate", "Density, V²/Hz", "Noise in band, µV²", "Below the tone, dB",
                            "Error without noise, µV²", "Below the tone, dB", "Error with noise, µV²"], rows)
    report("noise_estimate", text, data, started, cpu_before)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-dir", default=str(PARAMS_DIR),
                        help="folder with CORNER/params.json from the model bench")
    commands = parser.add_subparsers(dest="command", required=True)
    delay = commands.add_parser("delay", help="RC against loop delay at the worst corner, then the trim step")
    delay.add_argument("--records", type=int, default=4, help="records a point of the RC and delay table")
    delay.add_argument("--trim-records", type=int, default=64, help="records a point of the trim-step table")
    delay.add_argument("--probe-records", type=int, default=2, help="small-tone records a point for stability")
    delay.add_argument("--corner-records", type=int, default=16, help="records a corner and rate for the worst-corner pick")
    swing = commands.add_parser("swing", help="-2 dBFS at ff_cold and ss_bcs_cold with the OTA output peak")
    swing.add_argument("--records", type=int, default=8)
    seeds = commands.add_parser("seeds", help="mismatch seeds at ss_hot")
    seeds.add_argument("--seeds", type=int, default=10)
    seeds.add_argument("--records", type=int, default=4)
    level = commands.add_parser("level", help="SNDR against input level at tt")
    level.add_argument("--records", type=int, default=4)
    level.add_argument("--plot", default=str(ROOT / "doc" / "img" / "sndr_vs_level.png"))
    noise = commands.add_parser("noise", help="the model's noise source against the quantization error at tt")
    noise.add_argument("--records", type=int, default=16)
    args = parser.parse_args(argv)
    if min(getattr(args, name, 2) for name in ("records", "trim_records", "probe_records", "corner_records", "seeds")) < 2:
        parser.error("records and seeds must be at least 2")

    sweeps = {"delay": delay_sweep, "swing": swing_runs, "seeds": seed_spread, "level": sndr_level,
              "noise": noise_estimate}
    try:
        sweeps[args.command](args)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
