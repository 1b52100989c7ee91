"""Measured sg13_lv_nmos, rsil and cap_cmim figures at the sign-off corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
DATA_PATH = Path(__file__).resolve().parent / "data" / "devices.json"

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp_c": 27.0},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp_c": 100.0},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp_c": 0.0},
    "ss_cold_rlow": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_wcs", "temp_c": 0.0},
    "ff_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp_c": 0.0},
}

NMOS = {"model": "sg13_lv_nmos", "l_um": 0.13, "w_um": 10.0, "fingers": 10,
        "source_v": 0.15, "vds_v": 0.5, "bulk_v": 0.0}
VGS_SWEEP = (0.20, 1.00, 0.005)
RSIL = {"w_um": 0.5, "l_um": 20.0, "top_v": 1.2, "bottom_v": 0.95}
CMIM = {"w_um": 10.0, "l_um": 10.0}
AC_FREQUENCY = 1e9

NMOS_FIGURES = ("id", "gm", "gds", "cgg", "cgd", "cdd", "sid")
PSP = "@n.xm.nsg13_lv_nmos"
PSP_VALUES = ("ids", "gm", "gds", "cgg", "cgdol", "cgsol", "cdg", "cdd", "cjd", "sid")


class DeviceDataError(RuntimeError):
    pass


# measurement

def corner_deck(corner):
    setting = CORNERS[corner]
    start, stop, step = VGS_SWEEP
    saved = " ".join(f"{PSP}[{name}]" for name in PSP_VALUES)
    return f"""* sg13_lv_nmos, rsil and cap_cmim at corner {corner}
.lib cornerMOSlv.lib {setting['mos']}
.lib cornerRES.lib {setting['res']}
.lib cornerCAP.lib {setting['cap']}
.temp {setting['temp_c']}

vs s 0 {NMOS['source_v']}
vgs g s 0.6
vds d s {NMOS['vds_v']}
xm d g s 0 {NMOS['model']} w={NMOS['w_um']}u l={NMOS['l_um']}u ng={NMOS['fingers']}

vtop rt 0 {RSIL['top_v']}
vbottom rb 0 dc {RSIL['bottom_v']} ac 1
xr rt rb 0 rsil w={RSIL['w_um']}u l={RSIL['l_um']}u

vcap ct 0 dc 0 ac 1
xc ct 0 cap_cmim w={CMIM['w_um']}u l={CMIM['l_um']}u

