import re
import subprocess
import sys

import numpy as np
import pytest

from commands import ROOT, run_module
from fustap import wake
from fustap.prbs import EDGE, T_START, UI, prbs7
from test_eye import nrz

BITS = 480
STOP = T_START + BITS * UI
PATTERN = np.array(prbs7(BITS + 1))
LATENCY = 137e-12
RAMP = 100e-9
FINAL = 1.2
T90 = 90e-9

# the bit before the wake bit is a one, so an output held at zero or low gets it wrong
WAKE_BIT = 239


def levels(amplitude=0.3):
    return np.where(PATTERN == 1, amplitude, -amplitude)


def flipped(*bits):
    bit_levels = levels()
    bit_levels[list(bits)] *= -1
    return bit_levels


def record(bit_levels=None, latency=LATENCY, asleep=0.0, wake_bit=WAKE_BIT, stop=STOP):
    """Linear supply ramp and an NRZ output held at asleep until bit wake_bit starts."""
    time, vout = nrz(levels() if bit_levels is None else bit_levels, latency, stop=stop,
                     step=50e-12)
    vout[time < T_START + wake_bit * UI + latency] = asleep
    vdd = FINAL * np.clip(time / RAMP, 0.0, 1.0)
    return time, vdd, vout


def expected_ns(latency=LATENCY, wake_bit=WAKE_BIT):
    return (T_START + wake_bit * UI + latency + EDGE / 2 - T90) * 1e9


def write_record(path, named_columns):
    names = [name for name, _ in named_columns]
    rows = [" " + "".join(f"{name:<16}" for name in names)]
    rows += [" " + "  ".join(f"{value:.8e}" for value in values) + " "
             for values in zip(*(column for _, column in named_columns))]
    path.write_text("\n".join(rows) + "\n")


def write_good(path, time, vdd, vout):
    write_record(path, [("time", time), ("vdd", vdd), ("vout", vout)])


