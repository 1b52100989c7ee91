import re
from pathlib import Path

import numpy as np
import pytest

from fustap import devices, sweep

ROOT = Path(__file__).resolve().parents[1]

# the point that circuits/cascade.sp is drawn from
POINT = {"stage_count": 7, "taper": 1.2, "density": 14.5e-6, "vdrop": 0.26, "loop_gain": 1.2,
         "exponent": 0.4}

# every tail and the reference device are built from this finger
FINGER_W_UM = 12.0
FINGER_L_UM = 0.5

MISSED_CHOICE = ("the sweep chooses N = 7, h = 1.2, 13 uA/um, Vdrop 0.26 V, T = 1.2 and PTAT over rsil "
                 "(shortfall 0.172, 1.96 GHz at ss_hot, -1 mV of tail headroom) over the netlist's T^0.4 "
                 "point (shortfall 0.427, 1.92 GHz, -16 mV at the stage 1 tail at ss_cold_rlow, "
                 "3.75 nV/rtHz at ss_hot); the sweep takes every tail at its finger ratio, while the "
                 "level shift of the bias tree puts the tails at 1.20 of it at ss_hot and 0.97 at ss_cold_rlow")
LATER_STAGES_WIDER = ("stage 1 was cut from 44 um to 40 um for the input capacitance after extraction, and "
                      "stages 2 to 7 kept the widths and tails drawn for 44 um, so they are 6 to 17 % larger "
                      "than the sweep sizes them behind a 40 um stage 1")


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


def tail_current(device):
    return device["ng"] * sweep.TAIL_UNIT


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


def test_feedback_tails_within_a_unit(design):
    sizes = netlist()
    for a, _ in sweep.feedback_pairs(POINT["stage_count"]):
        expected = design["feedback_tail"][a - 1][0]
        assert tail_current(sizes[f"xtf{a}"]) == pytest.approx(expected, abs=sweep.TAIL_UNIT)


def test_every_tail_is_built_from_the_unit_finger():
    tails = {name: device for name, device in netlist().items() if re.fullmatch(r"xtf?\d+", name)}
    tails["xt_cml"] = netlist("cml_output")["xt"]
    tails.update({f"{name}_offset": device for name, device in netlist("offset_loop").items()
                  if name in ("xt1", "xt2")})
    tails["xmref"] = netlist("bias_tree")["xmref"]
    assert len(tails) == 14
    for name, device in tails.items():
        assert device["w"] / device["ng"] == pytest.approx(FINGER_W_UM), name
        assert device["l"] == pytest.approx(FINGER_L_UM), name
    assert devices.TAIL["w_um"] == FINGER_W_UM and devices.TAIL["fingers"] == 1
    assert devices.TAIL["l_um"] == FINGER_L_UM


def resistance_and_current(data, index):
    sizes = netlist()
    current = tail_current(sizes[f"xt{index}"])
    if index == 1:
        current += sweep.OFFSET_GM_TAIL
    elif f"xtf{index}" in sizes:
        current += tail_current(sizes[f"xtf{index}"])
    return devices.rsil_ohm(data, "tt", sizes[f"xr{index}a"]["l"]), current


@pytest.mark.parametrize("index", [
    pytest.param(1, marks=pytest.mark.xfail(strict=True, reason=(
        "25.2 um of rsil is 357 ohm in the kit, 11 % under 2 Vdrop / (1.1 mA + 0.2 mA), "
        "because the stage 1 load was shortened for the headroom of stage 2's tail at ss_hot "
        "(Design failures, Bandwidth after extraction)"))),
    2, 3, 4,
    pytest.param(5, marks=pytest.mark.xfail(strict=True, reason=(
        "59.7 um of rsil is 821 ohm in the kit, 1.3 % under the rule, because the stage 5 load was "
        "shortened 2 % for the headroom of stage 6's tail at ss_hot"))),
    6, 7])
def test_loads_follow_the_rounded_currents(data, index):
    # R = 2 Vdrop / (tail + feedback tail or offset Gm), the kit's rsil with its heads
    resistance, current = resistance_and_current(data, index)
    assert resistance == pytest.approx(2 * POINT["vdrop"] / current, rel=0.01)


def test_output_stage_follows_the_sweep():
    sizes = netlist("cml_output")
    assert sizes["xm1"]["w"] == sweep.CML_INPUT_WIDTH_UM == sizes["xm2"]["w"]
    assert sizes["xm1"]["l"] == pytest.approx(0.13)
    assert tail_current(sizes["xt"]) == pytest.approx(sweep.CML_TAIL)


@pytest.mark.xfail(strict=True, reason=(
    "27.7 um of rsil is 390.9 ohm in the kit, 2.3 % under the 400 ohm the sweep models"))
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
