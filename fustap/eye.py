import math
import sys

import numpy as np

from fustap.prbs import PERIOD_BITS, T_START, UI, prbs7

CORRELATION_STEPS = 32


def read_wrdata(path, first_name):
    """Header names and rows of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0]
    if names[0].lower() != first_name:
        raise ValueError(f"{path} has no header line starting with '{first_name}'")
    if len(names) < 2:
        raise ValueError(f"{path} has fewer than two columns")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric field") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds nan or inf")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path}: {first_name} goes backwards")

    # Keep the first of rows that repeat a time, because wrdata prints 8 digits by default
    # and the steps at source breakpoints are finer than that.
    data = data[np.concatenate(([True], step > 0))]
    if len(data) < 2:
        raise ValueError(f"{path}: {first_name} does not increase")
    return names, data


def window_bits():
    return np.array(prbs7(2 * PERIOD_BITS)[PERIOD_BITS:])


def window(latency):
    start = T_START + PERIOD_BITS * UI + latency
    return start, start + PERIOD_BITS * UI


def check_cover(time, latency):
    start, stop = window(latency)
    if time[0] > start or time[-1] < stop:
        raise ValueError(
            f"record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"the window is {start * 1e9:.3f} to {stop * 1e9:.3f} ns"
        )


def coarse_latency(time, value, bits):
    """Delay of the window bits that best matches the output, on a UI/32 grid."""
    check_cover(time, 0.0)
    longest = min(time[-1] - (T_START + 2 * PERIOD_BITS * UI), PERIOD_BITS * UI)

    step = UI / CORRELATION_STEPS
    offsets = (np.arange(PERIOD_BITS * CORRELATION_STEPS) + 0.5) * step
    template = np.repeat(np.where(bits == 1, 1.0, -1.0), CORRELATION_STEPS)
    level = value - np.mean(value)

    # The largest correlation wins, never the largest magnitude, so an inverted output
    # is measured as inverted.
    best, best_score = 0.0, -math.inf
    for lag in np.arange(0.0, longest + step / 2, step):
        sampled = np.interp(T_START + PERIOD_BITS * UI + lag + offsets, time, level)
        score = float(np.sum(sampled * template))
        if score > best_score:
            best, best_score = lag, score
    return best


def crossings(time, value, start, stop):
    """Times in [start, stop) where the value crosses 0 V, linearly interpolated."""
    high = value > 0
    index = np.nonzero(high[:-1] != high[1:])[0]
    before, after = value[index], value[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * (-before) / (after - before)
    return times[(times >= start) & (times < stop)]


def crossing_phase(times):
    """Circular mean phase in [0, UI) and peak-to-peak spread in UI."""
    angles = 2 * math.pi * ((times - T_START) % UI) / UI
    mean_angle = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    mean_phase = (mean_angle / (2 * math.pi) % 1.0) * UI
    deviation = (times - T_START - mean_phase + UI / 2) % UI - UI / 2
    return mean_phase, float(np.ptp(deviation)) / UI


def measure(time, value):
    """Latency, eye height, DDJ and bit errors over the second pattern period."""
    bits = window_bits()
    rough = coarse_latency(time, value, bits)

    # leading edges of the window bits
    start, stop = window(rough - UI / 2)
    edges = crossings(time, value, start, stop)

    # An output without edges reports a whole UI of jitter, because its eye is closed.
    if len(edges) == 0:
        phase, ddj_ui = rough % UI, 1.0
    else:
        phase, ddj_ui = crossing_phase(edges)
    latency = phase + UI * round((rough - phase) / UI)

    # Take the bit before when rounding steps past the end of the record.
    if window(latency)[1] > time[-1] >= window(latency - UI)[1]:
        latency -= UI
    check_cover(time, latency)

    centres = T_START + (PERIOD_BITS + np.arange(PERIOD_BITS) + 0.5) * UI + latency
    samples = np.interp(centres, time, value)
    ones, zeros = samples[bits == 1], samples[bits == 0]
    return {
        "latency": float(latency),
        "height_mv": float(ones.min() - zeros.max()) * 1e3,
        "ddj_ui": ddj_ui,
        "bit_errors": int(np.count_nonzero((samples > 0) != (bits == 1))),
    }


def measure_file(path):
    _, data = read_wrdata(path, "time")
    return measure(data[:, 0], data[:, 1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m fustap.eye FILE", file=sys.stderr)
        return 2
    try:
        result = measure_file(argv[0])
    except ValueError as error:
        print(f"fustap.eye: {error}", file=sys.stderr)
        return 1
    print(f"height_mv = {result['height_mv']:.3f}")
    print(f"ddj_ui = {result['ddj_ui']:.4f}")
    print(f"bit_errors = {result['bit_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
