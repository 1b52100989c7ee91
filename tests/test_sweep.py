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

@pytest.mark.parametrize("exponent, expected", [(0.0, 1.0), (0.4, 1.0910), (0.65, 1.1522), (1.0, 1.2432)])
def test_tail_ratio_at_100_c(data, exponent, expected):
    # the bench reference is 0.1 V * (T / 300.15 K)^0.4, 0.1091 V at 100 C
    rsil = devices.rsil(data, "ss_hot")["factor"]
    assert sweep.reference_ratio(data, "ss_hot", exponent) * rsil == pytest.approx(expected, abs=2e-4)
    assert sweep.vdrop_at(data, "ss_hot", 0.26, exponent) == pytest.approx(0.26 * expected, abs=1e-4)


def test_reference_laws_at_the_corners(data):
    assert sweep.reference_ratio(data, "tt", 0.4) == pytest.approx(1.0)
    assert sweep.reference_ratio(data, "ss_hot", sweep.LAWS["ptat_rsil"]) == pytest.approx(0.89, abs=0.02)
    assert sweep.reference_ratio(data, "ss_hot", sweep.LAWS["t04_rsil"]) == pytest.approx(0.79, abs=0.02)
    assert sweep.reference_ratio(data, "ss_hot", sweep.LAWS["fixed_rsil"]) == pytest.approx(0.72, abs=0.02)
    assert sweep.reference_ratio(data, "ss_cold_rlow", sweep.LAWS["ptat_rsil"]) == pytest.approx(1.14, abs=0.02)
    assert sweep.reference_ratio(data, "ss_cold_rlow", sweep.LAWS["t04_rsil"]) == pytest.approx(1.21, abs=0.02)
    assert sweep.reference_ratio(data, "ss_cold_rlow", sweep.LAWS["fixed_rsil"]) == pytest.approx(1.26, abs=0.02)


def test_reference_law_against_file(data):
    rsil = {corner: data["corners"][corner]["rsil"]["r_ohm"] for corner in devices.CORNERS}
    for corner in devices.CORNERS:
        kelvin = data["corners"][corner]["temp_c"] + 273.15
        for exponent in sweep.LAWS.values():
            expected = (kelvin / 300.15) ** exponent * rsil["tt"] / rsil[corner]
            assert sweep.reference_ratio(data, corner, exponent) == pytest.approx(expected, rel=1e-9)


def test_feedback_ratio_against_file(data):
    for corner in devices.CORNERS:
        rsil = data["corners"][corner]["rsil"]["r_ohm"] / data["corners"]["tt"]["rsil"]["r_ohm"]
        rppd = data["corners"][corner]["rppd"]["r_ohm"] / data["corners"]["tt"]["rppd"]["r_ohm"]
        assert sweep.feedback_ratio(data, corner) == pytest.approx((rsil / rppd) ** 2, rel=1e-9)


def test_feedback_ratio_at_the_corners(data):
    # vbf against vbn rises with temperature and the rsil corner: (1.389 / 1.114)^2 at ss_hot
    assert sweep.feedback_ratio(data, "tt") == pytest.approx(1.0)
    assert sweep.feedback_ratio(data, "ss_hot") == pytest.approx(1.56, abs=0.02)
    assert sweep.feedback_ratio(data, "ss_cold") == pytest.approx(0.90, abs=0.02)
    assert sweep.feedback_ratio(data, "ff_cold") == pytest.approx(0.79, abs=0.02)


def test_law_names():
    assert sweep.law_name(0.4) == "t04_rsil"
    assert sweep.law_name(np.float64(1.0)) == "ptat_rsil"
    assert sweep.law_name(0.0) == "fixed_rsil"
    with pytest.raises(ValueError, match="unknown reference law"):
        sweep.named_point(["7", "1.2", "14.5", "0.26", "1.0", "ptat"])


# input capacitance

