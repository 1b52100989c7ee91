import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from commands import assert_rejected, run_module
from fustap import eye
from fustap.prbs import EDGE, PERIOD_BITS, T_START, T_STOP, UI, prbs7, write_include

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BITS = np.array(prbs7())
WINDOW = np.arange(PERIOD_BITS, 2 * PERIOD_BITS)


def nrz(levels, latency, rise_shift=0.0, fall_shift=0.0, stop=T_STOP, step=20e-12):
    """PRBS7 record with one level per bit, linear edges and a fixed latency."""
    times, values = [0.0], [0.0]
    previous = 0.0
    for index, level in enumerate(levels):
        if level == previous:
            continue
        shift = rise_shift if level > previous else fall_shift
        start = T_START + index * UI + latency + shift
        times += [start, start + EDGE]
        values += [previous, level]
        previous = level
    times.append(stop)
    values.append(previous)

    grid = np.union1d(np.arange(0.0, stop, step), times)
    grid = grid[grid <= stop]
    return grid, np.interp(grid, times, values)


def levels(one=0.3, zero=-0.3):
    return np.where(BITS == 1, one, zero)


def write_record(path, time, value, name="v(outp)-v(outn)"):
    rows = [f" {'time':<16}{name:<16}"]
    rows += [f" {t:.8e}  {v:.8e} " for t, v in zip(time, value)]
    path.write_text("\n".join(rows) + "\n")


def run_command(path):
    return run_module("fustap.eye", path)


@pytest.mark.parametrize("latency_ui", [0.0, 0.45, 1.3])
def test_ideal_eye(latency_ui):
    result = eye.measure(*nrz(levels(), latency_ui * UI))
    assert result["height_mv"] == pytest.approx(600.0, rel=0.01)
    assert result["ddj_ui"] < 0.002
    assert result["bit_errors"] == 0
    assert result["latency"] == pytest.approx(latency_ui * UI + EDGE / 2, abs=1e-12)


def test_known_jitter():
    record = nrz(levels(), 1.3 * UI, rise_shift=0.05 * UI, fall_shift=-0.05 * UI)
    result = eye.measure(*record)
    assert result["ddj_ui"] == pytest.approx(0.10, abs=0.002)
    assert result["height_mv"] == pytest.approx(600.0, rel=0.01)
    assert result["bit_errors"] == 0


def test_early_fall_only():
    result = eye.measure(*nrz(levels(), 1.3 * UI, fall_shift=-0.08 * UI))
    assert result["ddj_ui"] == pytest.approx(0.08, abs=0.002)


def test_unequal_levels():
    result = eye.measure(*nrz(levels(one=0.3, zero=-0.2), 1.3 * UI))
    assert result["height_mv"] == pytest.approx(500.0, rel=0.01)
    assert result["bit_errors"] == 0


def test_worst_one_sets_height():
    bit_levels = levels()
    low_one = WINDOW[BITS[WINDOW] == 1][10]
    bit_levels[low_one] = 0.1
    result = eye.measure(*nrz(bit_levels, 1.3 * UI))
    assert result["height_mv"] == pytest.approx(400.0, rel=0.01)
    assert result["bit_errors"] == 0


def test_worst_zero_sets_height():
    bit_levels = levels()
    high_zero = WINDOW[BITS[WINDOW] == 0][20]
    bit_levels[high_zero] = -0.05
    result = eye.measure(*nrz(bit_levels, 1.3 * UI))
    assert result["height_mv"] == pytest.approx(350.0, rel=0.01)
    assert result["bit_errors"] == 0


def test_only_the_window_counts():
    bit_levels = levels()
    bit_levels[20] = -bit_levels[20]
    bit_levels[PERIOD_BITS - 1] = 0.05 if BITS[PERIOD_BITS - 1] else -0.05
    result = eye.measure(*nrz(bit_levels, 1.3 * UI))
    assert result["height_mv"] == pytest.approx(600.0, rel=0.01)
    assert result["bit_errors"] == 0


def test_wrong_bit_is_an_error():
    bit_levels = levels()
    wrong = WINDOW[40]
    bit_levels[wrong] = -bit_levels[wrong]
    result = eye.measure(*nrz(bit_levels, 1.3 * UI))
    assert result["bit_errors"] == 1
    assert result["height_mv"] == pytest.approx(0.0, abs=1.0)


def test_inverted_output():
    result = eye.measure(*nrz(-levels(), 1.3 * UI))
    assert result["bit_errors"] > 30
    assert result["height_mv"] < -500


def test_stuck_output():
    time = np.linspace(0.0, T_STOP, 1000)
    result = eye.measure(time, np.full_like(time, 0.2))
    assert result["bit_errors"] > 30
    assert result["height_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["ddj_ui"] == 1.0


def test_command_prints_three_figures(tmp_path):
    path = tmp_path / "eye_ideal.txt"
    write_record(path, *nrz(levels(), 1.3 * UI, step=50e-12))
    result = run_command(path)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["height_mv", "ddj_ui", "bit_errors"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["height_mv"] == pytest.approx(600.0, rel=0.01)
    assert figures["ddj_ui"] < 0.002
    assert figures["bit_errors"] == 0


def test_repeated_print_times_are_read():
    path = CASES / "eye_repeated.txt"
    _, data = eye.read_wrdata(path, "time")
    assert data[:, 0].tolist() == [0.0, 1.0e-10, 2.0e-10]
    assert data[:, 1].tolist() == [0.0, 0.1, 0.2]


GARBLED = [
    "eye_empty.txt",
    "eye_blank.txt",
    "eye_text.txt",
    "eye_no_header.txt",
    "eye_one_column.txt",
    "eye_short_row.txt",
    "eye_backwards.txt",
    "eye_nan.txt",
    "eye_one_row.txt",
]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails(name):
    assert_rejected(eye, CASES / name)


def test_missing_file_fails(tmp_path):
    assert_rejected(eye, tmp_path / "eye_missing.txt")


def test_record_short_of_window_fails(tmp_path):
    path = tmp_path / "eye_short.txt"
    write_record(path, *nrz(levels(), 1.3 * UI, stop=T_START + 200 * UI, step=50e-12))
    with pytest.raises(ValueError, match="window"):
        eye.measure_file(path)
    result = run_command(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_record_starting_late_fails():
    time, value = nrz(levels(), 1.3 * UI)
    late = time > T_START + 150 * UI
    with pytest.raises(ValueError, match="window"):
        eye.measure(time[late], value[late])


def test_ngspice_limiter(tmp_path):
    write_include(tmp_path / "prbs.inc")
    deck = tmp_path / "eye_limiter.sp"
    shutil.copy(CASES / "eye_limiter.sp", deck)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    result = eye.measure_file(tmp_path / "eye.txt")
    assert result["bit_errors"] == 0
    assert 200 < result["height_mv"] < 600
    assert result["ddj_ui"] < 0.05

    inverted = eye.measure_file(tmp_path / "inverted.txt")
    assert inverted["bit_errors"] > 30
    assert inverted["height_mv"] < 0
