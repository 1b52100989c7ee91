import math

import numpy as np
import pytest

from fustap import lane
from fustap.cpu import cpu_seconds
from fustap.prbs import T_START, UI, prbs7, pwl_points

ON1 = T_START + 213 * UI
OFF1 = T_START + 403 * UI
ON2 = T_START + 688 * UI
END = 350e-9
STEP = 10e-12


def record(deassert=60e-9, assert_after=110e-9, deassert2=55e-9, latency=300e-12,
           squelched=(4e-3, 4e-3), flips=(), invert=False, squelch_lag=0.0):
    time = np.arange(0.0, END, STEP)
    gate = (((time >= ON1) & (time < OFF1)) | (time >= ON2)).astype(float)

    def outside(lag):
        return (((time >= ON1 + deassert + lag) & (time < OFF1 + assert_after + lag))
                | (time >= ON2 + deassert2 + lag))

    los = (~outside(0.0)).astype(float)
    loss = ~outside(squelch_lag)
    squelch_on = loss.astype(float)

    count = math.ceil((END - T_START) / UI)
    bits = prbs7(count)
    for index in flips:
        bits[index] ^= 1
    points = np.array(pwl_points(bits, amplitude=0.6))
    delayed = time - latency
    vout = np.interp(delayed, points[:, 0], points[:, 1])
    vout *= np.interp(delayed, time, gate)
    if invert:
        vout = -vout

    # a small tone under squelch, one amplitude before the gap and another after it
    tone = 0.5 * np.sin(2 * math.pi * time / 3e-9)
    vout = np.where(loss & (time < OFF1), squelched[0] * tone, vout)
    vout = np.where(loss & (time >= OFF1), squelched[1] * tone, vout)
    return time, vout, los, squelch_on, gate


def checked_in_first_burst():
    first = math.ceil((ON1 + 60e-9 + lane.GUARD - T_START) / UI) + 2
    return [first, first + 5, first + 11]


def test_known_events_and_clean_bits():
    result = lane.measure(*record())
    assert result["deassert_ns"] == pytest.approx(60.0, abs=0.02)
    assert result["assert_ns"] == pytest.approx(110.0, abs=0.02)
    assert result["deassert2_ns"] == pytest.approx(55.0, abs=0.02)
    assert result["squelch_mv"] == pytest.approx(4.0, rel=1e-3)
    assert result["latency_ps"] == pytest.approx(312.5, abs=2)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] > 2 * lane.MIN_BITS


def test_squelch_swing_scales():
    result = lane.measure(*record(squelched=(8e-3, 8e-3)))
    assert result["squelch_mv"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("squelched", [(3e-3, 6e-3), (6e-3, 3e-3)])
def test_squelch_takes_the_larger_stretch_in_either_order(squelched):
    assert lane.measure(*record(squelched=squelched))["squelch_mv"] == pytest.approx(6.0, rel=1e-3)


def test_flipped_bits_are_counted():
    result = lane.measure(*record(flips=checked_in_first_burst()))
    assert result["bit_errors"] == 3


def test_bits_wait_for_squelch_to_release():
    prompt = lane.measure(*record(deassert=50e-9))
    late = lane.measure(*record(deassert=50e-9, squelch_lag=10e-9))
    assert late["bit_errors"] == 0
    assert late["deassert_ns"] == pytest.approx(50.0, abs=0.02)
    assert prompt["bits_checked"] - late["bits_checked"] == pytest.approx(50, abs=2)


def test_inverted_output_fails():
    result = lane.measure(*record(invert=True))
    assert result["bit_errors"] > result["bits_checked"] // 4


def test_latency_follows_the_output():
    result = lane.measure(*record(latency=700e-12))
    assert result["latency_ps"] == pytest.approx(712.5, abs=2)
    assert result["bit_errors"] == 0


def test_los_already_low_fails():
    time, vout, los, squelch_on, gate = record(deassert=-1e-9)
    with pytest.raises(ValueError, match="already low"):
        lane.measure(time, vout, los, squelch_on, gate)


def test_los_that_never_falls_fails():
    time, vout, los, squelch_on, gate = record()
    los = np.where((time >= ON1) & (time < OFF1), 1.0, los)
    with pytest.raises(ValueError, match="does not fall during the first burst"):
        lane.measure(time, vout, los, los.copy(), gate)


def test_los_that_never_rises_fails():
    time, vout, los, squelch_on, gate = record(assert_after=200e-9)
    with pytest.raises(ValueError, match="does not rise"):
        lane.measure(time, vout, los, squelch_on, gate)


def test_one_burst_fails():
    time, vout, los, squelch_on, gate = record()
    gate = np.where(time >= OFF1, 0.0, gate)
    with pytest.raises(ValueError, match="1 bursts"):
        lane.measure(time, vout, los, squelch_on, gate)


def test_too_few_checked_bits_fails():
    time, vout, los, squelch_on, gate = record(deassert2=END - ON2 - 5e-9)
    with pytest.raises(ValueError, match="burst 2"):
        lane.measure(time, vout, los, squelch_on, gate)


def write(path, columns, names=("time", "vout", "los", "squelch_on", "gate")):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15g}" for value in row) + "\n")


def test_file_round_trip(tmp_path):
    path = tmp_path / "lane.txt"
    write(path, record())
    assert lane.measure_file(path)["bit_errors"] == 0


def test_missing_column_fails(tmp_path):
    path = tmp_path / "lane.txt"
    time, vout, los, squelch_on, gate = record()
    write(path, (time, vout, los, gate), names=("time", "vout", "los", "gate"))
    with pytest.raises(ValueError, match="squelch_on"):
        lane.measure_file(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text("time vout los squelch_on gate\n0 0 1 1 0\n1e-9 x 1 1 0\n")
    with pytest.raises(ValueError, match="non-numeric"):
        lane.measure_file(path)


def test_cpu_time_takes_the_last_line():
    text = "Total analysis time (seconds) = 1.5\nnoise\nTotal analysis time (seconds) = 312.25\n"
    assert cpu_seconds(text) == 312.25


@pytest.mark.parametrize("text", ["", "Total elapsed time (seconds) = 3.1\n",
                                  "Total analysis time (seconds) = nan\n",
                                  "Total analysis time (seconds) = 0\n"])
def test_cpu_time_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        cpu_seconds(text)


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "lane.txt"
    log = tmp_path / "run.log"
    write(path, record())
    log.write_text("Total analysis time (seconds) = 300.5\n")
    assert lane.main([str(path), str(log)]) == 0
    out = capsys.readouterr().out
    for name in ("deassert_ns", "assert_ns", "deassert2_ns", "squelch_mv", "bit_errors", "cpu_s"):
        assert f"{name} = " in out


def test_main_fails_without_its_log(tmp_path):
    path = tmp_path / "lane.txt"
    write(path, record())
    assert lane.main([str(path), str(tmp_path / "missing.log")]) == 1