@pytest.mark.parametrize("gain", [0.0, 1.7, 3.0, 10.0])
def test_full_neutralisation(gain):
    cgg, cgd = 60e-15, 15e-15
    value = sweep.input_capacitance(cgg, cgd, gain, cgd, wire=0.0, gate_drain=0.0)
    assert value == pytest.approx((cgg - cgd) + 2 * cgd, rel=1e-12)


def test_miller_without_neutralisation():
    value = sweep.input_capacitance(60e-15, 15e-15, 3.0, 0.0, wire=10e-15, gate_drain=0.0)
    assert value == pytest.approx(60e-15 + 3 * 15e-15 + 10e-15)


def test_gate_drain_wire_is_miller_multiplied():
    bare = sweep.input_capacitance(60e-15, 15e-15, 3.0, 0.0, wire=0.0, gate_drain=0.0)
    wired = sweep.input_capacitance(60e-15, 15e-15, 3.0, 0.0, wire=0.0, gate_drain=0.2e-15)
    assert wired - bare == pytest.approx(0.8e-15, rel=1e-9)


def test_input_wire_counts_coupling_twice():
    # 3 fF + 5 fF to ground and 0.3 fF + 0.3 fF from inp to inn in the netlist's estimate
    assert sweep.wire_load(*sweep.INPUT_WIRE) == pytest.approx(9.2e-15)
    assert sweep.wire_load(5e-15, 1e-15) == pytest.approx(7e-15)


def test_stage_wires_follow_the_netlist_estimate():
    # o1 and o7 carry route loads, o3, o5 and o7 the feedback straps, o7 the sense line
    expected = [10e-15, 7e-15, 8e-15, 7e-15, 8e-15, 7e-15, 11e-15]
    assert sweep.stage_wires(7) == pytest.approx(expected)
    assert sweep.stage_wires(4) == pytest.approx([10e-15, 7e-15, 8e-15, 9e-15])


def test_neutralisation_counts_the_feedback_device():
    # 0.95 of Cgd at cap wcs, of which a feedback device's Cgd across the same nodes is part
    assert sweep.drawn_neutralisation(10e-15, 0.0, 1.1) == pytest.approx(9.5e-15 / 1.1)
    assert sweep.drawn_neutralisation(10e-15, 2e-15, 1.1) == pytest.approx(7.5e-15 / 1.1)


def test_neutralisation_reaches_its_ratio_at_cap_wcs(data):
    # stage 1 at 14.5 uA/um, the later stages at 14.5 / 1.4 uA/um, the feedback devices at their own density
    ones = np.ones(1)
    design = sweep.size(data, 7, 1.2 * ones, 14.5e-6 * ones, 0.26 * ones, 1.0 * ones, 0.65 * ones)
    cgd = [devices.nmos_at_density(data, "tt", 14.5e-6)["cgd"]]
    cgd += [devices.nmos_at_density(data, "tt", 14.5e-6 / 1.4)["cgd"]] * 6
    feedback_cgd = devices.nmos_at_density(data, "tt", sweep.FEEDBACK_DENSITY)["cgd"]
    cap_wcs = sweep.cap_wcs_factor(data)
    assert cap_wcs == pytest.approx(1.1, abs=0.01)
    for i in range(7):
        total = design["neutralisation"][i][0] * cap_wcs + feedback_cgd * design["across"][i][0]
        assert total == pytest.approx(0.95 * cgd[i] * design["width"][i][0], rel=1e-9)
    assert [i + 1 for i in range(7) if design["across"][i][0] > 0] == [3, 5, 7]
    assert design["across"][2][0] == design["feedback_width"][1][0]


