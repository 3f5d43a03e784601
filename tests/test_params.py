import math
import shutil

import numpy
import pytest

from model import params
from model.params import ExtractionError

FREQUENCY = numpy.logspace(0, 10, 401)


def response(dc_gain, pole1_hz, pole2_hz, zero_hz):
    return params.two_poles_one_zero(FREQUENCY, {"dc_gain": dc_gain, "pole1_hz": pole1_hz,
                                                 "pole2_hz": pole2_hz, "zero_hz": zero_hz})


# OTA fit

@pytest.mark.parametrize("zero_hz", [-300e6, 400e6])
def test_fit_recovers_two_poles_and_a_signed_zero(zero_hz):
    fit = params.fit_ota(FREQUENCY, response(1130.0, 75e3, 90e6, zero_hz))
    assert fit["dc_gain"] == pytest.approx(1130.0, rel=0.01)
    assert fit["pole1_hz"] == pytest.approx(75e3, rel=0.01)
    assert fit["pole2_hz"] == pytest.approx(90e6, rel=0.01)
    assert fit["zero_hz"] == pytest.approx(zero_hz, rel=0.01)
    assert fit["error_db"] < 0.01 and fit["error_deg"] < 0.1


def test_fit_stops_at_the_unity_gain_frequency():
    # a third pole well above the crossover bends the response only beyond it
    gain = response(1000.0, 50e3, 120e6, -500e6) / (1 + 1j * FREQUENCY / 2e9)
    fit = params.fit_ota(FREQUENCY, gain)
    assert fit["ugf_hz"] == pytest.approx(params.unity_gain_frequency(FREQUENCY, gain))
    assert 30e6 < fit["ugf_hz"] < 50e6
    assert fit["pole2_hz"] == pytest.approx(120e6, rel=0.05)
    assert fit["error_db"] < 0.1


def test_fit_reports_its_error():
    # a third pole near the crossover, which two poles and a zero can't follow exactly
    gain = response(1000.0, 50e3, 120e6, -500e6) / (1 + 1j * FREQUENCY / 60e6)
    fit = params.fit_ota(FREQUENCY, gain)
    ratio = params.two_poles_one_zero(FREQUENCY, fit) / gain
    band = FREQUENCY <= fit["ugf_hz"]
    assert fit["error_db"] == pytest.approx(numpy.max(numpy.abs(20 * numpy.log10(numpy.abs(ratio[band])))))
    assert fit["error_db"] > 0.05


def test_fit_refuses_an_inverted_gain():
    with pytest.raises(ExtractionError):
        params.fit_ota(FREQUENCY, -response(1130.0, 75e3, 90e6, -300e6))


def test_gain_that_never_crosses_unity_fails():
    with pytest.raises(ExtractionError):
        params.fit_ota(FREQUENCY, response(1130.0, 75e3, 90e6, -300e6) + 2)


# output limit

def transfer(low_v, high_v, points=1201):
    """y = -A vg into a tanh limit of its own on each side, swept by the current into G."""
    current = numpy.linspace(-60e-9, 60e-9, points)
    summing = 45e3 * current
    drive = -1000 * summing
    output = numpy.where(drive > 0, high_v * numpy.tanh(drive / high_v), low_v * numpy.tanh(drive / low_v))
    return current, output, summing


def test_output_limit_where_the_gain_falls_to_a_tenth():
    # d tanh(x)/dx = 0.1 where tanh(x)^2 = 0.9
    assert params.output_limit(*transfer(0.9, 0.9)) == pytest.approx(0.9 * math.sqrt(0.9), rel=0.01)


@pytest.mark.parametrize("low_v, high_v", [(0.7, 1.0), (1.0, 0.7)])
def test_output_limit_takes_the_nearer_side(low_v, high_v):
    assert params.output_limit(*transfer(low_v, high_v)) == pytest.approx(0.7 * math.sqrt(0.9), rel=0.01)


def test_output_limit_refuses_a_rising_transfer():
    current, output, summing = transfer(0.9, 0.9)
    with pytest.raises(ExtractionError):
        params.output_limit(current, output, -summing)


def test_output_limit_fails_without_the_fall():
    current, output, summing = transfer(20.0, 20.0)
    with pytest.raises(ExtractionError):
        params.output_limit(current, output, summing)


# output compression

@pytest.mark.parametrize("low_v, high_v", [(0.9, 0.9), (0.7, 1.0)])
def test_compression_knots_follow_the_transfer(low_v, high_v):
    current, output, summing = transfer(low_v, high_v)
    limit = params.output_limit(current, output, summing)
    linear, levels = params.compression_knots(current, output, limit)

    shares = params.COMPRESSION_SHARES
    assert levels == pytest.approx([-limit * share for share in reversed(shares)] + [0.0]
                                   + [limit * share for share in shares])
    assert levels[0] == -limit and levels[-1] == limit
    # the drive is the linear output here, so each knot sits on the inverse of the tanh
    expected = [(high_v if level > 0 else low_v) * math.atanh(level / (high_v if level > 0 else low_v))
                for level in levels]
    assert linear == pytest.approx(expected, rel=0.01, abs=1e-6)


