import math
import sys

import numpy as np

from fustap.eye import read_wrdata

NO_CROSSING_MARGIN = -180.0


def unwrapped_phase(gain):
    """Phase of T in degrees, unwrapped from its value at the first point."""
    start = math.degrees(np.angle(gain[0]))
    if gain[0].real <= 0 and start > 0:
        start -= 360.0
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase + (start - phase[0])


def unity_crossing(frequency, gain):
    """Index before the first fall of |T| through 1, and where it falls in log frequency."""
    level = np.log10(np.maximum(np.abs(gain), 1e-300))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(falls) == 0:
        return None, None
    index = falls[0]
    return index, level[index] / (level[index] - level[index + 1])


def phase_margin(frequency, gain):
    """Phase margin in degrees and the 0 dB frequency in Hz (None where |T| never falls through 1)."""
    index, fraction = unity_crossing(frequency, gain)
    if index is None:
        return NO_CROSSING_MARGIN, None

    low, high = np.log10(frequency[index:index + 2])
    unity = 10 ** (low + fraction * (high - low))
    phase = unwrapped_phase(gain)
    margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])

    # Wrap the margin into (-360, 0) for a loop with positive feedback at the first point,
    # so it reads negative whichever way the phase turns.
    if gain[0].real <= 0:
        margin = margin % 360.0 - 360.0
    return float(margin), float(unity)


def local_margin(frequency, gain):
    """Phase margin of a local loop whose |T| may stay below 1.

    A loop that feeds back negatively and never reaches 0 dB cannot encircle -1, so it gets
    180 degrees. A loop that feeds back positively reads negative as in phase_margin.
    """
    margin, unity = phase_margin(frequency, gain)
    if unity is None and gain[0].real > 0 and abs(gain[0]) < 1:
        return 180.0, None
    return margin, unity


def read_sweep(path):
    names, data = read_wrdata(path, "frequency")
    if len(names) < 3:
        raise ValueError(f"{path} needs frequency, real and imaginary columns")
    if data[0, 0] <= 0:
        raise ValueError(f"{path}: frequency must be positive")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def measure_file(path):
    return phase_margin(*read_sweep(path))


def measure_local(named_paths):
    """Per loop: margin, 0 dB frequency and low-frequency T; overall: the least margin."""
    figures = []
    for name, path in named_paths:
        frequency, gain = read_sweep(path)
        margin, unity = local_margin(frequency, gain)
        figures.append((name, margin, unity, float(gain[0].real)))
    return figures, min(margin for _, margin, _, _ in figures)


def main_local(arguments):
    named_paths = []
    for argument in arguments:
        name, separator, path = argument.partition("=")
        if not separator or not name or not path:
            raise ValueError(f"expected NAME=FILE, got {argument!r}")
        named_paths.append((name, path))
    if not named_paths:
        raise ValueError("no loop given")

    figures, least = measure_local(named_paths)
    for name, margin, unity, low in figures:
        print(f"{name}_phase_margin_deg = {margin:.2f}")
        print(f"{name}_unity_ghz = {0.0 if unity is None else unity / 1e9:.4f}")
        print(f"{name}_low_frequency_gain = {low:.4f}")
    print(f"phase_margin_deg = {least:.2f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--local"]:
        try:
            main_local(argv[1:])
        except ValueError as error:
            print(f"fustap.loop: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: python3 -m fustap.loop FILE | --local NAME=FILE ...", file=sys.stderr)
        return 2
    try:
        margin, unity = measure_file(argv[0])
    except ValueError as error:
        print(f"fustap.loop: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"unity_khz = {0.0 if unity is None else unity / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