def test_offset_gm_drains_load_stage_1_alone(data, monkeypatch):
    ones = np.ones(1)
    design = sweep.size(data, 7, 1.2 * ones, 14.5e-6 * ones, 0.26 * ones, 1.0 * ones, 0.65 * ones)
    before = sweep.analyse(data, "ss_hot", design, 7, 0.26 * ones, 0.65 * ones)["capacitance"]
    measured = devices.at_current

    def heavier(data, corner, device, current):
        figures = measured(data, corner, device, current)
        if device == "offset_gm":
            figures["cdd"] = figures["cdd"] + 10e-15
        return figures

    monkeypatch.setattr(devices, "at_current", heavier)
    after = sweep.analyse(data, "ss_hot", design, 7, 0.26 * ones, 0.65 * ones)["capacitance"]
    assert after[0] - before[0] == pytest.approx(10e-15, rel=1e-9)
    for i in range(1, 7):
        assert after[i] == pytest.approx(before[i], rel=1e-12)


def test_first_stage_meets_capacitance_target(data):
    density = np.array([10e-6, 16e-6])
    vdrop, exponent = np.array([0.25, 0.25]), np.array([0.65, 1.0])
    width = sweep.first_stage_width(data, density, vdrop, exponent)
    design = sweep.size(data, 5, np.array([1.5, 1.5]), density, vdrop, np.array([0.0, 0.0]), exponent)
    result = sweep.analyse(data, "ff_cold", design, 5, vdrop, exponent)
    assert result["cin"] == pytest.approx([85e-15, 85e-15], rel=1e-3)
    assert np.all(width > 10.0)


# sizing

def test_loop_gain_at_tt_is_the_swept_one(data):
    loop_gain = np.array([0.0, 0.6, 1.0, 1.8])
    ones = np.ones_like(loop_gain)
    design = sweep.size(data, 7, 1.4 * ones, 14.5e-6 * ones, 0.26 * ones, loop_gain, 0.65 * ones)
    result = sweep.analyse(data, "tt", design, 7, 0.26 * ones, 0.65 * ones)
    for a, _ in sweep.feedback_pairs(7):
        assert result["loop_gain"][a] == pytest.approx(loop_gain, abs=1e-9)


def test_stages_follow_the_taper(data):
    # tails tapered by h, stages 2 to N 1.4 times wider than the taper, stage N at 1.4 times its current
    ones = np.ones(1)
    design = sweep.size(data, 7, 1.2 * ones, 15e-6 * ones, 0.26 * ones, 1.2 * ones, 1.0 * ones)
    width = [value[0] for value in design["width"]]
    tail = [value[0] for value in design["tail"]]
    assert tail[0] == pytest.approx(2 * 15e-6 * width[0], rel=1e-12)
    assert [tail[i] / tail[0] for i in range(1, 6)] == pytest.approx([1 / 1.2 ** i for i in range(1, 6)])
    assert tail[6] / tail[0] == pytest.approx(1.4 / 1.2 ** 6)
    assert [width[i] / width[0] for i in range(1, 6)] == pytest.approx([1.4 / 1.2 ** i for i in range(1, 6)])
    assert width[6] / width[0] == pytest.approx(1.96 / 1.2 ** 6)
    for i in range(1, 7):
        assert tail[i] / (2 * width[i]) == pytest.approx(15e-6 / 1.4, rel=1e-12)


def test_feedback_pairs_at_their_own_density(data):
    # 17.5 uA per vbf unit and 3 um of each device per unit
    assert sweep.FEEDBACK_DENSITY == pytest.approx(2.917e-6, rel=1e-3)
    ones = np.ones(1)
    design = sweep.size(data, 7, 1.2 * ones, 15e-6 * ones, 0.26 * ones, 1.2 * ones, 1.0 * ones)
    for a, _ in sweep.feedback_pairs(7):
        width = design["feedback_width"][a - 1][0]
        assert width > 1.0
        assert design["feedback_tail"][a - 1][0] == pytest.approx(2 * 2.917e-6 * width, rel=1e-3)
    assert [i + 1 for i in range(7) if design["feedback_width"][i][0] > 0] == [2, 4, 6]