.control
set num_threads=1
save {saved}
dc vgs {start} {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata nmos.txt {saved}
save all
op
let rsil_ohm = {RSIL['top_v'] - RSIL['bottom_v']}/abs(i(vtop))
print rsil_ohm
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let rsil_body_f = abs(imag(i(vbottom)))/(2*pi*{AC_FREQUENCY})
let cmim_f = abs(imag(i(vcap)))/(2*pi*{AC_FREQUENCY})
print rsil_body_f cmim_f
.endc
.end
"""


def printed_value(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise DeviceDataError(f"ngspice printed no value for {name}")


def run_corner(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeviceDataError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise DeviceDataError(f"{spiceinit} not found, so the kit {KIT} is not installed")

    with tempfile.TemporaryDirectory(prefix="fustap_devices_") as folder:
        shutil.copy(spiceinit, Path(folder) / ".spiceinit")
        (Path(folder) / "corner.sp").write_text(corner_deck(corner))
        environment = dict(os.environ, PDK=KIT)
        result = subprocess.run(["ngspice", "-b", "corner.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        table_path = Path(folder) / "nmos.txt"
        if result.returncode != 0 or not table_path.is_file():
            raise DeviceDataError(f"ngspice failed at corner {corner}:\n{log[-2000:]}")
        table = np.loadtxt(table_path, skiprows=1)

    width = NMOS["w_um"]
    column = {name: table[:, 1 + index] for index, name in enumerate(PSP_VALUES)}

    # overlap capacitances are outside the intrinsic PSP charges
    nmos = {
        "vgs": table[:, 0],
        "id": column["ids"] / width,
        "gm": column["gm"] / width,
        "gds": column["gds"] / width,
        "cgg": (column["cgg"] + column["cgsol"] + column["cgdol"]) / width,
        "cgd": (-column["cdg"] + column["cgdol"]) / width,
        "cdd": (column["cdd"] + column["cjd"] + column["cgdol"]) / width,
        "sid": column["sid"] / width,
    }

    rsil_ohm = printed_value(log, "rsil_ohm")
    rsil_body = printed_value(log, "rsil_body_f")
    cmim = printed_value(log, "cmim_f")
    return {
        "nmos": {name: [float(f"{value:.6g}") for value in values] for name, values in nmos.items()},
        "rsil": {"r_ohm": rsil_ohm,
                 "r_sheet_ohm": rsil_ohm * RSIL["w_um"] / RSIL["l_um"],
                 "body_f": rsil_body},
        "cmim": {"c_f": cmim,
                 "c_per_um2_f": cmim / (CMIM["w_um"] * CMIM["l_um"])},
    }


def measure():
    corners = {}
    for corner, setting in CORNERS.items():
        print(f"measuring {corner}", file=sys.stderr)
        corners[corner] = dict(setting, **run_corner(corner))

    # corner factors against tt
    for data in corners.values():
        data["rsil"]["factor"] = data["rsil"]["r_ohm"] / corners["tt"]["rsil"]["r_ohm"]
        data["cmim"]["factor"] = data["cmim"]["c_f"] / corners["tt"]["cmim"]["c_f"]

    return {
        "generated_by": "fustap.devices",
        "note": "generated by fustap.devices, do not edit; rerun python3 -m fustap.devices",
        "kit": KIT,
        "units": {"vgs": "V", "id": "A/um", "gm": "S/um", "gds": "S/um", "cgg": "F/um",
                  "cgd": "F/um", "cdd": "F/um", "sid": "A^2/Hz/um", "r_ohm": "ohm",
                  "body_f": "F at one terminal, other terminal and bn at AC ground",
                  "c_f": "F"},
        "nmos": NMOS,
        "rsil": RSIL,
        "cmim": CMIM,
        "corners": corners,
    }


def write(data, path=None):
    path = Path(path if path is not None else DATA_PATH)
    text = json.dumps(data, indent=1)
    text = re.sub(r"\[[^\[\]{}]*\]", lambda match: " ".join(match.group(0).split()), text)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")


# reading

def load(path=None):
    path = Path(path if path is not None else DATA_PATH)
    if not path.is_file():
        raise DeviceDataError(f"device data {path} is missing; run python3 -m fustap.devices")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeviceDataError(f"device data {path} is unreadable ({error}); "
                              "run python3 -m fustap.devices") from error

    if not isinstance(data, dict) or data.get("generated_by") != "fustap.devices":
        raise DeviceDataError(f"{path} was not written by fustap.devices")
    if data.get("kit") != KIT:
        raise DeviceDataError(f"{path} holds data for kit {data.get('kit')!r}, not {KIT}")
    corners = data.get("corners")
    if not isinstance(corners, dict) or set(CORNERS) - set(corners):
        raise DeviceDataError(f"{path} lacks corners {sorted(set(CORNERS) - set(corners or {}))}")

    for corner in CORNERS:
        try:
            nmos = corners[corner]["nmos"]
            lengths = {len(nmos[name]) for name in ("vgs",) + NMOS_FIGURES}
            float(corners[corner]["rsil"]["r_ohm"])
            float(corners[corner]["rsil"]["body_f"])
            float(corners[corner]["cmim"]["c_f"])
        except (KeyError, TypeError, ValueError) as error:
            raise DeviceDataError(f"{path} corner {corner} is incomplete ({error})") from error
        if len(lengths) != 1 or lengths.pop() < 10:
            raise DeviceDataError(f"{path} corner {corner} has ragged or short nmos tables")
    return data


def above_gm_over_id_peak(nmos):
    # keep the branch above the gm/Id maximum, where density and gm/Id are both monotonic
    current = np.asarray(nmos["id"])
    gm_over_id = np.asarray(nmos["gm"]) / current
    start = int(np.argmax(gm_over_id))
    return {name: np.asarray(values)[start:] for name, values in nmos.items()}


def nmos_at_density(data, corner, density):
    """Figures per micron of sg13_lv_nmos at current density (A/um) at a corner."""
    nmos = above_gm_over_id_peak(data["corners"][corner]["nmos"])
    log_density = np.log(nmos["id"])
    x = np.log(np.asarray(density, dtype=float))
    if np.any(x < log_density[0]) or np.any(x > log_density[-1]):
        raise ValueError(f"current density outside the measured range at {corner}")
    figures = {name: np.interp(x, log_density, nmos[name]) for name in ("vgs",) + NMOS_FIGURES[1:]}
    figures["id"] = np.asarray(density, dtype=float)
    return figures


def density_at_gm_over_id(data, corner, gm_over_id):
    nmos = above_gm_over_id_peak(data["corners"][corner]["nmos"])
    ratio = nmos["gm"] / nmos["id"]
    target = np.asarray(gm_over_id, dtype=float)
    if np.any(target > ratio[0]) or np.any(target < ratio[-1]):
        raise ValueError(f"gm/Id outside the measured range at {corner}")
    return np.exp(np.interp(target, ratio[::-1], np.log(nmos["id"])[::-1]))


def rsil(data, corner):
    return data["corners"][corner]["rsil"]


def cmim_factor(data, corner):
    return data["corners"][corner]["cmim"]["factor"]


def temperature_k(data, corner):
    return data["corners"][corner]["temp_c"] + ZERO_CELSIUS


if __name__ == "__main__":
    write(measure())
    print(f"wrote {DATA_PATH}")
