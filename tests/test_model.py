import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fustap import model
from fustap.model import DetectorAmplifier, FeedbackPair, OffsetLoop, Parameters, Stage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# poles far above the 100 MHz where the gain is read
POLE = 10e9
G = 1e-3
C = G / (2 * math.pi * POLE)
# unity output stage with its pole 100 times higher, so it barely moves a figure
UNITY = Stage(gm=1e-3, g=1e-3, c=C / 100)


def stage(gain=10.0, **extra):
    return Stage(gm=gain * G, g=G, c=C, **extra)


def chain(*stages, pairs=(), loop=None, output=UNITY, **extra):
    return Parameters(stages=tuple(stages), output=output, pairs=tuple(pairs), loop=loop, **extra)


# gain and poles

def test_one_pole():
    parameters = chain(stage())
    assert model.gain_db(parameters) == pytest.approx(20.0, abs=0.01)
    assert model.bandwidth_hz(parameters) == pytest.approx(POLE, rel=0.005)


def test_two_equal_poles():
    parameters = chain(stage(), stage(3.0))
    assert model.gain_db(parameters) == pytest.approx(20 * math.log10(30), abs=0.02)
    assert model.bandwidth_hz(parameters) == pytest.approx(POLE * math.sqrt(math.sqrt(2) - 1), rel=0.005)


def test_feedback_pair_off_is_two_poles():
    parameters = chain(stage(), stage(), pairs=[FeedbackPair(stage=0, gm=0.0)])
    assert model.gain_db(parameters) == pytest.approx(40.0, abs=0.02)
    assert model.bandwidth_hz(parameters) == pytest.approx(POLE * 0.6436, rel=0.005)


def test_feedback_pair_of_unit_loop_gain():
    # T0 = gm_f * (gm_2 / g) / g = 1 halves the gain and turns the poles into a Butterworth pair at sqrt(2) p
    pair = FeedbackPair(stage=0, gm=G / 10)
    parameters = chain(stage(), stage(), pairs=[pair])
    assert model.pair_loop_gain(parameters, pair, 0.0) == pytest.approx(1.0)
    assert model.gain_db(parameters) == pytest.approx(40.0 - 20 * math.log10(2), abs=0.02)
    assert model.bandwidth_hz(parameters) == pytest.approx(POLE * math.sqrt(2), rel=0.01)
    assert model.peaking_db(parameters) < 0.01


def test_feedback_sign():
    # a pair that pulls with its gate's sign (negative gm) adds gain instead
    parameters = chain(stage(), stage(), pairs=[FeedbackPair(stage=0, gm=-G / 20)])
    assert model.gain_db(parameters) == pytest.approx(40.0 + 20 * math.log10(2), abs=0.02)


def test_offset_loop_lower_cutoff():
    # L0 = 9: the closed response is (1 + jx) / (10 + jx) with x = f / fp, 3 dB down at x = sqrt(98)
    parameters = chain(stage(), loop=OffsetLoop(gm=9 * G, pole=1e3))
    assert model.lower_cutoff_hz(parameters) == pytest.approx(1e3 * math.sqrt(98), rel=0.01)
    assert model.gain_db(parameters) == pytest.approx(20.0, abs=0.01)


def test_input_network_pole():
    capacitance = 100e-15
    parameters = chain(stage(), input_capacitance=capacitance)
    source_pole = 1 / (2 * math.pi * 50 * capacitance)
    assert abs(model.transfer(parameters, source_pole)) == pytest.approx(
        10 / math.sqrt(2) / abs(1 + 1j * source_pole / POLE), rel=0.01)


# noise

def test_noise_of_one_stage():
    # 10 pA/rtHz into a 10 mS stage is 1 nV/rtHz at its input, well below its pole
    parameters = chain(stage(noise=(10e-12) ** 2), noise_frequency=1e6)
    assert model.input_noise(parameters) == pytest.approx(1e-9, rel=0.001)


def test_noise_of_second_stage_is_divided_by_the_first():
    second = Stage(gm=5 * G, g=G, c=C, noise=(10e-12) ** 2)
    parameters = chain(stage(4.0), second, noise_frequency=1e6)
    # 10 pA over 5 mS is 2 nV at stage 2's input, over a first-stage gain of 4
    assert model.input_noise(parameters) == pytest.approx(0.5e-9, rel=0.001)
    swapped = chain(Stage(gm=5 * G, g=G, c=C), stage(4.0, noise=(10e-12) ** 2), noise_frequency=1e6)
    # 10 pA over 4 mS is 2.5 nV, over a first-stage gain of 5
    assert model.input_noise(swapped) == pytest.approx(0.5e-9, rel=0.001)


