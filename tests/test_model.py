import json
import math
from pathlib import Path

import numpy
import pytest

from model import ideal_loop, network, run_model
from scripts import decode, sndr

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "model" / "nominal.json"
MINUS_6_DBFS = 10 ** (-6 / 20)

# input columns of the model's linear system
VIN, DAC = 0, 1


def nominal():
    return json.loads(NOMINAL.read_text())


def write_parameters(tree, path):
    path.write_text(json.dumps(tree, indent=1))
    return path


def ideal_ota(values):
    values["ota"] = run_model.IDEAL_OTA.copy()


def stimulus(**changes):
    values = {
        "cycles": 8192, "settle": 64, "amplitude": MINUS_6_DBFS, "tone_cycles": 0, "tone_hz": 0.0,
        "phase": 0.0, "dc": 0.0, "input_fs": MINUS_6_DBFS, "noise": False, "seed": 1,
        "mismatch": False, "mismatch_seed": 1, "steps": 8,
    }
    values.update(changes)
    return values


def tone_stimulus(period, cycles=8192, **changes):
    tone = ideal_loop.band_fifth_bin(cycles)
    return stimulus(cycles=cycles, tone_cycles=tone, tone_hz=tone / (cycles * period), **changes)


@pytest.fixture(scope="module")
def nominal_fast(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal_fast")
    _, image = run_model.prepare(NOMINAL, "fast", folder)
    return image


def coefficients(image, period):
    """a1' and a2' of the model's network from its own linear system, as network_ac forms them."""
    rows, output = run_model.system_matrices(image)
    system = numpy.array(rows)
    states = system.shape[0]
    matrix, inputs = system[:, :states], system[:, states:]
    omega = 2 * math.pi / (16 * period)
    response = numpy.array(output) @ numpy.linalg.solve(1j * omega * numpy.eye(states) - matrix, inputs)
    transfer = response[VIN] * (omega * period) ** 2
    return transfer.real, transfer.imag / (omega * period), response


@pytest.mark.parametrize("rate", ["fast", "slow"])
def test_network_realises_the_derived_coefficients(tmp_path, rate):
    tree = nominal()
    values = tree["rates"][rate]
    ideal_ota(values)
    _, image = run_model.prepare(write_parameters(tree, tmp_path / "params.json"), rate, tmp_path)
    a1, a2, response = coefficients(image, values["period_s"])

    # the derivation for these element values
    element = values["network"]
    resistance = values["period_s"] / element["c1_f"]
    expected = network.realised(element["r_input_a_ohm"] / resistance, element["r_shunt_ohm"] / 2 / resistance,
                                element["c_a_f"] / element["c1_f"])
    assert (a1, a2) == pytest.approx(expected, rel=3e-3)

    # and the built network's numbers
    built = network.netlist_network((ROOT / "circuits" / "rcnet.spice").read_text(),
                                    (ROOT / "circuits" / "dac.spice").read_text())
    assert (a1, a2) == pytest.approx(network.netlist_coefficients(built, rate)[:2], rel=3e-3)

    # the DAC reaches the network through the same resistors as the input
    assert response[DAC] == pytest.approx(response[VIN], rel=1e-9)


def test_network_check_catches_a_dropped_dac_leg(tmp_path):
    source = (ROOT / "model" / "loop.sv").read_text()
    term = " + G_da * (edac - weight_mean * va)"
    assert term in source
    mutant = tmp_path / "loop.sv"
    mutant.write_text(source.replace(term, ""))

    tree = nominal()
    ideal_ota(tree["rates"]["fast"])
    _, image = run_model.prepare(write_parameters(tree, tmp_path / "params.json"), "fast", tmp_path,
                                 sources=[mutant, ROOT / "model" / "loop_tb.sv"])
    a1, a2, response = coefficients(image, tree["rates"]["fast"]["period_s"])

    # node a loses one leg of conductance, so a1' falls by 1/n2^2 and the DAC no longer matches the input
    n2 = tree["rates"]["fast"]["network"]["r_input_a_ohm"] * tree["rates"]["fast"]["network"]["c1_f"] / 62.5e-9
    assert a1 == pytest.approx(0.350 - 1 / n2 ** 2, rel=3e-3)
    assert a1 != pytest.approx(0.350, rel=3e-3)
    assert response[DAC] != pytest.approx(response[VIN], rel=1e-3)


def test_ideal_settings_realise_the_design_coefficients(tmp_path):
    _, image = run_model.prepare(NOMINAL, "slow", tmp_path, ideal=True)
    a1, a2, _ = coefficients(image, 125e-9)
    assert (a1, a2) == pytest.approx((0.350, 0.707), rel=3e-3)


def test_ideal_model_matches_the_ideal_loop(tmp_path):
    """Power mean of eight 8192-cycle records, tone phases 45 degrees apart, against the same for the ideal loop."""
    _, image = run_model.prepare(NOMINAL, "fast", tmp_path, ideal=True)
    cycles, settle, records = 8192, 64, 8
    tone = ideal_loop.band_fifth_bin(cycles)
    model_errors, ideal_errors = [], []
    for index in range(records):
        phase = index * 360 / records
        # with the noise off the step does not change the record
        text, _ = run_model.run_record(image, tone_stimulus(62.5e-9, cycles, phase=phase, steps=2),
                                       tmp_path / "dout.txt")
        model_errors.append(sndr.analyse_record(text, "fast")["inband_error_power"])

        inputs = MINUS_6_DBFS * numpy.sin(2 * numpy.pi * tone * numpy.arange(settle + cycles) / cycles
                                          + math.radians(phase))
        ones, _ = ideal_loop.run_loop(inputs)
        result = sndr.analyse(sndr.levels(ones[settle:]), 16_000_000, 500_000, tone)
        ideal_errors.append(result["inband_error_power"])

    difference = 10 * math.log10(numpy.mean(model_errors) / numpy.mean(ideal_errors))
    assert abs(difference) < 1.0


def test_dwa_rotation_follows_the_rule(nominal_fast, tmp_path):
    trace = tmp_path / "trace.txt"
    run_model.run_record(nominal_fast, tone_stimulus(62.5e-9, 1024, mismatch=True), tmp_path / "dout.txt", trace)
    lines = [line.split() for line in trace.read_text().splitlines()]
    assert len(lines) == 64 + 1024

    counts, pointers = set(), set()
    for (index, code, pointer, selects), following in zip(lines, lines[1:]):
        ones = code.count("1")
        assert code in ("000", "001", "011", "111"), f"cycle {index}: DOUT {code} is no thermometer code"
        start = int(pointer)
        for unit in range(3):
            # %b prints unit 2 first
            selected = selects[2 - unit] == "1"
            assert selected == ((unit - start) % 3 < ones), f"cycle {index}: unit {unit} with S = {start}, N = {ones}"
        assert int(following[2]) == (start + ones) % 3, f"cycle {index}: pointer did not move by N"
        counts.add(ones)
        pointers.add(start)
    assert counts == {0, 1, 2, 3}
    assert pointers == {0, 1, 2}


def test_noise_lowers_sndr_by_the_expected_amount(tmp_path):
    tree = nominal()
    density = 100 * tree["rates"]["fast"]["noise"]["input_v2_per_hz"]
    tree["rates"]["fast"]["noise"]["input_v2_per_hz"] = density
    _, image = run_model.prepare(write_parameters(tree, tmp_path / "params.json"), "fast", tmp_path)

    results = {}
    for noise in (False, True):
        text, _ = run_model.run_record(image, tone_stimulus(62.5e-9, noise=noise, mismatch=True), tmp_path / "dout.txt")
        results[noise] = sndr.analyse_record(text, "fast")

    # white input noise, in units of full scale, over the error bins of the band
    cycles = 8192
    edge = results[True]["edge_bin"]
    bins = edge - sndr.FIRST_BAND_BIN + 1 - 3
    expected = density / tree["vref_v"] ** 2 * 16e6 / cycles * bins
    added = results[True]["inband_error_power"] - results[False]["inband_error_power"]
    assert added == pytest.approx(expected, rel=0.3)

    drop = results[False]["sndr_db"] - results[True]["sndr_db"]
    expected_drop = 10 * math.log10(1 + expected / results[False]["inband_error_power"])
    assert drop == pytest.approx(expected_drop, abs=1.0)
    assert expected_drop > 3


def test_half_scale_dc_decodes_to_itself(nominal_fast, tmp_path):
    text, _ = run_model.run_record(nominal_fast, stimulus(cycles=256, settle=32, amplitude=0.0, dc=0.5, input_fs=0.5,
                                                          mismatch=True), tmp_path / "dout.txt")
    target, ones = decode.read_record(text)
    assert decode.decode(ones) == pytest.approx(target, abs=0.01)


def test_several_records_from_one_compile(tmp_path):
    record = tmp_path / "dout.txt"
    assert run_model.main(["--rate", "slow", "--cycles", "512", "--records", "3", "--noise", "off",
                           "--record", str(record), "--workdir", str(tmp_path / "work")]) == 0
    texts = [(tmp_path / f"dout_{index:03d}.txt").read_text() for index in range(3)]
    for text in texts:
        header, ones = decode.read_full_record(text)
        assert header["tone_cycles"] == 3 and len(ones) == 512
    assert len(set(texts)) == 3


# output compression

def test_compression_acts_as_a_gain_on_the_output(tmp_path):
    # A0 with every segment at half gain is the same OTA as A0/2 without compression.
    records = {}
    for name, gain, share in (("compressed", 1.0, 0.5), ("halved", 0.5, 1.0)):
        tree = nominal()
        ota = tree["rates"]["fast"]["ota"]
        ota["dc_gain"] *= gain
        ota.update(run_model.linear_compression(ota["output_limit_v"]))
        ota["compression_input_v"] = [knot / share for knot in ota["compression_input_v"]]
        _, image = run_model.prepare(write_parameters(tree, tmp_path / f"{name}.json"), "fast", tmp_path / name)
        text, log = run_model.run_record(image, tone_stimulus(62.5e-9, 1024), tmp_path / name / "dout.txt")
        records[name] = (text, run_model.output_extremes(log))
    assert records["compressed"][0] == records["halved"][0]
    assert records["compressed"][1] == pytest.approx(records["halved"][1], rel=1e-6)


def test_compression_lowers_the_sndr_at_a_large_tone(tmp_path):
    # gain down to a fifth beyond ±0.25 V, a -2 dBFS tone swings past it
    readings = {}
    for name, outer in (("linear", 1.0), ("compressed", 0.2)):
        tree = nominal()
        ota = tree["rates"]["fast"]["ota"]
        knots = run_model.linear_compression(ota["output_limit_v"])["compression_output_v"]
        inputs = [knot if abs(knot) <= 0.25 else math.copysign(0.25 + (abs(knot) - 0.25) / outer, knot) for knot in knots]
        ota.update(compression_input_v=inputs, compression_output_v=knots)
        _, image = run_model.prepare(write_parameters(tree, tmp_path / f"{name}.json"), "fast", tmp_path / name)
        text, log = run_model.run_record(image, tone_stimulus(62.5e-9, amplitude=10 ** (-2 / 20), input_fs=10 ** (-2 / 20)),
                                         tmp_path / name / "dout.txt")
        high, low, clipped = run_model.output_extremes(log)
        assert max(high, -low) > 0.3 and clipped == 0
        readings[name] = sndr.analyse_record(text, "fast")["sndr_db"]
    assert readings["compressed"] < readings["linear"] - 1


@pytest.mark.parametrize("change, message", [
    (lambda ota: ota["compression_input_v"].reverse(), "must rise"),
    (lambda ota: ota["compression_output_v"].__setitem__(6, 0.01), "must be 0 at its middle knot"),
    (lambda ota: ota.__setitem__("output_limit_v", 0.7), "must end at"),
])
def test_bad_compression_knots_fail(tmp_path, change, message):
    tree = nominal()
    change(tree["rates"]["slow"]["ota"])
    with pytest.raises(run_model.ModelError, match=message):
        run_model.load_parameters(write_parameters(tree, tmp_path / "params.json"), "slow")


def test_missing_parameter_fails(tmp_path, capsys):
    tree = nominal()
    del tree["rates"]["fast"]["ota"]["zero_hz"]
    params = write_parameters(tree, tmp_path / "params.json")
    assert run_model.main(["--rate", "fast", "--params", str(params), "--workdir", str(tmp_path)]) == 1
    assert "rates.fast.ota.zero_hz is missing" in capsys.readouterr().err
    assert not (tmp_path / "dout.txt").exists()


def test_adder_polarity_is_checked(tmp_path):
    tree = nominal()
    tree["rates"]["slow"]["adder"]["alpha"] = 0.514
    with pytest.raises(run_model.ModelError, match="must be negative"):
        run_model.load_parameters(write_parameters(tree, tmp_path / "params.json"), "slow")


def test_failing_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (; endmodule\n")
    monkeypatch.setattr(run_model, "SOURCES", run_model.SOURCES + [broken])
    assert run_model.main(["--rate", "fast", "--cycles", "256", "--workdir", str(tmp_path / "work")]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_model_that_stops_early_fails(tmp_path, capsys):
    tree = nominal()
    tree["rates"]["fast"]["delay"]["dac_s"] = 70e-9
    params = write_parameters(tree, tmp_path / "params.json")
    record = tmp_path / "dout.txt"
    assert run_model.main(["--rate", "fast", "--cycles", "256", "--params", str(params),
                           "--record", str(record), "--workdir", str(tmp_path / "work")]) == 1
    assert "must fall within one period" in capsys.readouterr().err
    assert not record.exists()
