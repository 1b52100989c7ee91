"""Per-corner results table of the datasheet, from the sign-off run's values.csv."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from fustap import devices

ROOT = Path(__file__).resolve().parent.parent
CORNERS = tuple(devices.CORNERS)
HEADER = ["row", "where", "value", "unit", "netlist"]

# rows of the table: name in the configuration, label, number format
ROWS = (
    ("gain", "Differential gain at 100 MHz", "{:.2f}"),
    ("gain_mismatch", "Differential gain at 100 MHz, 20 mismatch samples", "{:.2f}"),
    ("bandwidth", "Bandwidth into 2 x 40 fF", "{:.2f}"),
    ("bandwidth_mismatch", "Bandwidth into 2 x 40 fF, 20 mismatch samples", "{:.3f}"),
    ("input_capacitance", "Input capacitance per side at 1 GHz", "{:.1f}"),
    ("eye_height", "Eye height, 20 mVpp PRBS7", "{:.0f}"),
    ("input_noise", "Input-referred noise at 1 GHz", "{:.2f}"),
    ("offset", "Residual input offset, 3 sigma of 50 samples", "{:.2f}"),
    ("power", "Supply power with iref", "{:.2f}"),
    ("output_swing", "Settled output swing", "{:.0f}"),
    ("function", "PRBS7 bit errors", "{:.0f}"),
    ("ddj", "Data-dependent jitter (stretch)", "{:.3f}"),
    ("lower_cutoff", "Lower cutoff (stretch)", "{:.2f}"),
    ("feedback_stability", "Peaking", "{:.2f}"),
    ("loop_stability", "Offset loop phase margin", "{:.1f}"),
    ("feedback_pair_stability", "Feedback pairs' least phase margin", "{:.0f}"),
    ("model_gain", "Gain at 100 MHz, model", "{:.2f}"),
    ("model_input_noise", "Input-referred noise at 1 GHz, model", "{:.2f}"),
    ("model_lower_cutoff", "Lower cutoff, model (stretch)", "{:.2f}"),
    ("model_offset", "Residual input offset, model, 3 sigma of 5 samples", "{:.2f}"),
    ("model_agreement", "Model bandwidth error", "{:.2f}"),
)


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error


def specifications(config):
    """Every [[spec]] of a configuration and the files it includes, by name."""
    data = load(config)
    name = data.get("include", [])
    sources = [data] + [load(ROOT / item) for item in ([name] if isinstance(name, str) else name)]
    return {row["name"]: row for source in sources for row in source.get("spec", [])}


def drawn_cells(config):
    data = load(config)
    return sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout") and cell.get("parasitics"))


def read_values(path):
    """{row: {where: value}} from values.csv, refusing anything it cannot read."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: the header is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ValueError(f"{path} line {number}: {len(fields)} fields")
        row, where, value = fields[0], fields[1], fields[2]
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: value is not finite")
        values.setdefault(row, {}).setdefault(where, []).append(value)
    return values


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def corner_text(values, row, corner, spec, form):
    """The row's figure at a corner, its two ends for a statistic over samples, or "" where it does not run."""
    # a row with samples runs at the typical corner unless it names its corners
    if corner not in spec.get("corners", ("tt",) if "samples" in spec else CORNERS):
        return ""
    found = values.get(row, {})
    if corner in found and len(found[corner]) == 1:
        return form.format(found[corner][0])
    statistic = [key for key in found if key.startswith(f"{corner}, ")]
    if len(statistic) == 1 and len(found[statistic[0]]) == 2:
        low, high = sorted(found[statistic[0]])
        return f"{form.format(low)} to {form.format(high)}"

    # a row judged in every sample gives the least and the largest of its samples
    samples = [value for key, values in found.items() if re.fullmatch(rf"{corner} sample \d+", key) for value in values]
    if samples and "statistic" not in spec:
        if len(samples) != spec["samples"]:
            raise ValueError(f"values.csv has {len(samples)} samples of {row} at {corner}, not {spec['samples']}")
        return f"{form.format(min(samples))} to {form.format(max(samples))}"
    raise ValueError(f"values.csv has no single figure of {row} at {corner}")


def table(values, specs, drawn, rows=ROWS):
    lines = [
        ".. list-table:: Results per corner",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines.append("     - Source")
    transistor_source = "extracted " + " and ".join(drawn) if drawn else "schematic"
    for name, label, form in rows:
        if name not in specs:
            raise ValueError(f"no row {name} in the configuration")
        spec = specs[name]
        lines.append(f"   * - {label}")
        lines.append(f"     - {limit_text(spec)}")
        for corner in CORNERS:
            lines.append(f"     - {corner_text(values, name, corner, spec, form)}".rstrip())
        source = "model" if spec["figure"].startswith("model.") else transistor_source
        lines.append(f"     - {source}")
    return lines


def write(values_path, config, out_path):
    values = read_values(values_path)
    specs = specifications(config)
    lines = [
        f".. generated by python3 -m fustap.results from {values_path}, do not edit",
        "",
    ]
    lines += table(values, specs, drawn_cells(config))
    Path(out_path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m fustap.results VALUES.csv CONFIG.toml OUT.rst", file=sys.stderr)
        return 2
    try:
        write(*argv)
    except (ValueError, KeyError) as error:
        print(f"fustap.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
