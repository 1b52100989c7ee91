import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fustap import model, model_bench
from fustap.model import FeedbackPair, OffsetLoop, Parameters, Stage

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(2, 10.5, 8 * 20 + 11)


def write_complex(path, values, frequency=FREQUENCY):
    rows = [f" {'frequency':<24}{'y_re':<24}{'y_im':<24}"]
    rows += [f" {f:.15e}  {v.real:.15e}  {v.imag:.15e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(rows) + "\n")


def test_node_load():
    impedance = 1 / (2.5e-3 + 2j * math.pi * FREQUENCY * 120e-15)
    conductance, capacitance = model_bench.node_load(FREQUENCY, impedance)
    assert conductance == pytest.approx(2.5e-3, rel=1e-6)
    assert capacitance == pytest.approx(120e-15, rel=1e-6)


def test_transconductance():
    impedance = 1 / (2.5e-3 + 2j * math.pi * FREQUENCY * 120e-15)
    assert model_bench.transconductance(FREQUENCY, 6e-3 * impedance, impedance) == pytest.approx(6e-3, rel=1e-6)
    assert model_bench.transconductance(FREQUENCY, -6e-3 * impedance, impedance) == pytest.approx(-6e-3, rel=1e-6)


def test_single_pole():
    response = 1.9e-3 / (1 + 1j * FREQUENCY / 20e3)
    dc, pole = model_bench.single_pole(FREQUENCY, response, model_bench.FILTER_FIT)
    assert dc == pytest.approx(1.9e-3, rel=1e-6)
    assert pole == pytest.approx(20e3, rel=1e-6)
    dc, pole = model_bench.single_pole(FREQUENCY, -response, model_bench.FILTER_FIT)
    assert dc == pytest.approx(-1.9e-3, rel=1e-6)
    # a response that rises is no low-pass
    with pytest.raises(RuntimeError):
        model_bench.single_pole(FREQUENCY, 1.9e-3 * (1 + 1j * FREQUENCY / 20e3), model_bench.FILTER_FIT)


def test_own_noise():
    # 2 nV/rtHz over 100 ohm is 20 pA/rtHz
    assert model_bench.own_noise(2e-9, 100.0 + 0j) == pytest.approx((20e-12) ** 2, rel=1e-9)
    assert model_bench.own_noise(2e-9, 50j) == pytest.approx((40e-12) ** 2, rel=1e-9)


def test_input_capacitance():
    source_gain = 1 / (1 + 2j * math.pi * FREQUENCY * 50 * 90e-15)
    assert model_bench.input_capacitance(FREQUENCY, source_gain) == pytest.approx(90e-15, rel=1e-6)


def test_stage_offsets_from_node_offsets():
    g = 1e-3
    stages = (Stage(gm=3e-3, g=g, c=1e-13, offset=1e-3), Stage(gm=2.5e-3, g=g, c=1e-13, offset=-2e-3),
              Stage(gm=2e-3, g=g, c=1e-13, offset=0.5e-3), Stage(gm=2e-3, g=g, c=1e-13, offset=-0.3e-3))
    output = Stage(gm=2e-3, g=g, c=1e-13, offset=0.7e-3)
    loop = OffsetLoop(gm=1e-3, pole=2e4, offset=-1.5e-3)
    known = Parameters(stages=stages, output=output, pairs=(FeedbackPair(stage=1, gm=0.4e-3),), loop=loop)
    nodes, output_node, last = model.dc_state(known)
    loop_current = -loop.gm * (last + loop.offset)

    blank = Parameters(stages=tuple(Stage(gm=s.gm, g=s.g, c=s.c) for s in stages),
                       output=Stage(gm=output.gm, g=output.g, c=output.c), pairs=known.pairs,
                       loop=OffsetLoop(gm=1e-3, pole=2e4))
    found = model_bench.with_offsets(blank, 0.0, list(nodes) + [output_node], loop_current)
    assert [s.offset for s in found.stages] == pytest.approx([s.offset for s in stages], rel=1e-9)
    assert found.output.offset == pytest.approx(0.7e-3, rel=1e-9)
    assert found.loop.offset == pytest.approx(-1.5e-3, rel=1e-9)
    assert model.residual_offset(found) == pytest.approx(model.residual_offset(known), rel=1e-9)

    # an offset at the input node moves every stage offset by its own amount, not by a gain
    shifted = model_bench.with_offsets(blank, 0.2e-3, list(nodes) + [output_node], loop_current)
    assert shifted.stages[0].offset == pytest.approx(stages[0].offset - 0.2e-3, rel=1e-9)
    assert shifted.stages[1].offset == pytest.approx(stages[1].offset, rel=1e-9)


def test_compose(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include circuits/fustap.sp\n.end\n")
    text = model_bench.compose(deck, "/a/header.spice", "/a/cells.spice").splitlines()
    assert text[:3] == ["Title line", ".include /a/header.spice", ".include /a/cells.spice"]
    assert text[3] == ".include circuits/fustap.sp"


def test_read_figures():
    log = "Doing analysis\nvos_mv = 1.5e-03\nnoise_n1 = 5.2e-09\n  closed_noise_nv = 3.0e+00\n"
    figures = model_bench.read_figures(log)
    assert figures == {"vos_mv": 1.5e-3, "noise_n1": 5.2e-9, "closed_noise_nv": 3.0}
    with pytest.raises(RuntimeError):
        model_bench.read_figures("noise_n1 = 5.2e-09,1.0\n")
    with pytest.raises(RuntimeError):
        model_bench.need({"vos_mv": 1.0}, "closed_noise_nv")
    with pytest.raises(RuntimeError):
        model_bench.need({"vos_mv": float("nan")}, "vos_mv")


def test_transistor_figures(tmp_path):
    # 30 dB with a one-pole high-pass at 200 kHz and a one-pole low-pass at 2 GHz
    response = 10 ** 1.5 * (1j * FREQUENCY / 200e3) / (1 + 1j * FREQUENCY / 200e3) / (1 + 1j * FREQUENCY / 2e9)
    write_complex(tmp_path / "closed.txt", response)
    figures = model_bench.transistor_figures(tmp_path, {"closed_noise_nv": 3.0, "vos_mv": 0.5})
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(np.interp(100e6, FREQUENCY, response))), abs=0.002)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.02)
    assert figures["bandwidth_hz"] == pytest.approx(2e9, rel=0.01)
    assert figures["lower_cutoff_hz"] == pytest.approx(200e3, rel=0.01)
    assert figures["input_noise"] == pytest.approx(3e-9)
    assert figures["offset"] == pytest.approx(0.5e-3 / 10 ** (figures["gain_db"] / 20), rel=1e-9)
    assert figures["offset"] == pytest.approx(0.5e-3 / 10 ** 1.5, rel=0.003)

    # no high-pass: the gain stands, the lower edge has no value
    write_complex(tmp_path / "closed.txt", response / (1j * FREQUENCY / 200e3) * (1 + 1j * FREQUENCY / 200e3))
    figures = model_bench.transistor_figures(tmp_path, {"closed_noise_nv": 3.0, "vos_mv": 0.5})
    assert figures["lower_cutoff_hz"] is None
    assert figures["bandwidth_hz"] == pytest.approx(2e9, rel=0.01)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.02)


