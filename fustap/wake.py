import math
import sys

import numpy as np

from fustap.eye import CORRELATION_STEPS, read_wrdata
from fustap.prbs import PERIOD_BITS, T_START, UI, prbs7

RUN_BITS = 100
SUPPLY_FRACTION = 0.9


def columns(names, data, path, reference="vdd"):
    """Time, reference (vdd or pd) and vout columns of a wrdata record, found by name."""
    lower = [name.lower() for name in names]
    found = [data[:, 0]]
    for name in (reference, "vout"):
        if lower.count(name) != 1:
            raise ValueError(f"{path} has {lower.count(name)} columns named '{name}', needs one")
        found.append(data[:, lower.index(name)])
    return found


def supply_up_time(time, vdd):
    """First time vdd reaches 90 % of its last value, linearly interpolated."""
    final = vdd[-1]
    if not final > 0:
        raise ValueError(f"final vdd of {final:.4g} V is not positive")
    level = SUPPLY_FRACTION * final
    index = int(np.argmax(vdd >= level))
    if index == 0:
        raise ValueError(f"vdd starts at {vdd[0]:.4g} V, already 90 % of its final {final:.4g} V")

    before, after = vdd[index - 1], vdd[index]
    return time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before)


def release_time(time, pd):
    """Last time pd falls through half of its peak, linearly interpolated."""
    peak = np.max(pd)
    if not peak > 0:
        raise ValueError(f"pd peaks at {peak:.4g} V and never rises")
    level = peak / 2
    high = pd >= level
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if not len(falls):
        raise ValueError("pd never falls")
    index = falls[-1]
    return time[index] + (time[index + 1] - time[index]) * (pd[index] - level) / (pd[index] - pd[index + 1])


def settled_latency(time, vout):
    """Delay of the pattern that best matches the last period of the record, on a UI/32 grid."""
    step = UI / CORRELATION_STEPS
    count = PERIOD_BITS * CORRELATION_STEPS
    first = math.floor((time[-1] - PERIOD_BITS * UI - T_START) / step)
    start = T_START + first * step
    if first < 0 or start < time[0]:
        raise ValueError(
            f"record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, short of "
            f"{PERIOD_BITS} bits after the pattern starts at {T_START * 1e9:.3f} ns"
        )

    sampled = np.interp(start + (np.arange(count) + 0.5) * step, time, vout)
    level = sampled - np.mean(sampled)
    chips = np.repeat(np.where(np.array(prbs7(PERIOD_BITS)) == 1, 1.0, -1.0), CORRELATION_STEPS)

    # the window starts on the lag grid, so every lag is the pattern rotated by whole steps
    # and one circular correlation scores them all
    template = np.fft.rfft(np.roll(chips, -first))
    scores = np.fft.irfft(np.conj(template) * np.fft.rfft(level), count)

    # the largest correlation wins, never the largest magnitude, so an inverted output
    # reads as inverted
    return int(np.argmax(scores)) * step


def bit_decisions(time, vout, latency):
    """Index of each bit centred inside the record and whether vout has it right."""
    count = max(math.ceil((time[-1] - T_START - latency) / UI) + 1, 0)
    index = np.arange(count)
    centres = T_START + (index + 0.5) * UI + latency
    inside = (centres >= time[0]) & (centres <= time[-1])

    bits = np.array(prbs7(count), dtype=int)[inside]
    samples = np.interp(centres[inside], time, vout)
    return index[inside], (samples > 0) == (bits == 1)


def first_clean_run(correct):
    """Position of the first RUN_BITS correct decisions in a row, or None."""
    sums = np.concatenate(([0], np.cumsum(correct)))
    full = np.nonzero(sums[RUN_BITS:] - sums[:-RUN_BITS] == RUN_BITS)[0]
    return int(full[0]) if len(full) else None


def measure(time, vdd, vout):
    """Wake-up figures from vdd at 90 %; wake_ns is not clamped and goes negative if the run starts before t90."""
    return measure_from(time, supply_up_time(time, vdd), vout, "vdd reaches 90 %")


def measure_release(time, pd, vout):
    """Wake-up figures from pd falling."""
    return measure_from(time, release_time(time, pd), vout, "pd falls")


def measure_from(time, t90, vout, event):
    if time[-1] <= t90 + RUN_BITS * UI:
        raise ValueError(
            f"record ends at {time[-1] * 1e9:.3f} ns, not past {RUN_BITS} bits after "
            f"{event} at {t90 * 1e9:.3f} ns"
        )

    latency = settled_latency(time, vout)
    index, correct = bit_decisions(time, vout, latency)
    first = first_clean_run(correct)
    if first is None:
        raise ValueError(f"no run of {RUN_BITS} correct bits in the record")

    wake = T_START + index[first] * UI + latency
    return {
        "t90": float(t90),
        "latency": float(latency),
        "wake_ns": float(wake - t90) * 1e9,
        "errors_after": int(np.count_nonzero(~correct[first + RUN_BITS:])),
    }


def measure_file(path, reference="vdd"):
    names, data = read_wrdata(path, "time")
    measure_by = {"vdd": measure, "pd": measure_release}[reference]
    return measure_by(*columns(names, data, path, reference))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    reference = "vdd"
    if argv[:1] == ["--pd"]:
        reference, argv = "pd", argv[1:]
    if len(argv) != 1:
        print("usage: python3 -m fustap.wake [--pd] FILE", file=sys.stderr)
        return 2
    try:
        result = measure_file(argv[0], reference)
    except ValueError as error:
        print(f"fustap.wake: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {result['wake_ns']:.2f}")
    print(f"errors_after = {result['errors_after']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