def assert_rejected(path, capsys):
    with pytest.raises(ValueError):
        wake.measure_file(path)
    assert wake.main([str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("fustap.wake: ")


GOOD = record()


@pytest.mark.parametrize("asleep", [0.0, -0.3])
@pytest.mark.parametrize("latency", [LATENCY, 2.6 * UI])
def test_known_wake(latency, asleep):
    assert PATTERN[WAKE_BIT - 1] == 1
    result = wake.measure(*record(latency=latency, asleep=asleep))
    assert result["t90"] == pytest.approx(T90, abs=1e-14)
    assert result["latency"] == pytest.approx(latency + EDGE / 2, abs=UI / 64)
    assert result["wake_ns"] == pytest.approx(expected_ns(latency), abs=UI / 32 * 1e9)
    assert result["errors_after"] == 0


def test_run_before_t90_is_negative():
    result = wake.measure(*record(wake_bit=0, stop=140e-9))
    assert result["wake_ns"] == pytest.approx(expected_ns(wake_bit=0), abs=UI / 32 * 1e9)
    assert result["wake_ns"] < -88


def test_99_correct_bits_are_not_awake():
    result = wake.measure(*record(flipped(WAKE_BIT + 99)))
    assert result["wake_ns"] == pytest.approx(expected_ns(wake_bit=WAKE_BIT + 100),
                                              abs=UI / 32 * 1e9)
    assert result["errors_after"] == 0


def test_100_correct_bits_are_awake():
    result = wake.measure(*record(flipped(WAKE_BIT + 100)))
    assert result["wake_ns"] == pytest.approx(expected_ns(), abs=UI / 32 * 1e9)
    assert result["errors_after"] == 1


def test_later_errors_are_counted():
    result = wake.measure(*record(flipped(WAKE_BIT + 120, WAKE_BIT + 150, WAKE_BIT + 200)))
    assert result["wake_ns"] == pytest.approx(expected_ns(), abs=UI / 32 * 1e9)
    assert result["errors_after"] == 3


def test_inverted_output_is_not_awake():
    time, vdd, vout = record(-levels(), wake_bit=0)
    assert abs(wake.settled_latency(time, vout) - LATENCY - EDGE / 2) > UI
    assert wake.settled_latency(time, -vout) == pytest.approx(LATENCY + EDGE / 2, abs=UI / 64)
    with pytest.raises(ValueError, match="no run"):
        wake.measure(time, vdd, vout)


@pytest.mark.parametrize("asleep", [0.0, -0.3, 0.3])
def test_output_never_correct(asleep):
    with pytest.raises(ValueError, match="no run"):
        wake.measure(*record(asleep=asleep, wake_bit=BITS + 1))


def test_record_too_short():
    with pytest.raises(ValueError, match="100 bits"):
        wake.measure(*record(wake_bit=0, stop=120e-9))

    time, _, vout = record(wake_bit=0, stop=50e-9)
    with pytest.raises(ValueError, match="127 bits"):
        wake.settled_latency(time, vout)


def test_first_supply_crossing_counts():
    time = np.linspace(0.0, 200e-9, 2001)
    vdd = np.interp(time, [0.0, 100e-9, 110e-9, 120e-9], [0.0, 1.2, 1.0, 1.2])
    assert wake.supply_up_time(time, vdd) == pytest.approx(T90, abs=1e-14)


def test_supply_not_positive():
    time, vdd, vout = GOOD
    with pytest.raises(ValueError, match="not positive"):
        wake.measure(time, -vdd, vout)


def test_supply_already_up():
    time, vdd, vout = GOOD
    with pytest.raises(ValueError, match="already"):
        wake.measure(time, np.full_like(vdd, FINAL), vout)


def test_columns_found_by_name(tmp_path):
    time, vdd, vout = GOOD
    path = tmp_path / "wake_swapped.txt"
    write_record(path, [("time", time), ("vout", vout), ("vdd", vdd)])
    assert wake.measure_file(path)["wake_ns"] == pytest.approx(expected_ns(), abs=UI / 32 * 1e9)


def test_command_prints_two_figures(tmp_path):
    path = tmp_path / "wake_errors.txt"
    write_good(path, *record(flipped(WAKE_BIT + 120, WAKE_BIT + 150)))
    result = run_module("fustap.wake", path)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"wake_ns = -?\d+\.\d\d", lines[0])
    assert float(lines[0].split(" = ")[1]) == pytest.approx(expected_ns(), abs=0.02)
    assert lines[1] == "errors_after = 2"


def test_usage():
    assert wake.main([]) == 2
    assert wake.main(["a.txt", "b.txt"]) == 2


MISNAMED = [
    ["time", "vout"],
    ["time", "vdd"],
    ["time", "vdd", "v(outp)-v(outn)"],
    ["time", "vdd", "vout", "vout"],
    ["vdd", "time", "vout"],
]


@pytest.mark.parametrize("names", MISNAMED)
def test_misnamed_columns_fail(tmp_path, capsys, names):
    time, vdd, vout = GOOD
    values = {"time": time, "vdd": vdd}
    path = tmp_path / "wake_names.txt"
    write_record(path, [(name, values.get(name, vout)) for name in names])
    assert_rejected(path, capsys)


def test_missing_file_fails(tmp_path, capsys):
    assert_rejected(tmp_path / "wake_missing.txt", capsys)


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "wake_empty.txt"
    path.write_text("")
    assert_rejected(path, capsys)


def test_garbled_line_fails(tmp_path, capsys):
    path = tmp_path / "wake_garbled.txt"
    write_good(path, *GOOD)
    lines = path.read_text().splitlines()
    lines[200] = " 7.96000000e-09  1.2e-01 garbled"
    path.write_text("\n".join(lines) + "\n")
    assert_rejected(path, capsys)


# release from power-down: pd high, falling at PD_FALL, the output awake from WAKE_BIT
PD_FALL = 75e-9


def pd_record(fall=PD_FALL, rise=20e-9, high=1.2, edge=100e-12):
    time, _, vout = record()
    pd = np.interp(time, [0.0, rise, rise + edge, fall, fall + edge, time[-1]],
                   [0.0, 0.0, high, high, 0.0, 0.0])
    return time, pd, vout


def expected_pd_ns(fall=PD_FALL, edge=100e-12):
    return (T_START + WAKE_BIT * UI + LATENCY + EDGE / 2 - fall - edge / 2) * 1e9


@pytest.mark.parametrize("fall", [PD_FALL, 50e-9])
def test_known_release(fall):
    result = wake.measure_release(*pd_record(fall=fall))
    assert result["t90"] == pytest.approx(fall + 50e-12, abs=1e-14)
    assert result["wake_ns"] == pytest.approx(expected_pd_ns(fall), abs=UI / 32 * 1e9)
    assert result["errors_after"] == 0


def test_release_is_the_last_fall():
    time, pd, vout = pd_record()
    early = (time > 5e-9) & (time < 10e-9)
    pd[early] = 1.2
    result = wake.measure_release(time, pd, vout)
    assert result["wake_ns"] == pytest.approx(expected_pd_ns(), abs=UI / 32 * 1e9)


def test_release_at_the_rise_is_refused():
    time, pd, vout = pd_record()
    with pytest.raises(ValueError, match="never falls"):
        wake.release_time(time, np.where(time > 20e-9, 1.2, 0.0))
    with pytest.raises(ValueError, match="never rises"):
        wake.measure_release(time, np.zeros_like(pd), vout)


def test_release_command(tmp_path):
    time, pd, vout = pd_record()
    path = tmp_path / "pd_wake.txt"
    write_record(path, [("time", time), ("pd", pd), ("vout", vout)])
    result = subprocess.run([sys.executable, "-m", "fustap.wake", "--pd", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.splitlines()[0].split(" = ")[1]) == pytest.approx(expected_pd_ns(), abs=0.02)
    assert run_module("fustap.wake", path).returncode == 1
