import subprocess
import sys
from pathlib import Path

import pytest

from fustap import results

ROOT = Path(__file__).resolve().parent.parent

SPECS = {
    "gain": {"name": "gain", "figure": "ac.gain_db", "min": 30, "unit": "dB"},
    "offset": {"name": "offset", "figure": "offset.offset_mv", "min": -3, "max": 3, "unit": "mV",
               "samples": 50, "statistic": "3sigma"},
    "power": {"name": "power", "figure": "power.power_mw", "max": 11, "unit": "mW", "corners": ["tt"]},
    "model_gain": {"name": "model_gain", "figure": "model.gain_db", "min": 30, "unit": "dB"},
}
ROWS = (("gain", "Gain", "{:.2f}"), ("offset", "Offset", "{:.2f}"), ("power", "Power", "{:.1f}"),
        ("model_gain", "Gain, model", "{:.1f}"))
GAINS = {"tt": 35.51, "ss_hot": 37.16, "ss_cold": 33.93, "ss_cold_rlow": 30.35, "ff_cold": 35.73}


def csv_text(offsets=(-0.91, 1.05), gains=GAINS, power="9.91"):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"gain,{corner},{value},dB,schematic" for corner, value in gains.items()]
    lines += [f'offset,"tt, 3sigma of 50 samples",{value},mV,schematic' for value in offsets]
    lines.append(f"power,tt,{power},mW,schematic")
    lines += [f"model_gain,{corner},{value + 0.01},dB,schematic" for corner, value in gains.items()]
    return "\n".join(lines) + "\n"


def cells(path, **changes):
    path.write_text(csv_text(**changes))
    lines = results.table(results.read_values(path), SPECS, ["cascade"], rows=ROWS)
    rows, current = [], None
    for line in lines:
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return rows


def test_table_cells(tmp_path):
    rows = cells(tmp_path / "values.csv")
    assert rows[0] == ["Row", "Limit", "tt", "ss_hot", "ss_cold", "ss_cold_rlow", "ff_cold", "Source"]
    assert rows[1] == ["Gain", "at least 30 dB", "35.51", "37.16", "33.93", "30.35", "35.73", "extracted cascade"]
    assert rows[2] == ["Offset", "-3 to 3 mV", "-0.91 to 1.05", "", "", "", "", "extracted cascade"]
    assert rows[3] == ["Power", "at most 11 mW", "9.9", "", "", "", "", "extracted cascade"]
    assert rows[4][2] == "35.5" and rows[4][-1] == "model"


def test_statistic_ends_in_either_order(tmp_path):
    assert cells(tmp_path / "values.csv", offsets=(1.05, -0.91))[2][2] == "-0.91 to 1.05"


@pytest.mark.parametrize("text", [
    csv_text().replace("row,where,value,unit,netlist", "row,where,value"),
    csv_text(power="9.91,extra"),
    csv_text(power="nan"),
    csv_text(power="about 10"),
    csv_text(gains={key: value for key, value in GAINS.items() if key != "ss_hot"}),
    csv_text(offsets=(1.05,)),
    "",
])
def test_garbled_values_are_refused(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.table(results.read_values(path), SPECS, ["cascade"], rows=ROWS)


def test_command_refuses_a_missing_file(tmp_path):
    out = tmp_path / "results.rst"
    result = subprocess.run([sys.executable, "-m", "fustap.results", str(tmp_path / "none.csv"),
                             "signoff/fustap.toml", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr
    assert not out.exists()


def test_every_row_of_the_datasheet_is_in_the_configuration():
    specs = results.specifications(ROOT / "signoff" / "fustap.toml")
    assert {name for name, _, _ in results.ROWS} <= set(specs)
    assert results.drawn_cells(ROOT / "signoff" / "fustap.toml") == ["cascade", "offset_loop"]


def sample_rows(path, lines):
    specs = {"gain_mismatch": {"name": "gain_mismatch", "figure": "ac.gain_db", "min": 30, "unit": "dB",
                               "samples": 3, "corners": ["ss_cold", "ss_cold_rlow"]}}
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    table = results.table(results.read_values(path), specs, ["cascade"],
                          rows=(("gain_mismatch", "Gain, samples", "{:.2f}"),))
    return [line[7:] for line in table if line.startswith("     -")][-6:-1]


def test_sample_spread_in_either_order(tmp_path):
    # ss_cold_rlow's samples must not leak into ss_cold, whose name is its prefix
    forward = [f"gain_mismatch,ss_cold sample {n},{v},dB,schematic" for n, v in ((1, 31.2), (2, 33.9), (3, 32.5))]
    rlow = [f"gain_mismatch,ss_cold_rlow sample {n},{v},dB,schematic" for n, v in ((1, 30.1), (2, 30.4), (3, 30.9))]
    cells_forward = sample_rows(tmp_path / "a.csv", forward + rlow)
    cells_reverse = sample_rows(tmp_path / "b.csv", list(reversed(rlow)) + list(reversed(forward)))
    assert cells_forward == cells_reverse
    assert cells_forward == ["", "", "31.20 to 33.90", "30.10 to 30.90", ""]


def test_a_missing_sample_is_refused(tmp_path):
    lines = [f"gain_mismatch,ss_cold sample {n},{v},dB,schematic" for n, v in ((1, 31.2), (2, 33.9))]
    lines += [f"gain_mismatch,ss_cold_rlow sample {n},30.5,dB,schematic" for n in (1, 2, 3)]
    with pytest.raises(ValueError, match="2 samples"):
        sample_rows(tmp_path / "c.csv", lines)
