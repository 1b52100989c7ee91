"""Measured sg13_lv_nmos, rsil, rppd and cap_cmim figures at the sign-off corners."""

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
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_bcs", "temp_c": 100.0},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp_c": 0.0},
    "ss_cold_rlow": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_wcs", "temp_c": 0.0},
    "ff_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp_c": 0.0},
}

# a cascade stage's input and output common modes are equal, so its VDS sits near its VGS
NMOS = {"model": "sg13_lv_nmos", "l_um": 0.13, "w_um": 20.0, "fingers": 10,
        "source_v": 0.15, "vds_v": 0.6, "bulk_v": 0.0}
# 1 um fingers need about 15 mV more VGS than 2 um fingers at the same current density
NARROW = dict(NMOS, w_um=10.0, fingers=10)
TAIL = {"model": "sg13_lv_nmos", "l_um": 0.5, "w_um": 16.0, "fingers": 1, "vds_v": 0.2}
OFFSET_GM = {"model": "sg13_lv_nmos", "l_um": 0.3, "w_um": 32.0, "fingers": 16,
             "source_v": 0.15, "vds_v": 0.5}
VGS_SWEEP = (0.20, 1.00, 0.005)
RSIL = {"w_um": 0.5, "l_um": 20.0, "long_l_um": 80.0, "top_v": 1.2, "bottom_v": 0.95}
RPPD = {"w_um": 2.0, "l_um": 20.0}
CMIM = {"w_um": 10.0, "l_um": 10.0, "small_um": 2.0}
AC_FREQUENCY = 1e9

NMOS_FIGURES = ("id", "gm", "gds", "cgg", "cgd", "cdd", "sid")
NARROW_FIGURES = ("id",)
TAIL_FIGURES = ("id", "vdsat")
OFFSET_GM_FIGURES = ("id", "cdd", "sid")
PSP_VALUES = ("ids", "gm", "gds", "cgg", "cgd", "cgdol", "cgsol", "cdd", "cjd", "sid")
NARROW_VALUES = ("ids",)
TAIL_VALUES = ("ids", "vdss")
OFFSET_GM_VALUES = ("ids", "cdd", "cjd", "cgdol", "sid")
INSTANCES = {"xm": PSP_VALUES, "xn": NARROW_VALUES, "xt": TAIL_VALUES, "xg": OFFSET_GM_VALUES}
TABLES = {"nmos": NMOS_FIGURES, "narrow": NARROW_FIGURES, "tail": TAIL_FIGURES,
          "offset_gm": OFFSET_GM_FIGURES}


def psp(instance, name):
    return f"@n.{instance}.nsg13_lv_nmos[{name}]"


class DeviceDataError(RuntimeError):
    pass


# measurement

