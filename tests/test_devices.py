import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fustap import devices

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def data():
    return devices.load()


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(devices.DeviceDataError, match="missing.*python3 -m fustap.devices"):
        devices.load(tmp_path / "devices.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text('{"generated_by": "fustap.devices", "corners": {"tt": [0.1, ')
    with pytest.raises(devices.DeviceDataError, match="unreadable"):
        devices.load(path)


def test_foreign_file_fails(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps({"corners": {}}))
    with pytest.raises(devices.DeviceDataError, match="not written by fustap.devices"):
        devices.load(path)


def test_wrong_kit_fails(tmp_path, data):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(dict(data, kit="nokit")))
    with pytest.raises(devices.DeviceDataError, match="nokit"):
        devices.load(path)


def copy_of(data):
    return json.loads(json.dumps(data))


def assert_refused(tmp_path, broken, match):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(devices.DeviceDataError, match=match):
        devices.load(path)


def test_incomplete_corner_fails(tmp_path, data):
    broken = copy_of(data)
    del broken["corners"]["ss_hot"]["nmos"]["gm"]
    assert_refused(tmp_path, broken, "ss_hot")


def test_missing_corner_fails(tmp_path, data):
    broken = copy_of(data)
    del broken["corners"]["ff_cold"]
    assert_refused(tmp_path, broken, "ff_cold")


def test_missing_rppd_fails(tmp_path, data):
    broken = copy_of(data)
    del broken["corners"]["ss_cold"]["rppd"]
    assert_refused(tmp_path, broken, "ss_cold is incomplete")


def test_ragged_tail_table_fails(tmp_path, data):
    broken = copy_of(data)
    broken["corners"]["tt"]["tail"]["vdsat"].pop()
    assert_refused(tmp_path, broken, "tt has ragged or short tail")


def test_data_from_another_cap_corner_fails(tmp_path, data):
    # ss_hot moved from cap wcs to cap bcs, so data measured before the move must be refused
    stale = copy_of(data)
    stale["corners"]["ss_hot"]["cap"] = "cap_wcs"
    assert_refused(tmp_path, stale, "ss_hot was measured at cap_wcs, not cap_bcs")