def test_noise_inside_a_feedback_pair():
    # current into the second node of a pair with T0 = 1 reaches the output halved, as the signal does
    pair = FeedbackPair(stage=0, gm=G / 10)
    noisy = Stage(gm=10 * G, g=G, c=C, noise=(10e-12) ** 2)
    parameters = chain(stage(), noisy, pairs=[pair], noise_frequency=1e6)
    assert model.input_noise(parameters) == pytest.approx(1e-9 / 10, rel=0.001)


# offset

def test_residual_offset_is_divided_by_one_plus_the_loop_gain():
    parameters = chain(stage(offset=1e-3), loop=OffsetLoop(gm=9 * G, pole=1e3))
    assert model.residual_offset(parameters) == pytest.approx(0.1e-3, rel=0.01)
    negative = chain(stage(offset=-1e-3), loop=OffsetLoop(gm=9 * G, pole=1e3))
    assert model.residual_offset(negative) == pytest.approx(-0.1e-3, rel=0.01)


def test_offset_of_a_later_stage_is_referred_back():
    parameters = chain(stage(4.0), stage(5.0, offset=2e-3), loop=OffsetLoop(gm=G, pole=1e3))
    # L0 = (gm_loop / g) * 5 = 5, so 2 mV / 4 / 6
    assert model.residual_offset(parameters) == pytest.approx(2e-3 / 4 / 6, rel=0.01)


def test_offset_of_the_loop_itself():
    # the Gm's offset is a current Gm * Vg into stage 1's node, -0.9 Vg at the input, then over 1 + L0 = 10
    parameters = chain(stage(), loop=OffsetLoop(gm=9 * G, pole=1e3, offset=1e-3))
    assert model.residual_offset(parameters) == pytest.approx(-0.09e-3, rel=0.01)


def test_dc_state_matches_the_offset_path():
    pair = FeedbackPair(stage=1, gm=G / 10)
    parameters = chain(stage(2.0, offset=1e-3), stage(3.0, offset=-0.5e-3), stage(4.0, offset=0.2e-3),
                       pairs=[pair], loop=OffsetLoop(gm=G, pole=1e3, offset=0.3e-3))
    nodes, output, last = model.dc_state(parameters)
    assert last == pytest.approx(nodes[-1])
    assert output == pytest.approx(model.residual_offset(parameters) * abs(model.transfer(parameters, 100e6)),
                                   rel=1e-6)


# waveform

# a slower chain for the waveform, output stage at the same pole
SLOW = 1e-12 / G
SLOW_OUTPUT = Stage(gm=G, g=G, c=SLOW * G)


def test_step_response_of_two_equal_poles():
    step = 0.02 * SLOW
    source = np.full(1000, 1e-3)
    output = model.simulate(chain(Stage(gm=10 * G, g=G, c=SLOW * G), output=SLOW_OUTPUT), source, step)
    time = (np.arange(len(source)) + 1) * step
    expected = 10e-3 * (1 - (1 + time / SLOW) * np.exp(-time / SLOW))
    for index in (24, 49, 99, 999):
        assert output[index] == pytest.approx(expected[index], rel=0.002)
    # the same step downwards
    falling = model.simulate(chain(Stage(gm=10 * G, g=G, c=SLOW * G), output=SLOW_OUTPUT), -source, step)
    assert falling[49] == pytest.approx(-expected[49], rel=0.002)


def test_large_input_switches_to_the_limit():
    limited = chain(Stage(gm=10 * G, g=G, c=SLOW * G, limit=0.2e-3), output=SLOW_OUTPUT)
    output = model.simulate(limited, np.full(1000, 0.5), 0.02 * SLOW)
    assert output[-1] == pytest.approx(0.2, rel=0.001)
    output = model.simulate(limited, np.full(1000, -0.5), 0.02 * SLOW)
    assert output[-1] == pytest.approx(-0.2, rel=0.001)


def test_time_step_too_long():
    with pytest.raises(ValueError):
        model.simulate(chain(Stage(gm=10 * G, g=G, c=SLOW * G), output=SLOW_OUTPUT), np.zeros(10), SLOW)


# parameter file

def parameters_dict():
    return model.to_dict(chain(stage(limit=1e-3), stage(limit=1e-3), stage(limit=1e-3),
                               pairs=[FeedbackPair(stage=1, gm=G / 10, limit=1e-4)],
                               loop=OffsetLoop(gm=G, pole=2e4), output=Stage(gm=1e-3, g=1e-3, c=C / 1000, limit=1e-3),
                               input_capacitance=90e-15, noise_frequency=1e9, corner="tt"))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters_dict()))
    parameters = model.read_parameters(path)
    assert parameters.pairs[0].stage == 1
    assert parameters.loop.pole == 2e4
    assert model.to_dict(parameters) == parameters_dict()