def corner_deck(corner):
    setting = CORNERS[corner]
    start, stop, step = VGS_SWEEP
    saved = " ".join(psp(instance, name) for instance, names in INSTANCES.items() for name in names)
    return f"""* sg13_lv_nmos, rsil, rppd and cap_cmim at corner {corner}
.lib cornerMOSlv.lib {setting['mos']}
.lib cornerRES.lib {setting['res']}
.lib cornerCAP.lib {setting['cap']}
.temp {setting['temp_c']}

vs s 0 {NMOS['source_v']}
vgs g s 0.6
vds d s {NMOS['vds_v']}
xm d g s 0 {NMOS['model']} w={NMOS['w_um']}u l={NMOS['l_um']}u ng={NMOS['fingers']}

* narrow-finger device, tail finger and offset Gm device, gates following the same VGS sweep
vnd dn s {NARROW['vds_v']}
xn dn g s 0 {NARROW['model']} w={NARROW['w_um']}u l={NARROW['l_um']}u ng={NARROW['fingers']}
etg tg 0 g s 1
vtd td 0 {TAIL['vds_v']}
xt td tg 0 0 {TAIL['model']} w={TAIL['w_um']}u l={TAIL['l_um']}u ng={TAIL['fingers']}
vgms gs 0 {OFFSET_GM['source_v']}
egg gg gs g s 1
vgmd gd gs {OFFSET_GM['vds_v']}
xg gd gg gs 0 {OFFSET_GM['model']} w={OFFSET_GM['w_um']}u l={OFFSET_GM['l_um']}u ng={OFFSET_GM['fingers']}

vtop rt 0 {RSIL['top_v']}
vbottom rb 0 dc {RSIL['bottom_v']} ac 1
xr rt rb 0 rsil w={RSIL['w_um']}u l={RSIL['l_um']}u
vlong rl 0 {RSIL['bottom_v']}
xrlong rt rl 0 rsil w={RSIL['w_um']}u l={RSIL['long_l_um']}u
vppd pb 0 {RSIL['bottom_v']}
xp rt pb 0 rppd w={RPPD['w_um']}u l={RPPD['l_um']}u

vcap ct 0 dc 0 ac 1
xc ct 0 cap_cmim w={CMIM['w_um']}u l={CMIM['l_um']}u
vsmall cs 0 dc 0 ac 1
xcsmall cs 0 cap_cmim w={CMIM['small_um']}u l={CMIM['small_um']}u

.control
set num_threads=1
save {saved}
dc vgs {start} {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata nmos.txt {saved}
save all
op
let rsil_ohm = {RSIL['top_v'] - RSIL['bottom_v']}/abs(i(vbottom))
let rsil_long_ohm = {RSIL['top_v'] - RSIL['bottom_v']}/abs(i(vlong))
print rsil_ohm
print rsil_long_ohm
let rppd_ohm = {RSIL['top_v'] - RSIL['bottom_v']}/abs(i(vppd))
print rppd_ohm
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let rsil_body_f = abs(imag(i(vbottom)))/(2*pi*{AC_FREQUENCY})
let cmim_f = abs(imag(i(vcap)))/(2*pi*{AC_FREQUENCY})
let cmim_small_f = abs(imag(i(vsmall)))/(2*pi*{AC_FREQUENCY})
print rsil_body_f cmim_f cmim_small_f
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
    names = [(instance, name) for instance, values in INSTANCES.items() for name in values]
    if table.ndim != 2 or table.shape[1] != 1 + len(names):
        raise DeviceDataError(f"ngspice wrote {table.shape} values at corner {corner}, "
                              f"expected {1 + len(names)} columns")
    column = {key: table[:, 1 + index] for index, key in enumerate(names)}
    main = {name: column["xm", name] for name in PSP_VALUES}

    # overlap capacitances are outside the intrinsic PSP charges
    # cgd is -dQg/dVd, the gate-side coupling that Miller multiplies. PSP's cdg is the
    # drain-side -dQd/dVg, far larger in saturation, and must not stand in for it.
    nmos = {
        "vgs": table[:, 0],
        "id": main["ids"] / width,
        "gm": main["gm"] / width,
        "gds": main["gds"] / width,
        "cgg": (main["cgg"] + main["cgsol"] + main["cgdol"]) / width,
        "cgd": (main["cgd"] + main["cgdol"]) / width,
        "cdd": (main["cdd"] + main["cjd"] + main["cgdol"]) / width,
        "sid": main["sid"] / width,
    }
    narrow = {"vgs": table[:, 0], "id": column["xn", "ids"] / NARROW["w_um"]}
    tail = {"vgs": table[:, 0], "id": column["xt", "ids"], "vdsat": column["xt", "vdss"]}
    offset_gm = {
        "vgs": table[:, 0],
        "id": column["xg", "ids"],
        "cdd": column["xg", "cdd"] + column["xg", "cjd"] + column["xg", "cgdol"],
        "sid": column["xg", "sid"],
    }

    rsil_ohm = printed_value(log, "rsil_ohm")
    rsil_long_ohm = printed_value(log, "rsil_long_ohm")
    squares = (RSIL["long_l_um"] - RSIL["l_um"]) / RSIL["w_um"]
    sheet = (rsil_long_ohm - rsil_ohm) / squares
    rppd_ohm = printed_value(log, "rppd_ohm")
    rsil_body = printed_value(log, "rsil_body_f")
    cmim = printed_value(log, "cmim_f")
    cmim_small = printed_value(log, "cmim_small_f")

    # area and perimeter parts from a large and a small square
    side, small = CMIM["w_um"], CMIM["small_um"]
    per_um = (cmim_small * side ** 2 - cmim * small ** 2) / (4.0 * small * side ** 2 - 4.0 * side * small ** 2)
    per_um2 = (cmim - 4.0 * side * per_um) / side ** 2

    def rounded(figures):
        return {name: [float(f"{value:.6g}") for value in values] for name, values in figures.items()}

    return {
        "nmos": rounded(nmos),
        "narrow": rounded(narrow),
        "tail": rounded(tail),
        "offset_gm": rounded(offset_gm),
        "rsil": {"r_ohm": rsil_ohm,
                 "r_sheet_ohm": sheet,
                 "r_heads_ohm": rsil_ohm - sheet * RSIL["l_um"] / RSIL["w_um"],
                 "body_f": rsil_body},
        "rppd": {"r_ohm": rppd_ohm},
        "cmim": {"c_f": cmim,
                 "c_per_um2_f": per_um2,
                 "c_per_um_f": per_um},
    }


def measure():
    corners = {}
    for corner, setting in CORNERS.items():
        print(f"measuring {corner}", file=sys.stderr)
        corners[corner] = dict(setting, **run_corner(corner))

    # corner factors against tt
    for data in corners.values():
        data["rsil"]["factor"] = data["rsil"]["r_ohm"] / corners["tt"]["rsil"]["r_ohm"]
        data["rppd"]["factor"] = data["rppd"]["r_ohm"] / corners["tt"]["rppd"]["r_ohm"]
        data["cmim"]["factor"] = data["cmim"]["c_f"] / corners["tt"]["cmim"]["c_f"]

    return {
        "generated_by": "fustap.devices",
        "note": "generated by fustap.devices, do not edit; rerun python3 -m fustap.devices",
        "kit": KIT,
        "units": {"vgs": "V", "id": "A/um", "gm": "S/um", "gds": "S/um", "cgg": "F/um",
                  "cgd": "F/um", "cdd": "F/um", "sid": "A^2/Hz/um", "r_ohm": "ohm",
                  "r_sheet_ohm": "ohm per square", "r_heads_ohm": "ohm, both heads together",
                  "body_f": "F at one terminal, other terminal and bn at AC ground",
                  "c_f": "F", "c_per_um2_f": "F/um^2", "c_per_um_f": "F/um of perimeter",
                  "narrow": "id in A/um",
                  "tail": "per finger: id in A, vdsat in V",
                  "offset_gm": "per device: id in A, cdd in F, sid in A^2/Hz"},
        "nmos": NMOS,
        "narrow": NARROW,
        "tail": TAIL,
        "offset_gm": OFFSET_GM,
        "rsil": RSIL,
        "rppd": RPPD,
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
        for device, figures in TABLES.items():
            try:
                table = corners[corner][device]
                lengths = {len(table[name]) for name in ("vgs",) + figures}
            except (KeyError, TypeError) as error:
                raise DeviceDataError(f"{path} corner {corner} is incomplete ({error})") from error
            if len(lengths) != 1 or lengths.pop() < 10:
                raise DeviceDataError(f"{path} corner {corner} has ragged or short {device} tables")
        try:
            float(corners[corner]["rsil"]["r_ohm"])
            float(corners[corner]["rsil"]["r_sheet_ohm"])
            float(corners[corner]["rsil"]["r_heads_ohm"])
            float(corners[corner]["rsil"]["body_f"])
            float(corners[corner]["rppd"]["r_ohm"])
            float(corners[corner]["rppd"]["factor"])
            float(corners[corner]["cmim"]["c_f"])
            float(corners[corner]["cmim"]["c_per_um_f"])
            float(corners[corner]["cmim"]["factor"])
        except (KeyError, TypeError, ValueError) as error:
            raise DeviceDataError(f"{path} corner {corner} is incomplete ({error})") from error
        if corners[corner].get("cap") != CORNERS[corner]["cap"]:
            raise DeviceDataError(f"{path} corner {corner} was measured at "
                                  f"{corners[corner].get('cap')}, not {CORNERS[corner]['cap']}; "
                                  "run python3 -m fustap.devices")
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


def at_current(data, corner, device, current):
    """Figures of the narrow-finger device (A/um), the tail finger or the offset Gm device (A)."""
    table = {name: np.asarray(values) for name, values in data["corners"][corner][device].items()}
    keep = table["id"] > 0.0
    log_current = np.log(table["id"][keep])
    x = np.log(np.asarray(current, dtype=float))
    if np.any(x < log_current[0]) or np.any(x > log_current[-1]):
        raise ValueError(f"{device} current outside the measured range at {corner}")
    figures = {name: np.interp(x, log_current, values[keep])
               for name, values in table.items() if name != "id"}
    figures["id"] = np.asarray(current, dtype=float)
    return figures


def rsil(data, corner):
    return data["corners"][corner]["rsil"]


def rppd(data, corner):
    return data["corners"][corner]["rppd"]


def rsil_length_um(data, corner, resistance):
    """Length of a 0.5 um rsil of this resistance, heads included."""
    figures = rsil(data, corner)
    return (resistance - figures["r_heads_ohm"]) / figures["r_sheet_ohm"] * RSIL["w_um"]


def rsil_ohm(data, corner, length_um):
    figures = rsil(data, corner)
    return figures["r_heads_ohm"] + figures["r_sheet_ohm"] * length_um / RSIL["w_um"]


def cmim_factor(data, corner):
    return data["corners"][corner]["cmim"]["factor"]


def cmim_f(data, corner, side_um):
    """Capacitance of a square cap_cmim, area and perimeter."""
    figures = data["corners"][corner]["cmim"]
    return figures["c_per_um2_f"] * side_um ** 2 + figures["c_per_um_f"] * 4.0 * side_um


def cmim_side_um(data, corner, capacitance):
    figures = data["corners"][corner]["cmim"]
    perimeter = 4.0 * figures["c_per_um_f"]
    area = figures["c_per_um2_f"]
    return (-perimeter + np.sqrt(perimeter ** 2 + 4.0 * area * capacitance)) / (2.0 * area)


def temperature_k(data, corner):
    return data["corners"][corner]["temp_c"] + ZERO_CELSIUS


if __name__ == "__main__":
    write(measure())
    print(f"wrote {DATA_PATH}")