def test_corners_follow_the_locked_limits():
    limits = tomllib.loads((ROOT / "signoff" / "fustap.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert set(corners) == set(devices.CORNERS)
    for name, setting in devices.CORNERS.items():
        corner = corners[name]
        assert setting["mos"] == f"mos_{corner['process']}"
        assert setting["res"] == f"res_{corner.get('res', 'typ')}"
        assert setting["cap"] == f"cap_{corner.get('cap', 'typ')}"
        assert setting["temp_c"] == corner["temp"]


def test_committed_file_says_generated(data):
    assert data["generated_by"] == "fustap.devices"
    assert "do not edit" in data["note"]
    assert set(data["corners"]) == set(devices.CORNERS)


def test_tt_device_near_known_figures(data):
    nmos = {name: np.array(values) for name, values in data["corners"]["tt"]["nmos"].items()}
    index = int(np.argmin(abs(nmos["vgs"] - 0.6)))
    gm_over_id = nmos["gm"][index] / nmos["id"][index]
    transit = nmos["gm"][index] / (2 * np.pi * nmos["cgg"][index])
    assert 10.0 < gm_over_id < 12.0
    assert 18e9 < transit < 26e9
    assert 1.1e-15 < nmos["cgg"][index] < 1.4e-15
    assert 12 < nmos["gm"][index] / nmos["gds"][index] < 20


def test_cgd_is_the_gate_side_coupling(data):
    # an AC run of a 10 um device with its drain driven gave 0.438 fF/um at 14 uA/um (tt, VDS 0.5 V)
    # the drain-side coupling (PSP cdg plus overlap) is 0.57 fF/um there, overlap less cdg 0.32 fF/um
    cgd = devices.nmos_at_density(data, "tt", 14e-6)["cgd"]
    assert cgd == pytest.approx(0.43e-15, rel=0.06)


def test_thermal_noise_density_is_plausible(data):
    corner = data["corners"]["tt"]
    figures = devices.nmos_at_density(data, "tt", 10e-6)
    gamma = figures["sid"] / (4 * devices.BOLTZMANN * devices.temperature_k(data, "tt") * figures["gm"])
    assert 0.5 < gamma < 1.2
    assert corner["temp_c"] == 27.0


def test_density_round_trip(data):
    for corner in devices.CORNERS:
        density = devices.density_at_gm_over_id(data, corner, np.array([9.0, 12.0]))
        figures = devices.nmos_at_density(data, corner, density)
        assert figures["gm"] / figures["id"] == pytest.approx([9.0, 12.0], rel=2e-3)
        assert density[0] > density[1]


def test_slow_cold_needs_more_gate_voltage(data):
    tt = devices.nmos_at_density(data, "tt", 15e-6)["vgs"]
    slow_cold = devices.nmos_at_density(data, "ss_cold", 15e-6)["vgs"]
    assert slow_cold > tt + 0.05


def test_density_outside_range_fails(data):
    with pytest.raises(ValueError):
        devices.nmos_at_density(data, "tt", 1.0)


def test_rsil_corner_factors(data):
    factor = {corner: devices.rsil(data, corner)["factor"] for corner in devices.CORNERS}
    assert factor["tt"] == 1.0
    assert factor["ss_hot"] == pytest.approx(1.40, abs=0.03)
    assert factor["ss_cold_rlow"] == pytest.approx(0.79, abs=0.02)
    assert factor["ss_cold_rlow"] == factor["ff_cold"]


def test_rsil_length_against_kit(data):
    # the kit gives 339.7 ohm for 23.9 um and 1216.1 ohm for 89 um at 0.5 um, tt
    assert devices.rsil_ohm(data, "tt", 23.9) == pytest.approx(339.7, rel=0.003)
    assert devices.rsil_ohm(data, "tt", 89.0) == pytest.approx(1216.1, rel=0.003)
    assert devices.rsil_length_um(data, "tt", 1216.1) == pytest.approx(89.0, rel=0.003)
    assert devices.rsil(data, "tt")["r_sheet_ohm"] == pytest.approx(6.73, abs=0.05)


def test_rppd_against_kit(data):
    # 260 ohm per square over 2.012 um of effective width and 35 ohm of heads give 2619.5 ohm
    # for 2 um by 20 um at tt; res wcs is 286 ohm per square and 170 ppm/K, the heads -950 ppm/K
    assert devices.rppd(data, "tt")["r_ohm"] == pytest.approx(2619.5, rel=0.003)
    assert devices.rppd(data, "ss_hot")["r_ohm"] == pytest.approx(2916.9, rel=0.003)


def test_rppd_corner_factors(data):
    factor = {corner: devices.rppd(data, corner)["factor"] for corner in devices.CORNERS}
    assert factor["tt"] == 1.0
    assert factor["ss_hot"] == pytest.approx(1.11, abs=0.01)
    assert factor["ss_cold"] == pytest.approx(1.09, abs=0.01)
    assert factor["ss_cold_rlow"] == pytest.approx(0.90, abs=0.01)
    assert factor["ss_cold_rlow"] == factor["ff_cold"]


def test_cmim_corner_factors(data):
    # ss_hot carries cap bcs, ss_cold_rlow cap wcs
    assert devices.cmim_factor(data, "ff_cold") == pytest.approx(0.9, abs=0.01)
    assert devices.cmim_factor(data, "ss_hot") == pytest.approx(0.9, abs=0.01)
    assert devices.cmim_factor(data, "ss_cold_rlow") == pytest.approx(1.1, abs=0.01)
    assert data["corners"]["ss_hot"]["cap"] == "cap_bcs"


def test_tail_finger_figures(data):
    # a 16 um x 0.5 um finger at 25 uA, tt: PSP vdss 0.130 V, as for the former 12 um finger at
    # the same current per micron (18.75 uA), and 5 mV under that finger at 25 uA; about 0.156 V at ss_hot
    tt = devices.at_current(data, "tt", "tail", 25e-6)
    hot = devices.at_current(data, "ss_hot", "tail", 25e-6)
    assert tt["vdsat"] == pytest.approx(0.130, abs=0.003)
    assert hot["vdsat"] > tt["vdsat"] + 0.015
    assert devices.at_current(data, "tt", "tail", 50e-6)["vdsat"] > tt["vdsat"]


def test_offset_gm_drain(data):
    # 32 um x 0.3 um in 16 fingers at 100 uA: about 19 fF of drain capacitance
    figures = devices.at_current(data, "tt", "offset_gm", 100e-6)
    assert figures["cdd"] == pytest.approx(19e-15, rel=0.1)
    assert 0.3 < figures["vgs"] < 0.5


def test_narrow_fingers_need_more_gate_voltage(data):
    # 1 um fingers against 2 um fingers at the same current density: about 15 mV
    for corner in ("tt", "ss_hot", "ss_cold_rlow"):
        narrow = devices.at_current(data, corner, "narrow", 14.5e-6)["vgs"]
        wide = devices.nmos_at_density(data, corner, 14.5e-6)["vgs"]
        assert 0.005 < narrow - wide < 0.03


def test_current_outside_tail_range_fails(data):
    with pytest.raises(ValueError, match="tail"):
        devices.at_current(data, "tt", "tail", 1.0)


def test_deck_names_corner_sections():
    deck = devices.corner_deck("ss_cold_rlow")
    assert deck.startswith("* ")
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert ".lib cornerRES.lib res_bcs" in deck
    assert ".lib cornerCAP.lib cap_wcs" in deck
    assert ".temp 0.0" in deck
    assert "xt td tg 0 0 sg13_lv_nmos w=16.0u l=0.5u ng=1" in deck
    assert "xp rt pb 0 rppd w=2.0u l=20.0u" in deck
    assert "set num_threads=1" in deck
    assert ".lib cornerCAP.lib cap_bcs" in devices.corner_deck("ss_hot")


def test_cmim_area_and_perimeter(data):
    # the kit gives 15.39 fF for a 3.15 um square and 3.80 fF for 1.54 um at tt
    assert devices.cmim_f(data, "tt", 3.15) == pytest.approx(15.39e-15, rel=0.003)
    assert devices.cmim_f(data, "tt", 1.54) == pytest.approx(3.80e-15, rel=0.003)
    assert devices.cmim_side_um(data, "tt", 15.39e-15) == pytest.approx(3.15, rel=0.003)
