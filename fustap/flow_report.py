import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

DESIGN = "los_logic"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05
STA_SECONDS = 600

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
POWER_LINE = re.compile(r"^Total(?:\s+\S+){3}\s+(\S+)\s+\S+%\s*$", re.MULTILINE)


def number(text, what):
    """A finite float, or a ValueError that names what was read."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} reads '{text}', so it has no constrained path")
    return value


def metric(path, key):
    """One numeric entry of an OpenROAD-flow-scripts metrics file."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or key not in data:
        raise ValueError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{path}: {key} is {value!r}, not a number")
    return number(value, f"{path}: {key}")


def sta_script(liberty, netlist, sdc, spef=None, derate=DERATE, design=DESIGN):
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {design}",
        f"read_sdc {{{sdc}}}",
    ]
    if spef is not None:
        lines.append(f"read_spef {{{spef}}}")

    # the same fraction slows late paths and speeds early ones, clock and data alike
    lines += [
        f"set_timing_derate -early {1 - derate:.6f}",
        f"set_timing_derate -late {1 + derate:.6f}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_power -digits 4",
    ]
    return "\n".join(lines) + "\n"


def parse_sta(text):
    """Setup and hold worst slack (ns) and total power (W) from the script's output."""
    slack = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slack:
            raise ValueError(f"STA printed the worst {kind} slack twice")
        slack[kind] = number(value, f"worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in slack:
            raise ValueError(f"STA printed no worst {kind} slack")

    totals = POWER_LINE.findall(text)
    if len(totals) != 1:
        raise ValueError(f"STA printed {len(totals)} power totals, needs one")
    power = number(totals[0], "total power")
    if power <= 0:
        raise ValueError(f"total power of {power:.4g} W is not positive")
    return {"setup": slack["max"], "hold": slack["min"], "power": power}


def run_sta(liberty, netlist, sdc, spef=None, derate=DERATE, design=DESIGN):
    """One corner in its own OpenSTA session, since a shared session mixes the corners' latencies."""
    sta = shutil.which("sta")
    if sta is None:
        raise ValueError("OpenSTA (sta) is not on PATH")
    for path in (liberty, netlist, sdc) + (() if spef is None else (spef,)):
        if not Path(path).is_file():
            raise ValueError(f"no file {path}")

    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "corner.tcl"
        script.write_text(sta_script(liberty, netlist, sdc, spef, derate, design))
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                                    capture_output=True, text=True, timeout=STA_SECONDS)
        except subprocess.TimeoutExpired:
            raise ValueError(f"STA ran past {STA_SECONDS} s on {liberty}") from None

    errors = [line for line in result.stdout.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or result.stdout.splitlines() + result.stderr.splitlines())[-10:])
        raise ValueError(f"STA failed on {liberty}:\n{tail}")
    return parse_sta(result.stdout)


def worst(by_corner):
    """Least value over the corners, with the corner it came from."""
    if not by_corner:
        raise ValueError("no corner to pick from")
    corner = min(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


def flow_figures(work, flow_home, sta=run_sta):
    """Every figure of a finished run in the work folder, as (name, value, format) rows."""
    results = Path(work) / "results" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    libraries = Path(flow_home) / "platforms" / PLATFORM / "lib"

    corners = {}
    for corner, liberty in LIBERTY.items():
        corners[corner] = sta(libraries / liberty, results / "6_final.v", results / "6_final.sdc",
                              results / "6_final.spef")

    rows = []
    for check in ("setup", "hold"):
        for corner in LIBERTY:
            rows.append((f"{check}_{corner}_ns", corners[corner][check], ".4f"))
        rows.append((f"{check}_worst_ns", worst({c: corners[c][check] for c in corners})[1], ".4f"))

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    area = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
    for name, value in (("drc_violations", violations), ("cells", cells)):
        if value != int(value) or value < 0:
            raise ValueError(f"{name} of {value} is not a count")
    if not area > 0:
        raise ValueError(f"cell area of {area} um2 is not positive")
    rows += [
        ("drc_violations", violations, ".0f"),
        ("cells", cells, ".0f"),
        ("area_um2", area, ".1f"),
    ]
    for corner in LIBERTY:
        rows.append((f"power_{corner}_mw", corners[corner]["power"] * 1e3, ".4f"))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m fustap.flow_report WORK_FOLDER", file=sys.stderr)
        return 2
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("fustap.flow_report: FLOW_HOME is not set", file=sys.stderr)
        return 1
    try:
        rows = flow_figures(argv[0], flow_home)
    except ValueError as error:
        print(f"fustap.flow_report: {error}", file=sys.stderr)
        return 1
    for name, value, form in rows:
        print(f"{name} = {value:{form}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
