import re
from pathlib import Path

import numpy as np
import pytest

from fustap import devices, sweep

ROOT = Path(__file__).resolve().parents[1]

# the point that circuits/cascade.sp is drawn from
POINT = {"stage_count": 7, "taper": 1.2, "density": 15.0e-6, "vdrop": 0.26, "loop_gain": 1.2,
         "exponent": 1.0}

# every tail and the references of the bias tree are built from this finger
FINGER_W_UM = 16.0
FINGER_L_UM = 0.5

# the offset Gm tails keep 12 um fingers, 3/4 of a unit each
OFFSET_FINGER_W_UM = 12.0

MISSED_CHOICE = ("the sweep chooses N = 7, h = 1.2, 14 uA/um, Vdrop 0.22 V, T = 0.8 and PTAT over rsil "
                 "(shortfall 0.065, 2.03 GHz at ss_hot, -1 mV at the stage 1 tail at ss_cold_rlow) over "
                 "the netlist's point at 15 uA/um, 0.26 V and T = 1.2 (shortfall 0.100, 2.44 GHz, -7 mV "
                 "there); both miss gm1 at ss_hot, 5.68 mS and 5.84 mS against 6 mS")
LATER_STAGES_WIDER = ("stages 2 to 7 keep the tails, and pairs 1.4 times the widths, of the taper drawn behind "
                      "the former 44 um stage 1 (43 to 21 units, stage 7 at 1.4 times 17), so against the "
                      "sweep's taper from its 40.8 um, 1.22 mA stage 1 their tails are 3 to 7 % larger and "
                      "their pairs 5 to 13 % wider")
FEEDBACK_LARGER = ("the feedback tails are 9, 7 and 4 units of 17.5 uA against the sweep's 7.6, 5.3 and 3.7 "
                   "for T = 1.2: they sit on the wider stages 2, 4 and 6, and with the netlist's widths and "
                   "loads the sweep's model gives them T = 1.28, 1.37 and 1.19 at tt")
IDEAL_FEEDBACK_LAW = ("the sweep takes vbf at the bias tree's ideal law, iref times (rsil/rppd)^2 of the kit's "
                      "resistors, which rises 1.98 times against the main tails from ff_cold to ss_hot, where "
                      "the bias tree states 47 %; the sweep leaves out the weak-inversion pairs that copy the "
                      "drops onto rppd")


def feedback_load(index, length, ohm, short, units, drop):
    return pytest.param(index, marks=pytest.mark.xfail(strict=True, reason=(
        f"{length} um of rsil is {ohm} ohm in the kit, {short} % under the rule: the load was drawn for "
        f"a {units}-unit feedback tail at 25 uA per unit, and on vbf at 17.5 uA per unit stage {index} "
        f"drops {drop} V at tt")))


def gates(cell="cascade"):
    return {line.split()[0]: line.split()[2]
            for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines()
            if line.startswith("x") and "sg13_lv_nmos" in line}


def netlist(cell="cascade"):
    """Sizes (um) and finger counts of the devices of a cell by instance name."""
    sizes = {}
    for line in (ROOT / "circuits" / f"{cell}.sp").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        values = {name: float(value) for name, value in re.findall(r"(\w+)=([0-9.]+)u", line)}
        values.update((name, int(value)) for name, value in re.findall(r"\b(ng)=(\d+)\b", line))
        sizes[fields[0]] = values
    return sizes


def tail_current(device, unit=sweep.TAIL_UNIT):
    return device["w"] / FINGER_W_UM * unit


@pytest.fixture(scope="module")
def data():
    return devices.load()


@pytest.fixture(scope="module")
def design(data):
    arrays = {name: np.array([value]) for name, value in POINT.items() if name != "stage_count"}
    return sweep.size(data, POINT["stage_count"], arrays["taper"], arrays["density"],
                      arrays["vdrop"], arrays["loop_gain"], arrays["exponent"])


@pytest.mark.xfail(strict=True, reason=MISSED_CHOICE)
def test_sweep_chooses_the_cascade_point(data):
    table = sweep.sweep(data)
    chosen = sweep.point(table, sweep.choose(table, np.ones(table["stages"].shape, dtype=bool)))
    assert chosen == pytest.approx(POINT)


def test_point_is_on_the_grid():
    assert np.isclose(sweep.TAPERS, POINT["taper"]).any()
    assert np.isclose(sweep.DENSITIES, POINT["density"]).any()
    assert np.isclose(sweep.VDROPS, POINT["vdrop"]).any()
    assert np.isclose(sweep.LOOP_GAINS, POINT["loop_gain"]).any()
    assert POINT["exponent"] in sweep.LAWS.values()


def test_stage_count():
    stages = [name for name in netlist() if re.fullmatch(r"xm\d+a", name)]
    assert len(stages) == POINT["stage_count"]


@pytest.mark.xfail(strict=True, reason=LATER_STAGES_WIDER)
def test_pair_widths_within_a_finger(design):
    sizes = netlist()
    for index, width in enumerate(design["width"], start=1):
        assert sizes[f"xm{index}a"]["w"] == pytest.approx(width[0], abs=1.0)
        assert sizes[f"xm{index}b"]["w"] == sizes[f"xm{index}a"]["w"]


@pytest.mark.xfail(strict=True, reason=LATER_STAGES_WIDER)
def test_stage_tails_within_a_unit(design):
    sizes = netlist()
    for index, tail in enumerate(design["tail"], start=1):
        assert tail_current(sizes[f"xt{index}"]) == pytest.approx(tail[0], abs=sweep.TAIL_UNIT)


