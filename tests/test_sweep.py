import math

import numpy as np
import pytest

from fustap import devices, sweep


@pytest.fixture(scope="module")
def data():
    return devices.load()


# bandwidth shrinkage of equal first-order stages, equation 1 of "Limiting amplifiers for
# next-generation multi-channel optical I/O interfaces in SoCs" (section 3)

def test_shrinkage_formula():
    assert sweep.shrinkage(4) == pytest.approx(0.435, abs=5e-4)
    assert sweep.shrinkage(1) == pytest.approx(1.0)


@pytest.mark.parametrize("stage_count", [1, 2, 4, 7])
def test_chain_search_matches_shrinkage(stage_count):
    tau = 1.0 / (2 * np.pi * 10e9)
    chain = sweep.Chain([("single", tau)] * stage_count)
    assert chain.bandwidth() / 10e9 == pytest.approx(sweep.shrinkage(stage_count), rel=1e-4)


def test_chain_search_is_vectorised():
    tau = np.array([1.0, 2.0]) / (2 * np.pi * 10e9)
    chain = sweep.Chain([("single", tau)] * 4)
    assert chain.bandwidth() == pytest.approx([4.35e9, 2.175e9], rel=1e-3)


# two-pole feedback pair

def test_butterworth_pair():
    tau = 1.0 / (2 * np.pi * 1e9)
    chain = sweep.Chain([("pair", tau, tau, 1.0)])
    assert chain.bandwidth() / 1e9 == pytest.approx(math.sqrt(2), rel=1e-3)
    assert chain.peaking_db() == pytest.approx(0.0, abs=1e-3)


def test_open_pair():
    tau = 1.0 / (2 * np.pi * 1e9)
    chain = sweep.Chain([("pair", tau, tau, 0.0)])
    assert chain.bandwidth() / 1e9 == pytest.approx(0.6436, rel=1e-3)


def test_pair_peaking_at_q_of_one():
    # T = 3 with equal poles gives Q = 1, a peak of 1/sqrt(0.75)
    tau = 1.0 / (2 * np.pi * 1e9)
    chain = sweep.Chain([("pair", tau, tau, 3.0)])
    assert chain.peaking_db() == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)


def test_pair_is_symmetric_in_its_poles():
    fast, slow = 1.0 / (2 * np.pi * 3e9), 1.0 / (2 * np.pi * 1e9)
    one = sweep.Chain([("pair", fast, slow, 1.2)]).bandwidth()
    other = sweep.Chain([("pair", slow, fast, 1.2)]).bandwidth()
    assert one == pytest.approx(other, rel=1e-9)
    assert one > sweep.Chain([("pair", fast, slow, 0.0)]).bandwidth()


# reference law

def test_reference_law_ptat(data):
    ptat = np.array(True)
    assert sweep.reference_ratio(data, "tt", ptat) == pytest.approx(1.0)
    assert sweep.reference_ratio(data, "ss_hot", ptat) == pytest.approx(0.89, abs=0.02)
    assert sweep.reference_ratio(data, "ss_cold_rlow", ptat) == pytest.approx(1.16, abs=0.03)


def test_reference_law_fixed_voltage(data):
    fixed = np.array(False)
    assert sweep.reference_ratio(data, "ss_hot", fixed) == pytest.approx(0.72, abs=0.02)
    assert sweep.reference_ratio(data, "ss_cold_rlow", fixed) == pytest.approx(1.27, abs=0.03)


def test_reference_law_against_file(data):
    rsil = {corner: data["corners"][corner]["rsil"]["r_ohm"] for corner in devices.CORNERS}
    for corner in devices.CORNERS:
        kelvin = data["corners"][corner]["temp_c"] + 273.15
        expected = kelvin / 300.15 * rsil["tt"] / rsil[corner]
        assert sweep.reference_ratio(data, corner, np.array(True)) == pytest.approx(expected, rel=1e-9)
        assert sweep.reference_ratio(data, corner, np.array(False)) == pytest.approx(
            rsil["tt"] / rsil[corner], rel=1e-9)


# input capacitance

@pytest.mark.parametrize("gain", [0.0, 1.7, 3.0, 10.0])
def test_full_neutralisation(gain):
    cgg, cgd = 60e-15, 15e-15
    value = sweep.input_capacitance(cgg, cgd, gain, cgd, wire=0.0)
    assert value == pytest.approx((cgg - cgd) + 2 * cgd, rel=1e-12)


def test_miller_without_neutralisation():
    value = sweep.input_capacitance(60e-15, 15e-15, 3.0, 0.0, wire=10e-15)
    assert value == pytest.approx(60e-15 + 3 * 15e-15 + 10e-15)


