#!/usr/bin/env python3
"""Parameters of the loop model from this corner's block simulations, then the model's SNDR."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]

# run as a file from the project root, the package lives one folder up
sys.path.insert(0, str(ROOT))
from model import run_model as runner  # noqa: E402
from model.ideal_loop import band_fifth_bin  # noqa: E402
from scripts.cores import run_in_order  # noqa: E402
from scripts.sndr import SpectrumError, analyse_record  # noqa: E402

BENCHES = ROOT / "benches"
DECKS = BENCHES / "model"

RATES = {"fast": {"rate": 1, "period_s": 62.5e-9, "band_hz": 500e3},
         "slow": {"rate": 0, "period_s": 125e-9, "band_hz": 250e3}}

# the specification's sigma limits, drawn afresh for each model record
COMPARATOR_OFFSET_SIGMA_V = 0.010
DAC_UNIT_SIGMA = 0.005
MISMATCH_DRAWS = 10
MODEL_CYCLES = 8192
MODEL_SETTLE = 64
MINUS_6_DBFS = 10 ** (-6 / 20)

# falling code steps that the delay to q is averaged over, at least
MINIMUM_DELAY_STEPS = 3

# the incremental gain at which the OTA counts as no longer following, against its gain at y = 0
OUTPUT_LIMIT_GAIN_SHARE = 0.1

# output levels of the compression knots on each side, as shares of the output limit
COMPRESSION_SHARES = (0.3, 0.5, 0.65, 0.8, 0.9, 1.0)

NOISE_LABEL = ("estimate from .noise of the network, DAC legs and OTA in the loop, referred to VIN "
               "and averaged over the band; the transistors are silent in transient")

INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b|no such vector|"
                     r"doanalyses|could not find|unknown subckt|cannot open", re.IGNORECASE | re.MULTILINE)


class ExtractionError(Exception):
    pass


# deck assembly

def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, defined, depth=0):
    """Lines of a deck file with its includes inlined.

    A file whose subcircuits all come with the signoff netlist is left out, so the core is
    always the netlist's (the extracted one where the configuration gives its layout).
    """
    if depth > 8:
        raise ExtractionError(f"{path}: includes nest too deep")
    try:
        text = path.read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            raise ExtractionError(f"{path}: included file {target} is missing")
        names = subckt_names(target.read_text())
        if names and names <= defined:
            lines.append(f"* {target.name}: from the signoff netlist")
            continue
        lines.extend(expand(target, defined, depth + 1))
    return lines


def assemble_deck(deck, header, netlist, parameters=None):
    """A runnable deck: its title, signoff's header and netlist, the parameters, then its body."""
    defined = subckt_names(Path(netlist).read_text())
    if not defined:
        raise ExtractionError(f"{netlist} defines no subcircuit")
    body = expand(Path(deck), defined)
    if not body or body[0].lstrip().startswith((".", "*")):
        raise ExtractionError(f"{deck} has no title line")
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines += body[1:]
    return "\n".join(lines) + "\n"


# simulation runs