def test_compression_knots_fail_short_of_the_limit():
    current, output, summing = transfer(0.9, 0.9)
    with pytest.raises(ExtractionError, match="does not reach"):
        params.compression_knots(current, output, 0.95)


def test_compression_knots_fail_on_a_fold():
    current, output, _ = transfer(0.9, 0.9)
    output[700] = output[705]
    with pytest.raises(ExtractionError, match="not monotonic"):
        params.compression_knots(current, output, 0.85)


# network, DAC and noise

ELEMENTS = {"r_input_g_ohm": 90e3, "r_input_a_ohm": 91e3, "r_dac_g_ohm": 89e3, "r_dac_a_ohm": 92e3,
            "r_shunt_ohm": 35.4e3, "c1_f": 3.2e-12, "c2_f": 3.1e-12, "c_g_f": 1.15e-12, "c_a_f": 0.9e-12}


def held_node_currents(elements, vref=0.5, frequency=1e6):
    """What benches/model/network.sp prints for a network of these elements."""
    omega = 2 * math.pi * frequency
    inner = 1 / elements["r_input_a_ohm"] + 1 / elements["r_dac_a_ohm"]
    unit = 2 * vref * (3 / elements["r_dac_g_ohm"] + 3 / elements["r_dac_a_ohm"]) / 3
    return {
        "frequency_hz": frequency,
        "input_g_re": 1 / elements["r_input_g_ohm"],
        "input_a_re": 1 / elements["r_input_a_ohm"],
        "dac_step_g": 2 * vref / elements["r_dac_g_ohm"],
        "dac_step_a": 2 * vref / elements["r_dac_a_ohm"],
        "unit_0": unit, "unit_1": unit * 1.003, "unit_2": unit * 0.997,
        "drive_g_g_im": -omega * (elements["c1_f"] + elements["c_g_f"]),
        "drive_a_g_im": omega * elements["c1_f"],
        "drive_a_y_im": omega * elements["c2_f"],
        "drive_a_a_re": -(inner + 2 / elements["r_shunt_ohm"]),
        "drive_a_a_im": -omega * (elements["c1_f"] + elements["c2_f"] + elements["c_a_f"]),
        "common_a_re": -inner,
    }


def test_network_elements_from_held_node_currents():
    elements = params.network_elements(held_node_currents(ELEMENTS), 0.5)
    for name, value in ELEMENTS.items():
        assert elements[name] == pytest.approx(value, rel=1e-9), name


def test_network_element_of_the_wrong_sign_fails():
    currents = held_node_currents(ELEMENTS)
    currents["drive_a_y_im"] = -currents["drive_a_y_im"]
    with pytest.raises(ExtractionError):
        params.network_elements(currents, 0.5)


def test_unit_weights_have_mean_one():
    weights = params.unit_weights(held_node_currents(ELEMENTS))
    assert sum(weights) / 3 == pytest.approx(1.0)
    assert weights[1] == pytest.approx(1.003)
    with pytest.raises(ExtractionError):
        params.unit_weights({"unit_0": 1.0, "unit_1": -1.0, "unit_2": 1.0})


def test_inband_average_of_noise_densities():
    frequency = numpy.linspace(1e3, 5e5, 200)
    assert params.inband_average(frequency, numpy.full(200, 80e-9)) == pytest.approx(6.4e-15)
    # density squared rising linearly from 1 to 3 (units of 1e-15) averages to 2
    ramp = numpy.sqrt(1e-15 * (1 + 2 * (frequency - 1e3) / (5e5 - 1e3)))
    assert params.inband_average(frequency, ramp) == pytest.approx(2e-15)


