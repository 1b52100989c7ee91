import json

import numpy as np
import pytest

from fustap import devices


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


def test_incomplete_corner_fails(tmp_path, data):
    broken = json.loads(json.dumps(data))
    del broken["corners"]["ss_hot"]["nmos"]["gm"]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(devices.DeviceDataError, match="ss_hot"):
        devices.load(path)


def test_missing_corner_fails(tmp_path, data):
    broken = json.loads(json.dumps(data))
    del broken["corners"]["ff_cold"]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(devices.DeviceDataError, match="ff_cold"):
        devices.load(path)


def test_committed_file_says_generated(data):
    assert data["generated_by"] == "fustap.devices"
    assert "do not edit" in data["note"]
    assert set(data["corners"]) == set(devices.CORNERS)


def test_tt_device_near_known_figures(data):
    # source at 0.15 V here, so gm/Id sits a little above the 10.7 seen with the source at 0.1 V
    nmos = {name: np.array(values) for name, values in data["corners"]["tt"]["nmos"].items()}
    index = int(np.argmin(abs(nmos["vgs"] - 0.6)))
    gm_over_id = nmos["gm"][index] / nmos["id"][index]
    transit = nmos["gm"][index] / (2 * np.pi * nmos["cgg"][index])
    assert 10.0 < gm_over_id < 12.0
    assert 18e9 < transit < 25e9
    assert 1.1e-15 < nmos["cgg"][index] < 1.4e-15
    assert 0.25e-15 < nmos["cgd"][index] < 0.40e-15
    assert 12 < nmos["gm"][index] / nmos["gds"][index] < 20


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
    assert devices.rsil(data, "tt")["r_sheet_ohm"] == pytest.approx(7.2, abs=0.3)


def test_cmim_corner_factors(data):
    assert devices.cmim_factor(data, "ff_cold") == pytest.approx(0.9, abs=0.01)
    assert devices.cmim_factor(data, "ss_hot") == pytest.approx(1.1, abs=0.01)


def test_deck_names_corner_sections():
    deck = devices.corner_deck("ss_cold_rlow")
    assert deck.startswith("* ")
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert ".lib cornerRES.lib res_bcs" in deck
    assert ".lib cornerCAP.lib cap_wcs" in deck
    assert ".temp 0.0" in deck
    assert "set num_threads=1" in deck