def test_a_figure_with_no_value_is_left_out_and_named(capsys):
    figures = {"gain_db": (-32.48528, 4), "lower_cutoff_mhz": (None, 5), "bandwidth_ghz": (1.26554, 5)}
    model_bench.print_figures(figures)
    printed = capsys.readouterr()
    assert printed.out == "gain_db = -32.4853\nbandwidth_ghz = 1.26554\n"
    assert "lower_cutoff_mhz has no value" in printed.err


def test_bench_figures_of_a_response_with_no_lower_edge():
    # one 20 dB stage with its pole at 10 GHz and no offset loop: flat down to DC, so no lower edge
    g = 1e-3
    c = g / (2 * math.pi * 10e9)
    parameters = Parameters(stages=(Stage(gm=10 * g, g=g, c=c),), output=Stage(gm=g, g=g, c=c / 100),
                            pairs=(), loop=None)
    transistor = {"gain_db": 20.0, "bandwidth_hz": 5e9, "lower_cutoff_hz": None, "input_noise": 3e-9, "offset": 1e-4}
    figures = model_bench.bench_figures(parameters, transistor)
    assert figures["gain_db"][0] == pytest.approx(20.0, abs=0.01)
    assert figures["bandwidth_ghz"][0] == pytest.approx(10.0, rel=0.01)
    assert figures["lower_cutoff_mhz"][0] is None
    assert figures["transistor_lower_cutoff_mhz"][0] is None
    assert figures["transistor_bandwidth_ghz"][0] == pytest.approx(5.0)
    # model at 10 GHz against the transistors' 5 GHz
    assert figures["bandwidth_error_pct"][0] == pytest.approx(100.0, rel=0.02)
    transistor["bandwidth_hz"] = None
    assert model_bench.bench_figures(parameters, transistor)["bandwidth_error_pct"][0] is None


