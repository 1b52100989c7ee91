import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from commands import assert_rejected, run_module
from fustap import loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FREQUENCY = np.logspace(2, 8, 6 * 20 + 1)
POLE = 49e3


def one_pole(frequency=FREQUENCY, dc_gain=10.0):
    return dc_gain / (1 + 1j * frequency / POLE)


def write_sweep(path, gain, frequency=FREQUENCY):
    rows = [f" {'frequency':<16}{'real(t)':<16}{'imag(t)':<16}"]
    rows += [f" {f:.8e}  {t.real:.8e}  {t.imag:.8e} " for f, t in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")


def run_command(path):
    return run_module("fustap.loop", path)


def test_one_pole():
    margin, unity = loop.phase_margin(FREQUENCY, one_pole())
    assert margin == pytest.approx(95.7, abs=0.3)
    assert unity == pytest.approx(POLE * math.sqrt(99), rel=0.01)
    assert unity == pytest.approx(488e3, rel=0.01)


def test_positive_feedback_is_negative():
    margin, unity = loop.phase_margin(FREQUENCY, -one_pole())
    assert margin < 0
    assert margin == pytest.approx(95.7 - 180, abs=0.3)
    assert unity == pytest.approx(488e3, rel=0.01)


def test_two_poles():
    second = 2e6
    gain = 10.0 / ((1 + 1j * FREQUENCY / POLE) * (1 + 1j * FREQUENCY / second))

    # |T| = 1 solved as a quadratic in f squared
    a = 1 / (POLE * second) ** 2
    b = 1 / POLE**2 + 1 / second**2
    c = 1 - 10.0**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / POLE) + math.atan(crossing / second))

    margin, unity = loop.phase_margin(FREQUENCY, gain)
    assert expected == pytest.approx(82.5, abs=0.5)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(crossing, rel=0.01)


def test_phase_past_minus_180():
    corner = 1e3
    gain = 100.0 / (1 + 1j * FREQUENCY / corner) ** 3
    crossing = corner * math.sqrt(100.0 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / corner))

    margin, unity = loop.phase_margin(FREQUENCY, gain)
    assert expected < -40
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(crossing, rel=0.01)


def test_gain_below_one():
    margin, unity = loop.phase_margin(FREQUENCY, one_pole(dc_gain=0.5))
    assert margin == -180
    assert unity is None


def test_gain_above_one_throughout():
    margin, _ = loop.phase_margin(FREQUENCY, one_pole(dc_gain=1e6))
    assert margin == -180


def test_command(tmp_path):
    path = tmp_path / "loop_one_pole.txt"
    write_sweep(path, one_pole())
    result = run_command(path)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["phase_margin_deg", "unity_khz"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["phase_margin_deg"] == pytest.approx(95.7, abs=0.3)
    assert figures["unity_khz"] == pytest.approx(488, rel=0.01)


def test_command_positive_feedback(tmp_path):
    path = tmp_path / "loop_positive.txt"
    write_sweep(path, -one_pole())
    result = run_command(path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.splitlines()[0].split(" = ")[1]) < 0


GARBLED = [
    "loop_empty.txt",
    "loop_text.txt",
    "loop_no_header.txt",
    "loop_two_columns.txt",
    "loop_time_header.txt",
    "loop_backwards.txt",
]


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_file_fails(name):
    assert_rejected(loop, CASES / name)


def test_missing_file_fails(tmp_path):
    assert_rejected(loop, tmp_path / "loop_missing.txt")


def test_ngspice_one_pole(tmp_path):
    deck = CASES / "loop_one_pole.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    margin, unity = loop.measure_file(tmp_path / "loop.txt")
    assert margin == pytest.approx(95.7, abs=0.3)
    assert unity == pytest.approx(488e3, rel=0.01)


# local loops of the active-feedback pairs

PAIR_FREQUENCY = np.logspace(7, 11, 4 * 40 + 1)
PAIR_POLE = 2e9


def pair_loop(dc_gain):
    return dc_gain / (1 + 1j * PAIR_FREQUENCY / PAIR_POLE) ** 2


def test_local_two_equal_poles():
    # |T| = 1 where 1 + (f/fp)^2 = 1.5, the phase there is -2 atan(sqrt(0.5))
    expected = 180 - 2 * math.degrees(math.atan(math.sqrt(0.5)))
    margin, unity = loop.local_margin(PAIR_FREQUENCY, pair_loop(1.5))
    assert expected == pytest.approx(109.47, abs=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(PAIR_POLE * math.sqrt(0.5), rel=0.01)


def test_local_below_unity_is_stable():
    margin, unity = loop.local_margin(PAIR_FREQUENCY, pair_loop(0.8))
    assert margin == 180
    assert unity is None


@pytest.mark.parametrize("dc_gain", [-1.5, -0.8])
def test_local_positive_feedback_is_negative(dc_gain):
    margin, _ = loop.local_margin(PAIR_FREQUENCY, pair_loop(dc_gain))
    assert margin < 0


def test_local_gain_above_one_throughout():
    margin, _ = loop.local_margin(PAIR_FREQUENCY, pair_loop(1e6))
    assert margin == -180


@pytest.mark.parametrize("order", [(1.5, 3.0), (3.0, 1.5)])
def test_local_least_margin_either_order(tmp_path, order):
    paths = []
    for index, dc_gain in enumerate(order):
        path = tmp_path / f"pair{index}.txt"
        write_sweep(path, pair_loop(dc_gain), PAIR_FREQUENCY)
        paths.append((f"pair{index}", path))
    figures, least = loop.measure_local(paths)

    # a larger loop gain crosses later with more phase, so T = 3 has the smaller margin
    margins = {name: margin for name, margin, _, _ in figures}
    assert least == pytest.approx(min(margins.values()))
    assert least == pytest.approx(180 - 2 * math.degrees(math.atan(math.sqrt(2))), abs=0.3)
    assert margins[f"pair{order.index(1.5)}"] == pytest.approx(109.47, abs=0.3)


def test_local_command(tmp_path):
    first, second = tmp_path / "pair2.txt", tmp_path / "pair4.txt"
    write_sweep(first, pair_loop(1.5), PAIR_FREQUENCY)
    write_sweep(second, pair_loop(-1.5), PAIR_FREQUENCY)
    result = subprocess.run([sys.executable, "-m", "fustap.loop", "--local", f"pair2={first}",
                             f"pair4={second}"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["pair2_phase_margin_deg"] == pytest.approx(109.47, abs=0.3)
    assert figures["pair2_low_frequency_gain"] == pytest.approx(1.5, rel=0.01)
    assert figures["pair4_low_frequency_gain"] == pytest.approx(-1.5, rel=0.01)
    assert figures["pair4_phase_margin_deg"] < 0
    assert figures["phase_margin_deg"] == figures["pair4_phase_margin_deg"]


@pytest.mark.parametrize("arguments", [[], ["pair2"], ["=x.txt"], ["pair2="]])
def test_local_command_bad_arguments(arguments):
    result = subprocess.run([sys.executable, "-m", "fustap.loop", "--local", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_local_command_one_file_missing(tmp_path):
    first = tmp_path / "pair2.txt"
    write_sweep(first, pair_loop(1.5), PAIR_FREQUENCY)
    result = subprocess.run([sys.executable, "-m", "fustap.loop", "--local", f"pair2={first}",
                             f"pair4={tmp_path / 'missing.txt'}"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
