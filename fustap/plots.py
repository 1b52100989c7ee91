"""Datasheet plots from bench records."""

import sys
from pathlib import Path

import numpy as np

from fustap import devices, eye, model
from fustap.model_bench import read_complex
from fustap.prbs import UI

CORNERS = tuple(devices.CORNERS)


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


def corner_runs(folder):
    """Transistor AC and model parameters of every corner's model bench run."""
    runs = {}
    for corner in CORNERS:
        run = Path(folder) / corner
        try:
            frequency, closed = read_complex(run / "closed.txt")
        except RuntimeError as error:
            raise ValueError(str(error)) from None
        runs[corner] = frequency, closed[:, 0], model.read_parameters(run / "model_parameters.json")
    return runs


def save_gain_plot(plt, figure, axes, low, title, path):
    axes.set_xlim(low, 20e9)
    axes.set_ylim(10, 40)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ac_corners(folder, corners_path, model_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = corner_runs(folder)

    # transistor AC over the corners
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner, (frequency, closed, _) in runs.items():
        axes.semilogx(frequency, 20 * np.log10(np.abs(closed)), linewidth=1.0, label=corner)
    save_gain_plot(plt, figure, axes, 1e3, "Differential gain into 2 x 40 fF, cascade and offset loop extracted",
                   corners_path)

    # model against the transistors near the band edge
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, (corner, (frequency, closed, parameters)) in enumerate(runs.items()):
        colour = f"C{index}"
        band = frequency >= 100e6
        axes.semilogx(frequency[band], 20 * np.log10(np.abs(closed[band])), color=colour, linewidth=1.0,
                      label=f"{corner}")
        axes.semilogx(frequency[band], 20 * np.log10(np.abs(model.transfer(parameters, frequency[band]))),
                      color=colour, linewidth=1.0, linestyle="--")
    save_gain_plot(plt, figure, axes, 100e6, "Transistors (solid, extracted core) and model (dashed)", model_path)


USAGE = "usage: python3 -m fustap.plots eye RECORD PNG | ac MODEL_RUNS CORNERS_PNG MODEL_PNG"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 3 and argv[0] == "eye":
            eye_diagram(argv[1], argv[2])
        elif len(argv) == 4 and argv[0] == "ac":
            ac_corners(*argv[1:])
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except ValueError as error:
        print(f"fustap.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