def test_garbled_record(tmp_path):
    (tmp_path / "closed.txt").write_text(" frequency  y_re  y_im\n 1e6 1.0\n 2e6 1.0 0.0\n")
    with pytest.raises(RuntimeError):
        model_bench.transistor_figures(tmp_path, {"closed_noise_nv": 3.0, "vos_mv": 0.5})


def test_command_needs_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "fustap.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_a_frequency_off_the_grid_is_refused():
    grid = np.array([1e6, 1e7, 1e8])
    assert model_bench.at(grid, np.array([1.0, 2.0, 3.0]), 1.005e7) == 2.0
    with pytest.raises(RuntimeError):
        model_bench.at(grid, np.array([1.0, 2.0, 3.0]), 1e9)
    with pytest.raises(RuntimeError):
        model_bench.at(grid, np.array([1.0, 2.0, 3.0]), 3e7)


def test_a_record_on_another_grid_is_refused(tmp_path):
    write_complex(tmp_path / "z1.txt", np.ones(len(FREQUENCY), dtype=complex))
    assert len(model_bench.read_on_grid(tmp_path / "z1.txt", FREQUENCY)) == len(FREQUENCY)
    with pytest.raises(RuntimeError):
        model_bench.read_on_grid(tmp_path / "z1.txt", FREQUENCY[::-1])
    with pytest.raises(RuntimeError):
        model_bench.read_on_grid(tmp_path / "z1.txt", FREQUENCY[1:])


def test_compose_with_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include benches/supply.inc\n.end\n")
    text = model_bench.compose(deck, "/a/h.spice", "/a/c.spice", {"tap_cm": 0.95}).splitlines()
    assert text[3] == ".param tap_cm=0.95"
    assert text[4] == ".include benches/supply.inc"


def tap_of_120():
    # stages of 2, 5, 3, 4 and 1 with no pair: stage 5's output, the tap, is 120 times the input
    stage = lambda gain: Stage(gm=gain * 1e-3, g=1e-3, c=1e-15)
    return Parameters(stages=(stage(2.0), stage(5.0), stage(3.0), stage(4.0), stage(1.0)), output=stage(1.0))


def levels_and_trips(measured):
    detector = {f"trip_{level}": level * 1e-3 / 2 * 120 for level in model_bench.LEVELS}
    levels = {f"assert_{level}": value for level, value in zip(model_bench.LEVELS, measured)}
    return detector, levels


def test_detector_figures_known_answer():
    detector, levels = levels_and_trips([3.0, 5.0, 7.0, 10.0])
    figures = model_bench.detector_figures(tap_of_120(), detector, levels)
    assert figures["assert_3_mvpp"][0] == pytest.approx(3.0)
    assert figures["assert_10_mvpp"][0] == pytest.approx(10.0)
    assert figures["assert_error_pct"][0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("measured, worst", [([3.3, 5.0, 7.0, 10.0], 100 * (3 / 3.3 - 1)),
                                             ([3.0, 5.0, 7.0, 8.0], 25.0)])
def test_detector_figures_take_the_worst_level(measured, worst):
    detector, levels = levels_and_trips(measured)
    figures = model_bench.detector_figures(tap_of_120(), detector, levels)
    assert figures["assert_error_pct"][0] == pytest.approx(abs(worst))


def test_detector_figures_missing_or_zero_fail():
    detector, levels = levels_and_trips([3.0, 5.0, 7.0, 10.0])
    del detector["trip_7"]
    with pytest.raises(RuntimeError, match="trip_7"):
        model_bench.detector_figures(tap_of_120(), detector, levels)
    detector, levels = levels_and_trips([3.0, 0.0, 7.0, 10.0])
    with pytest.raises(RuntimeError, match="no assert level"):
        model_bench.detector_figures(tap_of_120(), detector, levels)


def test_a_mismatch_sample_is_told_from_a_corner():
    corner = "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.temp 27\n"
    sample = "* tt sample 1\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
    assert not model_bench.is_mismatch_sample(corner)
    assert model_bench.is_mismatch_sample(sample)
    with pytest.raises(ValueError):
        model_bench.is_mismatch_sample("* tt\n.temp 27\n")