def run_ngspice(folder, name, text):
    """Run one deck in its own folder. Returns the log text and the CPU seconds it took.

    Any failure raises: an exit code, a stop, an error line or a failed analysis.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # Messages go to a file of their own: ngspice writes them unbuffered, and in one shared
    # file they can land inside a buffered figure line and cut it in two.
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as messages:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=messages)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    message_text = (folder / f"{name}.err").read_text(errors="replace")
    failure = FAILURE.search(log_text) or FAILURE.search(message_text)
    if process.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {process.returncode}"
        raise ExtractionError(f"ngspice failed on {deck} ({reason}), see {name}.log and {name}.err")
    return log_text, usage.ru_utime + usage.ru_stime


def figures(log_text, names, where):
    """The last value printed under each name. A missing or non-finite one fails."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            # print adds the plot's name to a vector of another plot (op1.q_none)
            found[match.group(1).lower().rsplit(".", 1)[-1]] = float(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise ExtractionError(f"{where}: figure {name} is missing from the log")
        if not math.isfinite(found[name]):
            raise ExtractionError(f"{where}: figure {name} is {found[name]}")
        values[name] = found[name]
    return values


def read_columns(path, columns):
    """Numeric table written by wrdata, checked for its column count."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = numpy.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 3 or not numpy.all(numpy.isfinite(data)):
        raise ExtractionError(f"{path}: expected {columns} finite columns")
    return data


# OTA

def fit_two_poles_one_zero(frequency, response, iterations=30):
    """Fit A0 (1 - s/wz) / ((1 + s/wp1)(1 + s/wp2)) to a measured response.

    Sanathanan-Koerner iteration on N(s) - A(s)(D(s) - 1) = A(s), weighted so that the
    residual is the relative error. Returns dc_gain, pole1_hz, pole2_hz and the signed zero_hz
    (positive in the right half plane).
    """
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if len(frequency) < 5 or len(frequency) != len(response):
        raise ExtractionError("too few points to fit the OTA")
    scale = 2 * math.pi * frequency[-1]
    s = 1j * 2 * math.pi * frequency / scale
    denominator = numpy.ones_like(s)
    coefficients = None
    for _ in range(iterations):
        weight = 1 / numpy.abs(response * denominator)
        columns = numpy.stack([numpy.ones_like(s), s, -response * s, -response * s * s], axis=1) * weight[:, None]
        target = response * weight
        matrix = numpy.concatenate([columns.real, columns.imag])
        vector = numpy.concatenate([target.real, target.imag])
        solution = numpy.linalg.lstsq(matrix, vector, rcond=None)[0]
        if coefficients is not None and numpy.allclose(solution, coefficients, rtol=1e-12, atol=0):
            break
        coefficients = solution
        denominator = 1 + coefficients[2] * s + coefficients[3] * s * s
    a0, a1, b1, b2 = coefficients
    if a0 <= 0 or a1 == 0 or b2 <= 0 or b1 <= 0:
        raise ExtractionError(f"the OTA fit has no stable two-pole form (a0 {a0:g}, a1 {a1:g}, b1 {b1:g}, b2 {b2:g})")
    discriminant = b1 * b1 - 4 * b2
    if discriminant <= 0:
        raise ExtractionError("the OTA fit gives a complex pole pair, not two real poles")
    roots = sorted([(b1 - math.sqrt(discriminant)) / (2 * b2), (b1 + math.sqrt(discriminant)) / (2 * b2)])
    return {
        "dc_gain": a0,
        "pole1_hz": roots[0] * scale / (2 * math.pi),
        "pole2_hz": roots[1] * scale / (2 * math.pi),
        "zero_hz": -a0 / a1 * scale / (2 * math.pi),
    }


def two_poles_one_zero(frequency, fit):
    s = 1j * numpy.asarray(frequency, dtype=float)
    return (fit["dc_gain"] * (1 - s / fit["zero_hz"])
            / ((1 + s / fit["pole1_hz"]) * (1 + s / fit["pole2_hz"])))


def unity_gain_frequency(frequency, response):
    """Last fall of |A| through 1, interpolated in log frequency."""
    magnitude = numpy.abs(response)
    falls = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise ExtractionError("the OTA gain never falls through unity in the sweep")
    k = falls[-1]
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return math.exp(math.log(frequency[k]) + fraction * (math.log(frequency[k + 1]) - math.log(frequency[k])))


def fit_ota(frequency, gain):
    """Fit of the OTA's gain into its loop load up to its unity-gain frequency, with its worst errors."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if not gain[0].real > 0:
        raise ExtractionError("the OTA gain is not positive at the lowest frequency")
    ugf = unity_gain_frequency(frequency, gain)
    band = frequency <= ugf
    fit = fit_two_poles_one_zero(frequency[band], gain[band])
    ratio = two_poles_one_zero(frequency[band], fit) / gain[band]
    fit["ugf_hz"] = ugf
    fit["error_db"] = float(numpy.max(numpy.abs(20 * numpy.log10(numpy.abs(ratio)))))
    fit["error_deg"] = float(numpy.max(numpy.abs(numpy.degrees(numpy.angle(ratio)))))
    return fit


def output_limit(current, output, summing, share=OUTPUT_LIMIT_GAIN_SHARE):
    """Differential output at which the incremental gain has fallen to share of its value at y = 0.

    The abscissa is the swept current into the summing nodes, which is exact, where V(G) would
    carry the simulator's tolerance. V(G) only checks the sign, y = -A vg. The smaller of the
    two sides is returned.
    """
    current = numpy.asarray(current, dtype=float)
    output = numpy.asarray(output, dtype=float)
    summing = numpy.asarray(summing, dtype=float)
    if len(current) < 5 or numpy.any(numpy.diff(current) <= 0):
        raise ExtractionError("the transfer sweep must rise in current")
    falls = (output[:-1] > 0) & (output[1:] <= 0)
    rises = (output[:-1] < 0) & (output[1:] >= 0)
    crossings = numpy.nonzero(falls | rises)[0]
    if len(crossings) != 1:
        raise ExtractionError(f"the OTA transfer crosses zero {len(crossings)} times, not once")
    centre = crossings[0]
    if (output[centre + 1] - output[centre]) * (summing[centre + 1] - summing[centre]) >= 0:
        raise ExtractionError("the OTA output rises with V(G), so y = -A vg does not hold")

    slope = numpy.abs(numpy.gradient(output, current))
    reference = numpy.mean(slope[max(centre - 1, 0):centre + 3])
    limits = []
    for direction in (1, -1):
        k = centre + (1 if direction > 0 else 0)
        while 0 <= k < len(slope) and slope[k] >= share * reference:
            k += direction
        if not 0 <= k < len(slope):
            raise ExtractionError("the OTA gain does not fall off within the transfer sweep")
        inner = k - direction
        fraction = (slope[inner] - share * reference) / (slope[inner] - slope[k])
        limits.append(abs(output[inner] + fraction * (output[k] - output[inner])))
    return min(limits)


def compression_knots(current, output, limit, shares=COMPRESSION_SHARES):
    """Knots of the OTA's output compression as (linear output, output) pairs, negative side first.

    The linear output is what the OTA would give with its gain at y = 0 held, taken from the
    swept current, so each knot pairs it with the output that the transistors reach at the
    same current. The knots lie at the given shares of the output limit on each side.
    """
    current = numpy.asarray(current, dtype=float)
    output = numpy.asarray(output, dtype=float)
    falls = (output[:-1] > 0) & (output[1:] <= 0)
    rises = (output[:-1] < 0) & (output[1:] >= 0)
    crossing = numpy.nonzero(falls | rises)[0]
    if len(crossing) != 1:
        raise ExtractionError(f"the OTA transfer crosses zero {len(crossing)} times, not once")
    k = crossing[0]
    centre = current[k] - output[k] * (current[k + 1] - current[k]) / (output[k + 1] - output[k])
    slope = numpy.gradient(output, current)
    gain = numpy.mean(slope[max(k - 1, 0):k + 3])

    # y falls as the current rises, so both are turned round for the interpolation
    rising = output[::-1] if gain < 0 else output
    rising_current = current[::-1] if gain < 0 else current
    if numpy.any(numpy.diff(rising) <= 0):
        raise ExtractionError("the OTA transfer is not monotonic")
    levels = [-limit * share for share in reversed(shares)] + [0.0] + [limit * share for share in shares]
    if levels[0] < rising[0] or levels[-1] > rising[-1]:
        raise ExtractionError(f"the OTA transfer does not reach ±{limit:.3f} V within the sweep")
    linear = [gain * (numpy.interp(level, rising, rising_current) - centre) for level in levels]
    linear[len(shares)] = 0.0
    return [float(value) for value in linear], levels


def inband_average(frequency, density):
    """Mean of a one-sided noise density (V/sqrt(Hz)) over its frequency span, in V^2/Hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise ExtractionError("the noise sweep must rise in frequency")
    area = numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequency))
    return float(area / (frequency[-1] - frequency[0]))


# network, DAC and adder

def network_elements(values, vref):
    """Element values per side from the held-node currents of benches/model/network.sp.

    Currents are P less N and flow from the network into the holding sources, so a driven
    port's own current is minus its admittance. A differential drive of 1 V gives per-side
    conductances directly, and the shunt between the two a nodes counts twice.
    """
    omega = 2 * math.pi * values["frequency_hz"]
    c1 = values["drive_a_g_im"] / omega
    c2 = values["drive_a_y_im"] / omega
    shunt = values["common_a_re"] - values["drive_a_a_re"]
    elements = {
        "r_input_g_ohm": 1 / values["input_g_re"],
        "r_input_a_ohm": 1 / values["input_a_re"],
        "r_dac_g_ohm": 2 * vref / values["dac_step_g"],
        "r_dac_a_ohm": 2 * vref / values["dac_step_a"],
        "r_shunt_ohm": 2 / shunt,
        "c1_f": c1,
        "c2_f": c2,
        "c_g_f": -values["drive_g_g_im"] / omega - c1,
        "c_a_f": -values["drive_a_a_im"] / omega - c1 - c2,
    }
    for name, value in elements.items():
        if not 0 < value < math.inf:
            raise ExtractionError(f"network element {name} reads {value:g}")
    return elements


def unit_weights(values):
    """Each DAC unit's step against the mean of the three."""
    steps = [values[f"unit_{k}"] for k in range(3)]
    mean = sum(steps) / 3
    if not all(step > 0 for step in steps):
        raise ExtractionError(f"DAC unit steps {steps} must all be positive")
    return [step / mean for step in steps]


# the block runs

def rate_parameters(rate):
    return {"rate": RATES[rate]["rate"]}


def jobs():
    """Every block run as (name, deck, parameters), the long ones first."""
    listed = [(f"mod_short_{rate}", DECKS / f"mod_short_{rate}.sp", {}) for rate in ("slow", "fast")]
    listed.append(("thresholds", BENCHES / "cmp_thresholds.sp", {}))
    for rate in RATES:
        listed.append((f"ota_{rate}", DECKS / "ota_gain.sp", rate_parameters(rate)))
        listed.append((f"network_{rate}", DECKS / "network.sp", rate_parameters(rate)))
        listed.append((f"noise_{rate}", DECKS / "noise.sp", rate_parameters(rate)))
    listed.append(("adder", DECKS / "adder.sp", {}))
    return listed


MOD_FIGURES = ["trim_code", "loop_delay_ns", "loop_delay_ts", "q_steps", "q_step_mv", "loop_delay_q_ns", "loop_delay_q_ts"]
THRESHOLD_FIGURES = ["threshold_low_mv", "threshold_mid_mv", "threshold_high_mv"]
OTA_FIGURES = ["trim_code", "dc_gain_db", "ugf_hz"]
NETWORK_FIGURES = ["trim_code", "unit_0", "unit_1", "unit_2", "dac_step_g", "dac_step_a", "input_g_re", "input_a_re",
                   "drive_g_g_re", "drive_g_g_im", "drive_a_a_re", "drive_a_a_im", "drive_a_g_im", "drive_a_y_im",
                   "common_a_re", "frequency_hz"]
ADDER_FIGURES = ["q_common_v", "direct_path_unit_mv", "pole_hz", "alpha"]


def evaluate(name, folder, log_text):
    """Figures of one block run, from its log and the tables it wrote."""
    if name.startswith("mod_short_"):
        values = figures(log_text, MOD_FIGURES, name)
        if values["q_steps"] < MINIMUM_DELAY_STEPS:
            raise ExtractionError(f"{name}: only {values['q_steps']:g} falling code steps to average the delay over")
        return values
    if name == "thresholds":
        return figures(log_text, THRESHOLD_FIGURES, name)
    if name.startswith("ota_"):
        values = figures(log_text, OTA_FIGURES, name)
        gain = read_columns(folder / "ota_gain.txt", 4)
        values["fit"] = fit_ota(gain[:, 0], gain[:, 1] + 1j * gain[:, 3])
        transfer = read_columns(folder / "ota_transfer.txt", 4)
        values["output_limit_v"] = output_limit(transfer[:, 0], transfer[:, 1], transfer[:, 3])
        values["compression"] = compression_knots(transfer[:, 0], transfer[:, 1], values["output_limit_v"])
        return values
    if name.startswith("network_"):
        return figures(log_text, NETWORK_FIGURES, name)
    if name.startswith("noise_"):
        noise = read_columns(folder / "noise.txt", 4)
        band = RATES[name.split("_")[1]]["band_hz"]
        if abs(noise[-1, 0] / band - 1) > 1e-6:
            raise ExtractionError(f"{name}: the noise sweep ends at {noise[-1, 0]:g} Hz, not at the band edge")
        return {"input_v2_per_hz": inband_average(noise[:, 0], noise[:, 1])}
    if name == "adder":
        return figures(log_text, ADDER_FIGURES, name)
    raise ExtractionError(f"no evaluation for run {name}")


def block_tasks(workdir, header, netlist):
    """{name: callable} of every block run, each returning its results and CPU seconds."""
    def task(name, deck, parameters):
        def run():
            text = assemble_deck(deck, header, netlist, parameters)
            log_text, seconds = run_ngspice(workdir / name, name, text)
            return evaluate(name, workdir / name, log_text), seconds
        return run

    return {name: task(name, deck, parameters) for name, deck, parameters in jobs()}


def run_blocks(workdir, header, netlist, most):
    """All block runs, at most `most` at a time on the cores that scripts/cores.py hands out."""
    done = run_in_order(block_tasks(workdir, header, netlist), most)
    return {name: result for name, (result, _) in done.items()}, {name: seconds for name, (_, seconds) in done.items()}


# the parameter file

def write_parameter_file(results, corner, netlist, vref, folder):
    """The parameters of the block runs' results, written to folder/params.json, and that path."""
    parameters = parameter_file(results, corner, netlist, vref)
    path = folder / "params.json"
    path.write_text(json.dumps(parameters, indent=2) + "\n")
    return parameters, path


def netlist_kind(netlist):
    text = Path(netlist).read_text()
    if re.search(r"^\*\s*core, extracted", text, re.MULTILINE | re.IGNORECASE):
        return "extracted core"
    return "schematic"


def parameter_file(results, corner, netlist, vref):
    codes = {results[name]["trim_code"] for name in results if "trim_code" in results[name]}
    if len(codes) != 1:
        raise ExtractionError(f"the block runs chose different TRIM codes: {sorted(codes)}")
    code = int(codes.pop())
    adder = results["adder"]
    thresholds = results["thresholds"]
    rates = {}
    for rate, setting in RATES.items():
        ota = results[f"ota_{rate}"]
        network = results[f"network_{rate}"]
        delays = results[f"mod_short_{rate}"]
        noise = results[f"noise_{rate}"]
        rates[rate] = {
            "period_s": setting["period_s"],
            "trim_code": code,
            "network": network_elements(network, vref),
            "ota": {
                "dc_gain": ota["fit"]["dc_gain"],
                "pole1_hz": ota["fit"]["pole1_hz"],
                "pole2_hz": ota["fit"]["pole2_hz"],
                "zero_hz": ota["fit"]["zero_hz"],
                "output_limit_v": ota["output_limit_v"],
                "compression_input_v": ota["compression"][0],
                "compression_output_v": ota["compression"][1],
            },
            "adder": {
                "alpha": adder["alpha"],
                "direct_path_unit_v": adder["direct_path_unit_mv"] * 1e-3,
                "pole_hz": adder["pole_hz"],
            },
            # measured once with the 16 MHz clock, see the model parameter notes
            "quantizer": {"thresholds_v": [thresholds[key] * 1e-3 for key in THRESHOLD_FIGURES]},
            "dac": {"unit_weights": unit_weights(network)},
            "delay": {
                "dac_s": delays["loop_delay_ns"] * 1e-9,
                "quantizer_input_s": delays["loop_delay_q_ns"] * 1e-9,
            },
            "noise": {"input_v2_per_hz": noise["input_v2_per_hz"], "estimate": NOISE_LABEL},
        }
    return {
        "corner": corner,
        "netlist": netlist_kind(netlist),
        "vref_v": vref,
        "rates": rates,
        "mismatch": {
            "comparator_offset_sigma_v": COMPARATOR_OFFSET_SIGMA_V,
            "dac_unit_sigma": DAC_UNIT_SIGMA,
        },
    }


def summary(parameters, results):
    """Main figures as name and value, in the units that the names give."""
    rows = [("trim_code", parameters["rates"]["fast"]["trim_code"])]
    for rate, values in parameters["rates"].items():
        ota, network, fit = values["ota"], values["network"], results[f"ota_{rate}"]["fit"]
        delays = results[f"mod_short_{rate}"]
        rows += [
            (f"ota_dc_gain_db_{rate}", 20 * math.log10(ota["dc_gain"])),
            (f"ota_pole1_khz_{rate}", ota["pole1_hz"] / 1e3),
            (f"ota_pole2_mhz_{rate}", ota["pole2_hz"] / 1e6),
            (f"ota_zero_mhz_{rate}", ota["zero_hz"] / 1e6),
            (f"ota_ugf_mhz_{rate}", fit["ugf_hz"] / 1e6),
            (f"ota_fit_error_db_{rate}", fit["error_db"]),
            (f"ota_fit_error_deg_{rate}", fit["error_deg"]),
            (f"ota_output_limit_v_{rate}", ota["output_limit_v"]),
            (f"c1_pf_{rate}", network["c1_f"] * 1e12),
            (f"c_g_pf_{rate}", network["c_g_f"] * 1e12),
            (f"c_a_pf_{rate}", network["c_a_f"] * 1e12),
            (f"r_shunt_kohm_{rate}", network["r_shunt_ohm"] / 1e3),
            (f"delay_dac_ts_{rate}", delays["loop_delay_ts"]),
            (f"delay_q_ts_{rate}", delays["loop_delay_q_ts"]),
            (f"delay_q_steps_{rate}", delays["q_steps"]),
            (f"noise_estimate_nv_rthz_{rate}", math.sqrt(values["noise"]["input_v2_per_hz"]) * 1e9),
        ]
    adder = parameters["rates"]["fast"]["adder"]
    weights = parameters["rates"]["fast"]["dac"]["unit_weights"]
    rows += [
        ("adder_alpha", adder["alpha"]),
        ("adder_unit_mv", adder["direct_path_unit_v"] * 1e3),
        ("adder_pole_mhz", adder["pole_hz"] / 1e6),
        ("dac_weight_error_max_pct", 100 * max(abs(weight - 1) for weight in weights)),
    ]
    rows += [(key, results["thresholds"][key]) for key in THRESHOLD_FIGURES]
    return rows


# the model

def model_stimulus(rate, draw):
    """Stimulus of the model record with mismatch draw 1, 2 ...: its own noise seed and tone phase."""
    tone_cycles = band_fifth_bin(MODEL_CYCLES)
    return {
        "cycles": MODEL_CYCLES, "settle": MODEL_SETTLE, "amplitude": MINUS_6_DBFS,
        "tone_hz": tone_cycles / (MODEL_CYCLES * RATES[rate]["period_s"]), "tone_cycles": tone_cycles,
        "phase": (draw - 1) * 360.0 / MISMATCH_DRAWS, "dc": 0.0, "input_fs": MINUS_6_DBFS,
        "noise": True, "seed": draw, "mismatch": True, "mismatch_seed": draw, "steps": 8,
    }


def run_model(parameters_path, rate, workdir):
    """SNDR of the model at -6 dBFS, a fifth of the band, with noise, over the mismatch draws.

    The records run one after another from one compile. Returns the SNDR of each draw and
    the SNDR of the power means of tone and error over all of them.
    """
    folder = workdir / f"model_{rate}"
    readings, signal, error = [], 0.0, 0.0
    try:
        _, image = runner.prepare(parameters_path, rate, folder)
        for draw in range(1, MISMATCH_DRAWS + 1):
            text, _ = runner.run_record(image, model_stimulus(rate, draw), folder / f"dout_{draw:02d}.txt")
            result = analyse_record(text, rate)
            readings.append(result["sndr_db"])
            signal += 0.5 * 10 ** (result["tone_dbfs"] / 10)
            error += result["inband_error_power"]
    except (runner.ModelError, SpectrumError) as failure:
        raise ExtractionError(f"the model at {rate}: {failure}") from None
    return readings, 10 * math.log10(signal / error)


def model_rows(parameters_path, workdir):
    """The model rows in both rates: the worst draw, with the power mean beside it."""
    for rate in RATES:
        readings, mean = run_model(parameters_path, rate, workdir)
        print(f"model {rate}: mismatch draws 1 to {len(readings)}: " + " ".join(f"{value:.2f}" for value in readings))
        print(f"sndr_{rate}_db = {min(readings):.2f}")
        print(f"sndr_{rate}_mean_db = {mean:.2f}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ExtractionError(f"${name} is not set; this runs as signoff's command bench model")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, at most")
    parser.add_argument("--no-model", action="store_true", help="write params.json and stop")
    parser.add_argument("--model-only", metavar="PARAMS",
                        help="run only the model rows from this parameter file, in --workdir")
    parser.add_argument("--workdir", default="build/model/rows", help="folder for --model-only")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        if args.model_only:
            model_rows(Path(args.model_only).resolve(), Path(args.workdir).resolve())
            return 0

        workdir = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        corner = environment("SIGNOFF_CORNER")
        vref = float(environment("SIGNOFF_VREF"))

        results, costs = run_blocks(workdir, header, netlist, args.jobs)
        parameters, parameters_path = write_parameter_file(results, corner, netlist, vref, workdir)

        print(f"params: {parameters_path} ({parameters['netlist']})")
        for name, seconds in costs.items():
            print(f"cost: {name} {seconds:.1f} CPU seconds")
        print(f"block_runs_cpu_minutes = {sum(costs.values()) / 60:.2f}")
        for name, value in summary(parameters, results):
            print(f"{name} = {value:.6g}")
        if args.no_model:
            return 0

        model_rows(parameters_path, workdir)
    except ExtractionError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