@pytest.mark.xfail(strict=True, reason=FEEDBACK_LARGER)
def test_feedback_tails_within_a_unit(design):
    sizes = netlist()
    for a, _ in sweep.feedback_pairs(POINT["stage_count"]):
        expected = design["feedback_tail"][a - 1][0]
        assert tail_current(sizes[f"xtf{a}"], sweep.FEEDBACK_UNIT) == pytest.approx(
            expected, abs=sweep.FEEDBACK_UNIT)


def test_feedback_pairs_at_the_sweep_density():
    sizes = netlist()
    for a, _ in sweep.feedback_pairs(POINT["stage_count"]):
        pair = sizes[f"xf{a}a"]
        assert sizes[f"xf{a}b"] == pair
        assert pair["l"] == pytest.approx(0.13)
        current = tail_current(sizes[f"xtf{a}"], sweep.FEEDBACK_UNIT)
        assert current == pytest.approx(2 * sweep.FEEDBACK_DENSITY * pair["w"], rel=1e-9)


def test_feedback_tails_sit_on_vbf():
    tails = {name: gate for name, gate in gates().items() if re.fullmatch(r"xtf?\d+", name)}
    assert len(tails) == 10
    for name, gate in tails.items():
        assert gate == ("vbf" if name.startswith("xtf") else "vbn"), name
    assert gates("cml_output")["xt"] == "vbn"
    assert gates("offset_loop")["xt1"] == gates("offset_loop")["xt2"] == "vbn"


@pytest.mark.xfail(strict=True, reason=IDEAL_FEEDBACK_LAW)
def test_feedback_law_follows_the_bias_tree(data):
    rise = sweep.feedback_ratio(data, "ss_hot") / sweep.feedback_ratio(data, "ff_cold")
    assert rise == pytest.approx(1.47, abs=0.01)


def test_every_tail_is_built_from_the_unit_finger():
    tails = {name: device for name, device in netlist().items() if re.fullmatch(r"xtf?\d+", name)}
    tails["xt_cml"] = netlist("cml_output")["xt"]
    bias_tree = netlist("bias_tree")
    tails.update({name: bias_tree[name] for name in ("xmref", "xmrf", "xmc", "xmrs")})
    offset = {name: netlist("offset_loop")[name] for name in ("xt1", "xt2")}
    assert len(tails) == 15
    for name, device in tails.items():
        assert device["w"] / device["ng"] == pytest.approx(FINGER_W_UM), name
        assert device["l"] == pytest.approx(FINGER_L_UM), name
    for name, device in offset.items():
        assert device["w"] / device["ng"] == pytest.approx(OFFSET_FINGER_W_UM), name
        assert device["l"] == pytest.approx(FINGER_L_UM), name
        assert tail_current(device) == pytest.approx(device["ng"] * 0.75 * sweep.TAIL_UNIT), name
    assert devices.TAIL["w_um"] == FINGER_W_UM and devices.TAIL["fingers"] == 1
    assert devices.TAIL["l_um"] == FINGER_L_UM


def resistance_and_current(data, index):
    sizes = netlist()
    current = tail_current(sizes[f"xt{index}"])
    if index == 1:
        current += sweep.OFFSET_GM_TAIL
    elif f"xtf{index}" in sizes:
        current += tail_current(sizes[f"xtf{index}"], sweep.FEEDBACK_UNIT)
    return devices.rsil_ohm(data, "tt", sizes[f"xr{index}a"]["l"]), current


@pytest.mark.parametrize("index", [
    pytest.param(1, marks=pytest.mark.xfail(strict=True, reason=(
        "23.2 um of rsil is 330 ohm in the kit, 14 % under 2 Vdrop / (1.2 mA + 0.15 mA); stage 1 "
        "drops 0.223 V at tt against the 0.26 V of stages 3 and 7"))),
    feedback_load(2, 28.34, 400, 5.3, 9, 0.246),
    3,
    feedback_load(4, 40.17, 559, 6.2, 7, 0.244),
    pytest.param(5, marks=pytest.mark.xfail(strict=True, reason=(
        "59.7 um of rsil is 822 ohm in the kit, 1.2 % under the rule, because the stage 5 load was "
        "shortened 2 % for the headroom of stage 6's tail at ss_hot"))),
    feedback_load(6, 60.89, 838, 4.2, 4, 0.249),
    7])
def test_loads_follow_the_rounded_currents(data, index):
    # R = 2 Vdrop / (tail + feedback tail or offset Gm), the kit's rsil with its heads
    resistance, current = resistance_and_current(data, index)
    assert resistance == pytest.approx(2 * POINT["vdrop"] / current, rel=0.01)


def test_output_stage_follows_the_sweep():
    sizes = netlist("cml_output")
    assert sizes["xm1"]["w"] == sweep.CML_INPUT_WIDTH_UM == sizes["xm2"]["w"]
    assert sizes["xm1"]["l"] == pytest.approx(0.13)
    assert tail_current(sizes["xt"]) == pytest.approx(sweep.CML_TAIL)


def test_output_load_follows_the_sweep(data):
    sizes = netlist("cml_output")
    for name in ("xr1", "xr2"):
        assert devices.rsil_ohm(data, "tt", sizes[name]["l"]) == pytest.approx(sweep.CML_LOAD, rel=0.01)


def test_offset_gm_follows_the_device_data():
    sizes = netlist("offset_loop")
    for name in ("xg1", "xg2"):
        assert sizes[name]["w"] == devices.OFFSET_GM["w_um"]
        assert sizes[name]["l"] == devices.OFFSET_GM["l_um"]
        assert sizes[name]["ng"] == devices.OFFSET_GM["fingers"]
    assert tail_current(sizes["xt1"]) + tail_current(sizes["xt2"]) == pytest.approx(sweep.OFFSET_GM_TAIL)
