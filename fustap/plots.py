"""Datasheet plots from bench records."""

import sys

from fustap import eye
from fustap.prbs import UI


def eye_diagram(record, path, title="PRBS7 eye, 20 mVpp at 2.5 Gb/s, tt, cascade and offset loop extracted"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    _, data = eye.read_wrdata(record, "time")
    time, value = data[:, 0], data[:, 1]
    result = eye.measure(time, value)
    start, stop = eye.window(result["latency"])

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    # two UI a trace, with the eye centre in the middle
    trace_start = start - UI / 2
    while trace_start + 2 * UI <= stop:
        inside = (time >= trace_start) & (time <= trace_start + 2 * UI)
        axes.plot((time[inside] - trace_start) / UI, value[inside] * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.4)
        trace_start += UI
    axes.set_xlim(0.0, 2.0)
    axes.set_xlabel("time (UI of 400 ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"{title}\nheight {result['height_mv']:.0f} mV, DDJ {result['ddj_ui']:.3f} UI, "
                   f"{result['bit_errors']} bit errors", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "eye":
        print("usage: python3 -m fustap.plots eye RECORD PNG", file=sys.stderr)
        return 2
    try:
        eye_diagram(argv[1], argv[2])
    except ValueError as error:
        print(f"fustap.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