def test_first_stage_meets_capacitance_target(data):
    density = devices.density_at_gm_over_id(data, "tt", np.array([10.0, 13.0]))
    width = sweep.first_stage_width(data, density, np.array([0.25, 0.25]), np.array([True, True]))
    design = sweep.size(data, 5, np.array([1.5, 1.5]), np.array([10.0, 13.0]),
                        np.array([0.25, 0.25]), np.array([0.0, 0.0]), np.array([True, True]))
    result = sweep.analyse(data, "ff_cold", design, 5, np.array([0.25, 0.25]), np.array([True, True]))
    assert result["cin"] == pytest.approx([85e-15, 85e-15], rel=1e-3)
    assert np.all(width > 10.0)


# sizing

def test_loop_gain_at_tt_is_the_swept_one(data):
    loop_gain = np.array([0.0, 0.6, 1.0, 1.8])
    ones = np.ones_like(loop_gain)
    design = sweep.size(data, 7, 1.4 * ones, 11.0 * ones, 0.26 * ones, loop_gain, ones > 0)
    result = sweep.analyse(data, "tt", design, 7, 0.26 * ones, ones > 0)
    for a, _ in sweep.feedback_pairs(7):
        assert result["loop_gain"][a] == pytest.approx(loop_gain, abs=1e-9)


def test_loads_sit_at_vdrop(data):
    ones = np.ones(1)
    design = sweep.size(data, 6, 1.6 * ones, 11.0 * ones, 0.25 * ones, 1.2 * ones, ones > 0)
    extra = [sweep.OFFSET_GM_TAIL] + [current[0] for current in design["feedback_tail"][1:]]
    for i in range(6):
        drop = (design["tail"][i][0] + extra[i]) / 2 * design["resistance"][i][0]
        assert drop == pytest.approx(0.25, rel=1e-9)


def test_feedback_pairs():
    assert sweep.feedback_pairs(4) == [(2, 3)]
    assert sweep.feedback_pairs(5) == [(2, 3), (4, 5)]
    assert sweep.feedback_pairs(7) == [(2, 3), (4, 5), (6, 7)]


def test_headroom_takes_the_worse_stage():
    # stage 1 is set by the low input common mode, the others by vdd minus Vdrop
    assert sweep.headroom(0.20, 0.60) == pytest.approx(0.18)
    assert sweep.headroom(0.32, 0.60) == pytest.approx(0.16)


# choice of point

def table(bandwidth, current, shortfall):
    return {"bandwidth_ss_hot": np.array(bandwidth), "current_tt": np.array(current),
            "shortfall": np.array(shortfall)}


def test_choose_most_bandwidth_in_both_orders():
    forward = table([2.1e9, 2.4e9], [5e-3, 6e-3], [0.0, 0.0])
    backward = table([2.4e9, 2.1e9], [6e-3, 5e-3], [0.0, 0.0])
    everything = np.ones(2, dtype=bool)
    assert sweep.choose(forward, everything) == 1
    assert sweep.choose(backward, everything) == 0


def test_choose_tie_goes_to_less_current():
    forward = table([2.4e9, 2.4e9], [6e-3, 5e-3], [0.0, 0.0])
    backward = table([2.4e9, 2.4e9], [5e-3, 6e-3], [0.0, 0.0])
    everything = np.ones(2, dtype=bool)
    assert sweep.choose(forward, everything) == 1
    assert sweep.choose(backward, everything) == 0


def test_choose_least_miss_when_nothing_passes():
    forward = table([3.0e9, 1.0e9], [5e-3, 5e-3], [0.4, 0.1])
    backward = table([1.0e9, 3.0e9], [5e-3, 5e-3], [0.1, 0.4])
    everything = np.ones(2, dtype=bool)
    assert sweep.choose(forward, everything) == 1
    assert sweep.choose(backward, everything) == 0


def test_shortfall_scores_relative_misses():
    values = {name: np.array([limit, limit]) for name, (_, limit) in sweep.TARGETS.items()}
    values["gm1_ss_hot"] = np.array([6e-3, 4.5e-3])
    values["peaking"] = np.array([0.75, 0.5])
    values["valid"] = np.array([True, True])
    assert sweep.shortfall(values) == pytest.approx([0.5, 0.25])
    assert sweep.missed_targets(values, 0) == ["peaking"]
    assert sweep.missed_targets(values, 1) == ["gm1_ss_hot"]


def test_sweep_needs_device_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(devices, "DATA_PATH", tmp_path / "devices.json")
    assert sweep.main([]) == 1
    assert "missing" in capsys.readouterr().err