# logs

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
op1.op1.q_common_v = 2.9802122268e-01
dc_gain_db          =  6.105515e+01
ugf_hz              =  8.482208e+07
dc_gain_db          =  6.2e+01
"""


def test_figures_take_the_last_value_without_the_plot_name():
    values = params.figures(LOG, ["q_common_v", "dc_gain_db", "ugf_hz"], "test")
    assert values == {"q_common_v": pytest.approx(0.29802122268), "dc_gain_db": 62.0, "ugf_hz": 8.482208e7}


def test_missing_figure_fails():
    with pytest.raises(ExtractionError, match="loop_delay_q_ts"):
        params.figures(LOG, ["dc_gain_db", "loop_delay_q_ts"], "test")


def test_garbled_figure_fails():
    with pytest.raises(ExtractionError, match="ugf_hz"):
        params.figures("ugf_hz = nan\n", ["ugf_hz"], "test")


def test_modulator_run_with_too_few_steps_fails():
    log = "\n".join(f"{name} = 1" for name in params.MOD_FIGURES)
    with pytest.raises(ExtractionError, match="falling code steps"):
        params.evaluate("mod_short_fast", None, log)


@pytest.mark.parametrize("line", ["Error: no such vector xcore.xota.cms", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted", "Error: measure  pole_hz  :  out of interval"])
def test_simulator_failures_are_recognised(line):
    assert params.FAILURE.search(f"Circuit: deck\n{line}\n")


def test_table_with_missing_columns_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 8e-8 1e3\n2e3 8e-8 2e3\n3e3 8e-8 3e3\n")
    with pytest.raises(ExtractionError):
        params.read_columns(path, 4)


# deck assembly

def test_deck_takes_the_cells_from_the_netlist(tmp_path):
    circuits = tmp_path / "circuits"
    benches = tmp_path / "benches"
    circuits.mkdir()
    benches.mkdir()
    (circuits / "core.spice").write_text(".include ota.spice\n.subckt core A B\n.ends core\n")
    (circuits / "ota.spice").write_text(".subckt ota A B\n.ends ota\n")
    (circuits / "top.spice").write_text(".include core.spice\n.subckt top A\nX1 A 0 core\n.ends top\n")
    (benches / "load.inc").write_text("R1 a 0 1k\n")
    deck = benches / "deck.sp"
    deck.write_text("deck: a test\n.include ../circuits/top.spice\n.include load.inc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* core, extracted by Magic\n.subckt core A B\n.ends core\n")

    text = params.assemble_deck(deck, tmp_path / "header.spice", netlist, {"rate": 1})
    lines = text.splitlines()
    assert lines[:4] == ["deck: a test", f".include {tmp_path / 'header.spice'}", f".include {netlist}", ".param rate=1"]
    assert ".subckt top A" in lines and "R1 a 0 1k" in lines
    assert ".subckt ota A B" not in lines and ".subckt core A B" not in lines
    assert params.netlist_kind(netlist) == "extracted core"


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("deck: a test\n.include nothing.inc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\n.ends core\n")
    with pytest.raises(ExtractionError, match="missing"):
        params.assemble_deck(deck, tmp_path / "header.spice", netlist)


# model rows over the mismatch draws

def test_each_draw_has_its_own_seeds_and_phase():
    stimuli = [params.model_stimulus("fast", draw) for draw in range(1, params.MISMATCH_DRAWS + 1)]
    assert params.MISMATCH_DRAWS >= 10
    assert len({stimulus["mismatch_seed"] for stimulus in stimuli}) == params.MISMATCH_DRAWS
    assert len({stimulus["seed"] for stimulus in stimuli}) == params.MISMATCH_DRAWS
    assert len({stimulus["phase"] for stimulus in stimuli}) == params.MISMATCH_DRAWS
    assert all(stimulus["mismatch"] and stimulus["noise"] for stimulus in stimuli)
    assert stimuli[0]["tone_hz"] * 62.5e-9 * params.MODEL_CYCLES == pytest.approx(51)


def test_model_rows_take_every_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(params, "MISMATCH_DRAWS", 3)
    monkeypatch.setattr(params, "MODEL_CYCLES", 1024)
    readings, mean = params.run_model(params.ROOT / "model" / "nominal.json", "fast", tmp_path)

    records = sorted((tmp_path / "model_fast").glob("dout_*.txt"))
    assert [record.name for record in records] == ["dout_01.txt", "dout_02.txt", "dout_03.txt"]
    assert len(set(readings)) == 3
    assert min(readings) < mean < max(readings)


def test_model_rows_fail_with_the_model(tmp_path):
    broken = tmp_path / "params.json"
    broken.write_text((params.ROOT / "model" / "nominal.json").read_text().replace('"dc_gain": 1135.0', '"dc_gain": -1'))
    with pytest.raises(ExtractionError, match="the model at fast"):
        params.run_model(broken, "fast", tmp_path)


def _deck(body):
    return "messages kit-free deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + body + "\n.endc\n.end\n"


def test_ngspice_messages_stay_out_of_the_figures(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = "\n".join(f"echo padding line {index} of the buffered output" for index in range(300))
    log, _ = params.run_ngspice(tmp_path / "run", "deck", _deck(lines + "\nlet value = 2.5\nprint value"))
    assert params.figures(log, ["value"], "deck") == {"value": 2.5}
    assert (tmp_path / "run" / "deck.err").is_file()


def test_ngspice_error_message_fails_the_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(params.ExtractionError, match="deck.err"):
        params.run_ngspice(tmp_path / "run", "deck", _deck("let x = v(nowhere)"))