def test_feedback_current_raises_the_drop_of_its_stage(data, monkeypatch):
    # at a vbf ratio of 1 every stage drops Vdrop; at 2 the stage with the largest feedback share drops most
    ones = np.ones(1)
    design = sweep.size(data, 7, 1.2 * ones, 15e-6 * ones, 0.26 * ones, 1.2 * ones, 1.0 * ones)
    drop = sweep.vdrop_at(data, "ss_hot", 0.26, 1.0)
    margins = {}
    for ratio in (1.0, 2.0):
        monkeypatch.setattr(sweep, "feedback_ratio", lambda data, corner, ratio=ratio: ratio)
        margins[ratio] = sweep.analyse(data, "ss_hot", design, 7, 0.26 * ones, 1.0 * ones)["margins"]
    feedback = [design["feedback_tail"][a - 1][0] for a, _ in sweep.feedback_pairs(7)]
    main = [design["tail"][a - 1][0] for a, _ in sweep.feedback_pairs(7)]
    share = max(current / (current + tail) for current, tail in zip(feedback, main))
    assert share > 0.05
    assert margins[1.0]["stages"] - margins[2.0]["stages"] == pytest.approx(drop * share, rel=1e-9)
    for group in ("stage_1", "output_stage", "offset_gm"):
        assert margins[2.0][group] == pytest.approx(margins[1.0][group], rel=1e-12)
    assert margins[2.0]["feedback"] < margins[1.0]["feedback"]


def test_loads_sit_at_vdrop(data):
    ones = np.ones(1)
    design = sweep.size(data, 6, 1.6 * ones, 12e-6 * ones, 0.25 * ones, 1.2 * ones, 0.65 * ones)
    extra = [sweep.OFFSET_GM_TAIL] + [current[0] for current in design["feedback_tail"][1:]]
    for i in range(6):
        drop = (design["tail"][i][0] + extra[i]) / 2 * design["resistance"][i][0]
        assert drop == pytest.approx(0.25, rel=1e-9)


def test_feedback_pairs():
    assert sweep.feedback_pairs(4) == [(2, 3)]
    assert sweep.feedback_pairs(5) == [(2, 3), (4, 5)]
    assert sweep.feedback_pairs(7) == [(2, 3), (4, 5), (6, 7)]


def margins_of(vgs_first=0.50, vgs_feedback=0.50, vgs_output=0.60, stage_drop=0.20):
    return sweep.tail_margins(0.20, stage_drop, vgs_first, 0.60, vgs_feedback, vgs_output, 0.45, 0.10, 0.09)


def test_tail_margins():
    # stage 1 under 0.78 V of input common mode, the later stages under 1.08 V less the largest
    # drop before them, the rest under 1.08 V - Vdrop
    margins = sweep.tail_margins(0.30, 0.32, 0.60, 0.58, 0.62, 0.65, 0.45, 0.10, 0.09)
    assert margins["stage_1"] == pytest.approx(0.08)
    assert margins["stages"] == pytest.approx(0.08)
    assert margins["feedback"] == pytest.approx(0.07)
    assert margins["output_stage"] == pytest.approx(0.03)
    assert margins["offset_gm"] == pytest.approx(0.23)
    assert sweep.headroom(margins) == pytest.approx(0.03)


def test_headroom_takes_the_worst_tail_in_both_orders():
    assert sweep.headroom(margins_of()) == pytest.approx(0.18)
    assert sweep.headroom(margins_of(vgs_first=0.70)) == pytest.approx(-0.02)
    assert sweep.headroom(margins_of(vgs_output=0.70)) == pytest.approx(0.08)
    assert sweep.headroom(margins_of(stage_drop=0.30)) == pytest.approx(0.08)
    assert sweep.headroom(margins_of(vgs_feedback=0.75)) == pytest.approx(0.04)
    vector = margins_of(vgs_first=np.array([0.70, 0.50]), vgs_output=np.array([0.60, 0.70]))
    assert sweep.headroom(vector) == pytest.approx([-0.02, 0.08])


