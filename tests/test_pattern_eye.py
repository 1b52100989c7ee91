import numpy as np
import pytest

from fustap import pattern_eye
from fustap.pattern_eye import Pattern
from fustap.prbs import EDGE, PERIOD_BITS, T_START, UI, prbs7
from test_eye import nrz as eye_record

STEP = UI / 32
LEAD = 40
TAIL = 8
BITS = np.array(prbs7(LEAD + PERIOD_BITS + TAIL))
SENT = Pattern(bits=tuple(BITS), start=T_START, lead=LEAD, count=PERIOD_BITS)
WINDOW = np.arange(LEAD, LEAD + PERIOD_BITS)


def nrz(levels, latency, rise_shift=0.0, fall_shift=0.0, bits_sent=len(BITS), first_time=0.0):
    """Uniformly sampled record with one level per bit, linear edges and a fixed latency."""
    stop = T_START + bits_sent * UI
    time, value = eye_record(levels, latency, rise_shift, fall_shift, stop=stop)
    grid = first_time + STEP * np.arange(int((stop - first_time) / STEP) + 1)
    return np.interp(grid, time, value)


def levels(one=0.3, zero=-0.3):
    return np.where(BITS == 1, one, zero)


def alternating(latency, size, samples):
    """+size and -size in turn, one output bit each."""
    time = STEP * np.arange(samples)
    slot = np.floor((time - T_START - latency) / UI)
    return np.where(slot % 2 == 0, size, -size)


@pytest.mark.parametrize("latency_ui", [0.0, 0.45, 1.3, 5.8])
def test_ideal_eye(latency_ui):
    result = pattern_eye.measure(nrz(levels(), latency_ui * UI), STEP, SENT)
    assert result["height_mv"] == pytest.approx(600.0, rel=1e-3)
    assert result["ddj_ui"] < 1e-3
    assert result["bit_errors"] == 0
    assert result["latency"] == pytest.approx(latency_ui * UI + EDGE / 2, abs=1e-13)


def test_first_sample_time_moves_the_latency():
    record = nrz(levels(), 1.3 * UI, first_time=STEP)
    result = pattern_eye.measure(record, STEP, SENT, first_time=STEP)
    assert result["latency"] == pytest.approx(1.3 * UI + EDGE / 2, abs=1e-13)
    assert result["height_mv"] == pytest.approx(600.0, rel=1e-3)


def test_known_jitter():
    record = nrz(levels(), 1.3 * UI, rise_shift=0.05 * UI, fall_shift=-0.05 * UI)
    result = pattern_eye.measure(record, STEP, SENT)
    assert result["ddj_ui"] == pytest.approx(0.10, abs=1e-3)
    assert result["height_mv"] == pytest.approx(600.0, rel=1e-3)
    assert result["bit_errors"] == 0


@pytest.mark.parametrize("rise, fall", [(0.0, -0.08), (0.08, 0.0), (-0.03, 0.05)])
def test_one_edge_shifted(rise, fall):
    record = nrz(levels(), 1.3 * UI, rise_shift=rise * UI, fall_shift=fall * UI)
    result = pattern_eye.measure(record, STEP, SENT)
    assert result["ddj_ui"] == pytest.approx(abs(rise - fall), abs=1e-3)


def test_unequal_levels():
    result = pattern_eye.measure(nrz(levels(one=0.3, zero=-0.2), 1.3 * UI), STEP, SENT)
    assert result["height_mv"] == pytest.approx(500.0, rel=1e-3)
    assert result["bit_errors"] == 0


@pytest.mark.parametrize("which", [3, -3])
def test_worst_one_sets_height(which):
    bit_levels = levels()
    bit_levels[WINDOW[BITS[WINDOW] == 1][which]] = 0.1
    result = pattern_eye.measure(nrz(bit_levels, 1.3 * UI), STEP, SENT)
    assert result["height_mv"] == pytest.approx(400.0, rel=1e-3)
    assert result["bit_errors"] == 0


@pytest.mark.parametrize("which", [2, -2])
def test_worst_zero_sets_height(which):
    bit_levels = levels()
    bit_levels[WINDOW[BITS[WINDOW] == 0][which]] = -0.05
    result = pattern_eye.measure(nrz(bit_levels, 1.3 * UI), STEP, SENT)
    assert result["height_mv"] == pytest.approx(350.0, rel=1e-3)
    assert result["bit_errors"] == 0


def test_lead_and_tail_do_not_count():
    bit_levels = levels()
    for index in (5, LEAD - 1, LEAD + PERIOD_BITS, len(BITS) - 1):
        bit_levels[index] = -bit_levels[index]
    result = pattern_eye.measure(nrz(bit_levels, 1.3 * UI), STEP, SENT)
    assert result["height_mv"] == pytest.approx(600.0, rel=1e-3)
    assert result["bit_errors"] == 0


def test_wrong_bit_is_an_error():
    bit_levels = levels()
    bit_levels[WINDOW[40]] = -bit_levels[WINDOW[40]]
    result = pattern_eye.measure(nrz(bit_levels, 1.3 * UI), STEP, SENT)
    assert result["bit_errors"] == 1
    assert result["height_mv"] == pytest.approx(0.0, abs=1.0)


