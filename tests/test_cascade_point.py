import re
from pathlib import Path

import numpy as np
import pytest

from fustap import devices, sweep

ROOT = Path(__file__).resolve().parents[1]

# the point that circuits/cascade.sp is drawn from
POINT = {"stage_count": 7, "taper": 1.2, "gm_over_id": 12.0, "vdrop": 0.27, "loop_gain": 1.2,
         "ptat": True}


def netlist():
    """Widths of the pair, Gf and tail devices and rsil lengths of cascade.sp by instance name."""
    sizes = {}
    for line in (ROOT / "circuits" / "cascade.sp").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        values = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
        sizes[fields[0]] = {name: float(value) for name, value in values.items()}
    return sizes


def design():
    arrays = {name: np.array([value]) for name, value in POINT.items() if name != "stage_count"}
    return sweep.size(devices.load(), POINT["stage_count"], arrays["taper"],
                      arrays["gm_over_id"], arrays["vdrop"], arrays["loop_gain"], arrays["ptat"])


def test_sweep_chooses_the_cascade_point():
    table = sweep.sweep(devices.load())
    chosen = sweep.point(table, sweep.choose(table, np.ones(table["stages"].shape, dtype=bool)))
    assert chosen == pytest.approx(POINT)


def test_stage_count():
    stages = [name for name in netlist() if re.fullmatch(r"xm\d+a", name)]
    assert len(stages) == POINT["stage_count"]


def test_pair_widths_within_a_finger():
    sizes, expected = netlist(), design()
    for index, width in enumerate(expected["width"], start=1):
        assert sizes[f"xm{index}a"]["w"] == pytest.approx(width[0], abs=1.0)
        assert sizes[f"xm{index}b"]["w"] == sizes[f"xm{index}a"]["w"]


def test_tail_currents_within_a_unit():
    # a tail finger is 4 um at 0.5 um, 25 uA at tt
    sizes, expected = netlist(), design()
    for index, tail in enumerate(expected["tail"], start=1):
        assert sizes[f"xt{index}"]["w"] / 4.0 * 25e-6 == pytest.approx(tail[0], abs=25e-6)


def test_loads_follow_the_rounded_currents():
    # R = 2 Vdrop / (tail + feedback tail or offset Gm), rsil 7.18 ohm per square at 0.5 um
    sizes = netlist()
    sheet = devices.rsil(devices.load(), "tt")["r_sheet_ohm"]
    for index in range(1, POINT["stage_count"] + 1):
        current = sizes[f"xt{index}"]["w"] / 4.0 * 25e-6
        if index == 1:
            current += sweep.OFFSET_GM_TAIL
        elif f"xtf{index}" in sizes:
            current += sizes[f"xtf{index}"]["w"] / 4.0 * 25e-6
        resistance = sizes[f"xr{index}a"]["l"] / 0.5 * sheet
        assert resistance == pytest.approx(2 * POINT["vdrop"] / current, rel=0.01)