def test_headroom_fails_at_ss_hot_alone(data):
    # PTAT raises Vdrop by 24 % at 100 C and leaves the tails under vdd - Vdrop below VDSAT
    # at ss_hot, while ss_cold_rlow keeps its margin and T^0.65 keeps both
    point = {"stage_count": 7, "taper": 1.4, "density": 10e-6, "vdrop": 0.30, "loop_gain": 1.0}
    ptat = sweep.evaluate_point(data, dict(point, exponent=1.0))
    power = sweep.evaluate_point(data, dict(point, exponent=0.65))
    assert ptat["headroom_ss_hot"][0] < -0.01
    assert ptat["headroom_ss_cold_rlow"][0] > 0.01
    missed = sweep.missed_targets(ptat, 0)
    assert "headroom_ss_hot" in missed and "headroom_ss_cold_rlow" not in missed
    assert power["headroom_ss_hot"][0] > 0.0 and power["headroom_ss_cold_rlow"][0] > 0.0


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
    values = {name: np.array([limit, limit]) for name, (_, limit, _) in sweep.TARGETS.items()}
    values["gm1_ss_hot"] = np.array([6e-3, 4.5e-3])
    values["peaking"] = np.array([0.75, 0.5])
    values["valid"] = np.array([True, True])
    assert sweep.shortfall(values) == pytest.approx([0.5, 0.25])
    assert sweep.missed_targets(values, 0) == ["peaking"]
    assert sweep.missed_targets(values, 1) == ["gm1_ss_hot"]


def test_shortfall_scores_headroom_against_its_scale():
    # headroom is judged against zero, so a miss is taken over 0.1 V
    values = {name: np.array([limit, limit]) for name, (_, limit, _) in sweep.TARGETS.items()}
    values["headroom_ss_hot"] = np.array([-0.02, 0.02])
    values["headroom_ss_cold_rlow"] = np.array([0.0, -0.05])
    values["valid"] = np.array([True, True])
    assert sweep.shortfall(values) == pytest.approx([0.2, 0.5])
    assert sweep.missed_targets(values, 0) == ["headroom_ss_hot"]
    assert sweep.missed_targets(values, 1) == ["headroom_ss_cold_rlow"]


def test_sweep_rows_match_single_points(data, monkeypatch):
    # a small grid split into uneven chunks must give the same figures as evaluate_point
    monkeypatch.setattr(sweep, "STAGE_COUNTS", (5, 7))
    monkeypatch.setattr(sweep, "TAPERS", np.array([1.2, 1.5]))
    monkeypatch.setattr(sweep, "DENSITIES", np.array([10e-6, 14.5e-6]))
    monkeypatch.setattr(sweep, "VDROPS", np.array([0.26]))
    monkeypatch.setattr(sweep, "LOOP_GAINS", np.array([0.0, 1.0]))
    monkeypatch.setattr(sweep, "CHUNK", 5)
    table = sweep.sweep(data)
    assert len(table["stages"]) == 2 * 2 * 2 * 2 * len(sweep.LAWS)
    for index in (0, 7, 29, len(table["stages"]) - 1):
        single = sweep.evaluate_point(data, sweep.point(table, index))
        for name in ("bandwidth_ss_hot", "gain_ss_cold_rlow", "headroom_ss_hot", "shortfall"):
            assert single[name][0] == pytest.approx(table[name][index], rel=1e-9)


def test_sweep_needs_device_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(devices, "DATA_PATH", tmp_path / "devices.json")
    assert sweep.main([]) == 1
    assert "missing" in capsys.readouterr().err


def test_sweep_refuses_an_unknown_law(capsys):
    assert sweep.main(["--point", "7", "1.2", "14.5", "0.26", "1.0", "ptat"]) == 1
    assert "unknown reference law" in capsys.readouterr().err
