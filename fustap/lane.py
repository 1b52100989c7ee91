import math
import sys

import numpy as np

from fustap.cpu import cpu_seconds
from fustap.eye import CORRELATION_STEPS, crossing_phase, crossings, read_wrdata
from fustap.prbs import T_START, UI, prbs7

COLUMNS = ("vout", "los", "squelch_on", "gate")
LEVEL = 0.5

# output released by squelch, and settled under it
GUARD = 2e-9
SETTLE = 5e-9

MAX_LATENCY = 2e-9
MIN_BITS = 16


def columns(names, data, path):
    """Time and the lane columns of a wrdata record, found by name."""
    lower = [name.lower() for name in names]
    found = [data[:, 0]]
    for name in COLUMNS:
        if lower.count(name) != 1:
            raise ValueError(f"{path} has {lower.count(name)} columns named '{name}', needs one")
        found.append(data[:, lower.index(name)])
    return found


def edges(time, value, level=LEVEL):
    """Rising and falling times where value crosses level, linearly interpolated."""
    high = value > level
    index = np.nonzero(high[:-1] != high[1:])[0]
    before, after = value[index], value[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * (level - before) / (after - before)
    rising = high[index + 1]
    return times[rising], times[~rising]


def high_intervals(time, value, level=LEVEL):
    """(start, stop) of each stretch where value is above level, clipped to the record."""
    rising, falling = edges(time, value, level)
    starts = list(rising)
    stops = list(falling)
    if value[0] > level:
        starts.insert(0, time[0])
    if value[-1] > level:
        stops.append(time[-1])
    return list(zip(starts, stops))


def bursts(time, gate):
    """The two bursts of input, the second allowed to run to the end of the record."""
    found = high_intervals(time, gate)
    if len(found) != 2:
        raise ValueError(f"the input gate has {len(found)} bursts, the scenario needs 2")
    if gate[0] > LEVEL:
        raise ValueError("the input gate is on at the start of the record")
    return found


def first_after(times, start, stop=math.inf):
    """First of times in [start, stop), or None."""
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if len(inside) else None


def event_times(time, los, first, second):
    """Deassert, assert and second deassert of los, each from the input edge that causes it."""
    rising, falling = edges(time, los)

    if np.interp(first[0], time, los) < LEVEL:
        raise ValueError(f"los is already low when the first burst starts at {first[0] * 1e9:.2f} ns")
    deassert = first_after(falling, first[0], first[1])
    if deassert is None:
        raise ValueError("los does not fall during the first burst")

    assert_at = first_after(rising, first[1], second[0])
    if assert_at is None:
        raise ValueError("los does not rise between the bursts")

    if np.interp(second[0], time, los) < LEVEL:
        raise ValueError(f"los is low again when the second burst starts at {second[0] * 1e9:.2f} ns")
    deassert2 = first_after(falling, second[0], second[1])
    if deassert2 is None:
        raise ValueError("los does not fall during the second burst")

    return {
        "deassert_ns": (deassert - first[0]) * 1e9,
        "assert_ns": (assert_at - first[1]) * 1e9,
        "deassert2_ns": (deassert2 - second[0]) * 1e9,
    }


def squelched_swing(time, vout, los, squelch_on):
    """Largest peak-to-peak output over the stretches with los and squelch_on high, after settling."""
    both = np.minimum(los, squelch_on)
    worst = None
    for start, stop in high_intervals(time, both):
        start += SETTLE
        if stop <= start:
            continue
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            continue
        swing = float(np.ptp(vout[inside]))
        worst = swing if worst is None else max(worst, swing)
    if worst is None:
        raise ValueError(f"no stretch with los and squelch_on high lasts past {SETTLE * 1e9:g} ns of settling")
    return worst * 1e3


def open_intervals(time, los, squelch_on):
    """Stretches outside the loss with the output released, less the guard after each release."""
    either = np.maximum(los, squelch_on)
    return [(start + GUARD if start > time[0] else start, stop)
            for start, stop in high_intervals(time, 1.0 - either)
            if stop > start + GUARD]


def checked_bits(time, spans, windows, latency):
    """Index of each bit whose input lies in a burst and whose sample lies outside the loss."""
    count = math.ceil((time[-1] - T_START) / UI)
    index = np.arange(count)
    begin = T_START + index * UI
    centre = begin + 0.5 * UI + latency
    in_burst = np.zeros(count, dtype=bool)
    for start, stop in spans:
        in_burst |= (begin >= start - 1e-15) & (begin + UI <= stop + 1e-15)
    outside = np.zeros(count, dtype=bool)
    for start, stop in windows:
        outside |= (centre >= start) & (centre <= stop)
    return index[in_burst & outside & (centre <= time[-1])]


def correlation(time, vout, bits, index, latency):
    if len(index) == 0:
        return -math.inf
    centres = T_START + (index + 0.5) * UI + latency
    signs = np.where(bits[index] == 1, 1.0, -1.0)
    return float(np.mean(np.interp(centres, time, vout) * signs))


def find_latency(time, vout, bits, spans, windows):
    """Latency of the output against the pattern, on a UI/32 grid, then on the mean edge phase."""
    step = UI / CORRELATION_STEPS

    # the largest correlation wins, never the largest magnitude, so an inverted output reads as inverted
    best, best_score = None, -math.inf
    for lag in np.arange(0.0, MAX_LATENCY + step / 2, step):
        score = correlation(time, vout, bits, checked_bits(time, spans, windows, lag), lag)
        if score > best_score:
            best, best_score = float(lag), score
    if best is None:
        raise ValueError("no bit lies in a burst outside the loss")

    found = []
    for start, stop in windows:
        for burst_start, burst_stop in spans:
            low, high = max(start, burst_start + best), min(stop, burst_stop + best)
            if high > low:
                found.append(crossings(time, vout, low, high))
    times = np.concatenate(found) if found else np.array([])
    if len(times) == 0:
        return best
    phase, _ = crossing_phase(times)
    return phase + UI * round((best - phase) / UI)


def measure(time, vout, los, squelch_on, gate):
    first, second = bursts(time, gate)
    result = event_times(time, los, first, second)
    result["squelch_mv"] = squelched_swing(time, vout, los, squelch_on)

    spans = [first, second]
    windows = open_intervals(time, los, squelch_on)
    bits = np.array(prbs7(math.ceil((time[-1] - T_START) / UI)), dtype=int)
    latency = find_latency(time, vout, bits, spans, windows)
    index = checked_bits(time, spans, windows, latency)
    for number, (start, stop) in enumerate(spans, start=1):
        begin = T_START + index * UI
        inside = np.count_nonzero((begin >= start - 1e-15) & (begin < stop))
        if inside < MIN_BITS:
            raise ValueError(f"burst {number} has {inside} bits outside the loss, fewer than {MIN_BITS}")

    samples = np.interp(T_START + (index + 0.5) * UI + latency, time, vout)
    result["latency_ps"] = latency * 1e12
    result["bits_checked"] = int(len(index))
    result["bit_errors"] = int(np.count_nonzero((samples > 0) != (bits[index] == 1)))
    return result


def measure_file(path):
    names, data = read_wrdata(path, "time")
    return measure(*columns(names, data, path))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m fustap.lane LANE_FILE RUN_LOG", file=sys.stderr)
        return 2
    try:
        result = measure_file(argv[0])
        with open(argv[1]) as handle:
            seconds = cpu_seconds(handle.read())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"fustap.lane: {error}", file=sys.stderr)
        return 1
    print(f"deassert_ns = {result['deassert_ns']:.2f}")
    print(f"assert_ns = {result['assert_ns']:.2f}")
    print(f"deassert2_ns = {result['deassert2_ns']:.2f}")
    print(f"squelch_mv = {result['squelch_mv']:.3f}")
    print(f"latency_ps = {result['latency_ps']:.1f}")
    print(f"bits_checked = {result['bits_checked']}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