@pytest.mark.parametrize("change", [
    lambda data: data["stages"][1].pop("gm"),
    lambda data: data["stages"][0].update(g="1e-3"),
    lambda data: data["stages"][0].update(c=-1e-15),
    lambda data: data["output"].update(noise=-1.0),
    lambda data: data["pairs"][0].update(stage=3),
    lambda data: data["loop"].update(pole=float("nan")),
    lambda data: data.pop("input_capacitance"),
    lambda data: data.update(stages=[]),
])
def test_garbled_parameters_are_refused(tmp_path, change):
    data = parameters_dict()
    change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.read_parameters(path)


@pytest.mark.parametrize("name", ["model_missing.json", "model_truncated.json", "model_nan.json"])
def test_command_refuses_a_bad_file(name):
    path = CASES / name
    with pytest.raises(ValueError):
        model.read_parameters(path)
    result = subprocess.run([sys.executable, "-m", "fustap.model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_command_prints_the_figures(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters_dict()))
    result = subprocess.run([sys.executable, "-m", "fustap.model", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(model.gain_db(model.read_parameters(path)), abs=1e-3)
    assert set(figures) >= {"gain_db", "bandwidth_ghz", "lower_cutoff_mhz", "input_noise_nv", "offset_mv"}


# loss-of-signal detector

def detector_chain(feedback_gm=G / 10):
    # stages of 2, 3, 5 (tap, first of a pair), 7; the pair halves the tap by 1 + T0 = 1 + gm_f * 7 / g / g
    return chain(stage(2.0), stage(3.0), stage(5.0), stage(7.0), pairs=[FeedbackPair(stage=2, gm=feedback_gm)])


def test_tap_gain_inside_a_feedback_pair():
    parameters = detector_chain()
    assert abs(model.tap_gain(parameters, 0.0, tap=2)) == pytest.approx(2 * 3 * 5 / (1 + 0.7))
    assert abs(model.tap_gain(parameters, 0.0, tap=3)) == pytest.approx(2 * 3 * 5 * 7 / (1 + 0.7))
    assert abs(model.tap_gain(parameters, 0.0, tap=1)) == pytest.approx(6.0)


def test_tap_gain_without_the_pair_and_past_the_end():
    parameters = detector_chain(feedback_gm=0.0)
    assert abs(model.tap_gain(parameters, 0.0, tap=2)) == pytest.approx(30.0)
    with pytest.raises(ValueError, match="no stage 5"):
        model.tap_gain(parameters, 0.0, tap=4)


def test_assert_level_is_twice_the_input_for_the_trip():
    # 60 mV at a tap 30 times the input is 2 mV of DC input, 4 mVpp of data
    parameters = detector_chain(feedback_gm=0.0)
    assert model.assert_level_mvpp(parameters, 0.06, tap=2) == pytest.approx(4.0)
    assert model.assert_level_mvpp(parameters, 0.12, tap=2) == pytest.approx(8.0)
    for bad in (0.0, -0.06, math.nan):
        with pytest.raises(ValueError, match="not positive"):
            model.assert_level_mvpp(parameters, bad, tap=2)


def flat_tap():
    # poles at 1 PHz, so only the detector's amplifier shapes the data; the tap is 30 times the input
    fast = lambda gain: Stage(gm=gain * G, g=G, c=G / (2 * math.pi * 1e15))
    return chain(fast(2.0), fast(3.0), fast(1.0), fast(5.0), fast(1.0))


def test_data_reads_as_dc_through_a_flat_path():
    assert model.data_reading(flat_tap(), DetectorAmplifier(gain=3.0)) == pytest.approx(1.0, abs=1e-6)
    cancelled = DetectorAmplifier(gain=3.0, poles=(1e9,), zeros=(1e9,))
    assert model.data_reading(flat_tap(), cancelled) == pytest.approx(1.0, abs=1e-6)


def test_data_reading_of_alternating_bits_through_one_pole():
    # steady state of 1010: each bit starts at -a, a = tanh(T / 2 tau), and crosses zero at tau ln(1 + a)
    pole = 1e9
    tau, bit = 1 / (2 * math.pi * pole), model.UI
    peak = math.tanh(bit / (2 * tau))
    area = bit - tau * (1 + peak) * (1 - math.exp(-bit / tau)) + 2 * tau * (peak - math.log(1 + peak))
    amplifier = DetectorAmplifier(gain=3.0, poles=(pole,))
    reading = model.data_reading(flat_tap(), amplifier, bits=[1, 0] * 8)
    assert reading == pytest.approx(area / bit, rel=2e-3)


def test_data_assert_level_is_the_dc_level_over_the_reading():
    amplifier = DetectorAmplifier(gain=3.0, poles=(0.5e9,))
    reading = model.data_reading(flat_tap(), amplifier)
    assert 0.3 < reading < 0.9
    level = model.data_assert_level_mvpp(flat_tap(), amplifier, 0.06, tap=3)
    assert level == pytest.approx(4.0 / reading)