def test_inverted_output():
    # The best match of an inverted record is a whole number of bits off, and an m-sequence
    # agrees with a shifted copy of itself in 63 of its 127 bits.
    result = pattern_eye.measure(nrz(-levels(), 1.3 * UI), STEP, SENT)
    assert result["bit_errors"] == 63
    assert result["height_mv"] == pytest.approx(-600.0, rel=1e-3)


def test_stuck_output():
    result = pattern_eye.measure(np.full(len(BITS) * 32, 0.2), STEP, SENT)
    assert result["bit_errors"] == np.count_nonzero(BITS[WINDOW] == 0)
    assert result["height_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["ddj_ui"] == 1.0


# noise

def test_q_factor():
    assert pattern_eye.q_factor(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert pattern_eye.q_factor(1e-3) == pytest.approx(3.0902, abs=1e-3)


@pytest.mark.parametrize("rate", [0.0, -1e-12, 0.5, 1.0, float("nan")])
def test_q_factor_outside_range_fails(rate):
    with pytest.raises(ValueError):
        pattern_eye.q_factor(rate)


def test_known_noise_sets_the_opening():
    latency = 1.3 * UI
    clean = nrz(levels(), latency)
    noisy = clean + alternating(latency, 0.010, len(clean))
    result = pattern_eye.measure_with_noise(clean, noisy, STEP, SENT, 1e-12)
    assert result["sigma_mv"] == pytest.approx(10.0, rel=1e-3)
    assert result["opening_mv"] == pytest.approx(600.0 - 2 * 7.0345 * 10.0, abs=0.3)
    assert result["height_mv"] == pytest.approx(600.0, rel=1e-3)
    assert result["noisy_height_mv"] == pytest.approx(580.0, rel=1e-3)
    assert result["noisy_bit_errors"] == 0


def test_gaussian_noise_sigma():
    clean = nrz(levels(), 0.45 * UI)
    noisy = clean + np.random.default_rng(7).normal(0.0, 0.004, len(clean))
    result = pattern_eye.measure_with_noise(clean, noisy, STEP, SENT, 1e-12)
    assert result["sigma_mv"] == pytest.approx(4.0, rel=0.15)


def test_offset_is_not_noise():
    clean = nrz(levels(), 1.3 * UI)
    result = pattern_eye.measure_with_noise(clean, clean + 0.05, STEP, SENT, 1e-12)
    assert result["sigma_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["opening_mv"] == pytest.approx(600.0, rel=1e-3)


def test_noisy_errors_at_the_clean_centres():
    latency = 1.3 * UI
    clean = nrz(levels(), latency)
    noisy = clean.copy()
    wrong = WINDOW[50]
    centre = T_START + (wrong + 0.5) * UI + latency + EDGE / 2
    near = np.abs(STEP * np.arange(len(noisy)) - centre) < UI / 4
    noisy[near] = -noisy[near]
    result = pattern_eye.measure_with_noise(clean, noisy, STEP, SENT, 1e-12)
    assert result["bit_errors"] == 0
    assert result["noisy_bit_errors"] == 1
    assert result["noisy_height_mv"] == pytest.approx(0.0, abs=1.0)


# refused inputs

def test_nan_in_record_fails():
    record = nrz(levels(), 1.3 * UI)
    record[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        pattern_eye.measure(record, STEP, SENT)


@pytest.mark.parametrize("step", [0.0, -STEP, float("nan"), float("inf")])
def test_bad_time_step_fails(step):
    with pytest.raises(ValueError, match="time step"):
        pattern_eye.measure(nrz(levels(), 1.3 * UI), step, SENT)


@pytest.mark.parametrize("record", [[], [0.1], [[0.1, 0.2], [0.3, 0.4]]])
def test_record_without_samples_fails(record):
    with pytest.raises(ValueError):
        pattern_eye.measure(np.array(record), STEP, SENT)


@pytest.mark.parametrize("sent", [
    Pattern(bits=(0, 1, 2, 1) * 50, start=T_START, lead=0, count=100),
    Pattern(bits=tuple(BITS), start=T_START, lead=LEAD, count=len(BITS)),
    Pattern(bits=tuple(BITS), start=T_START, lead=-1, count=PERIOD_BITS),
    Pattern(bits=(1,) * 200, start=T_START, lead=0, count=100),
    Pattern(bits=tuple(BITS), start=T_START, lead=LEAD, count=PERIOD_BITS, ui=0.0),
])
def test_bad_pattern_fails(sent):
    with pytest.raises(ValueError):
        pattern_eye.measure(nrz(levels(), 1.3 * UI), STEP, sent)


def test_record_short_of_window_fails():
    record = nrz(levels(), 1.3 * UI)
    with pytest.raises(ValueError, match="window"):
        pattern_eye.measure(record[:(LEAD + 100) * 32], STEP, SENT)


def test_record_starting_late_fails():
    record = nrz(levels(), 1.3 * UI)
    with pytest.raises(ValueError, match="window"):
        pattern_eye.measure(record, STEP, SENT, first_time=T_START + (LEAD + 1) * UI)


def test_noisy_record_of_another_length_fails():
    clean = nrz(levels(), 1.3 * UI)
    with pytest.raises(ValueError, match="samples"):
        pattern_eye.measure_with_noise(clean, clean[:-1], STEP, SENT, 1e-12)
