import argparse
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from fustap import devices, eye, model, pattern_eye
from fustap.prbs import AMPLITUDE, EDGE, PRBS15_PERIOD_BITS, T_START, UI, prbs7, prbs15, pwl_points

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"
DOC = ROOT / "doc"

CORNERS = tuple(devices.CORNERS)
SEEDS = {"tt": 1501, "ss_hot": 1502, "ss_cold": 1503, "ss_cold_rlow": 1504, "ff_cold": 1505}
TIME_STEP = UI / 32
LEAD_BITS = PRBS15_PERIOD_BITS
TAIL_BITS = 8
ERROR_RATE = 1e-12

MODEL_RUNS = Path("fustap.sim.model") / "spec" / "model"
NOISE_RUNS = Path("fustap.sim.noise") / "spec" / "noise"
EYE_RECORD = Path("fustap.sim.eye") / "spec" / "eye" / "tt" / "eye.txt"
NOISE_FIGURE = re.compile(r"^input_noise_nv\s*=\s*(\S+)\s*$")

GENERATOR = "python3 -m fustap.prbs15"


# inputs

def read_noise_density(folder, corner):
    """Input-referred noise density (V/rtHz) that the noise bench printed at the corner."""
    path = Path(folder) / corner / "run.log"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    errors = [line for line in lines if line.strip().lower().startswith("error")]
    if errors:
        raise ValueError(f"{path}: the noise run failed: {errors[0].strip()}")
    figures = [NOISE_FIGURE.match(line.strip()) for line in lines]
    figures = [match.group(1) for match in figures if match]
    if len(figures) != 1:
        raise ValueError(f"{path}: expected one input_noise_nv line, found {len(figures)}")
    try:
        density = float(figures[0])
    except ValueError:
        raise ValueError(f"{path}: input_noise_nv '{figures[0]}' is not a number") from None
    if not (math.isfinite(density) and density > 0):
        raise ValueError(f"{path}: input_noise_nv {density} is not a positive number")
    return density * 1e-9


def read_inputs(build):
    """Parameters and noise density of every corner, and the transistor eye at tt, before any run starts."""
    build = Path(build)
    corners = {}
    for corner in CORNERS:
        parameters = model.read_parameters(build / MODEL_RUNS / corner / "model_parameters.json")
        if parameters.corner and parameters.corner != corner:
            raise ValueError(f"the parameters in the {corner} folder are for {parameters.corner}")
        corners[corner] = (parameters, read_noise_density(build / NOISE_RUNS, corner))

    record = build / EYE_RECORD
    if not record.exists():
        raise ValueError(f"no transistor eye record {record}; run make eye first")
    transistor = eye.measure_file(record)
    return corners, transistor


# source

def pattern(lead=LEAD_BITS, tail=TAIL_BITS, period=PRBS15_PERIOD_BITS):
    """The last `lead` bits of a PRBS15 period, one whole period to measure, then `tail` more bits."""
    if not 0 <= lead <= period:
        raise ValueError(f"a lead-in of {lead} bits does not fit in one period of {period}")
    bits = prbs15(period)
    sent = bits[period - lead:] + bits + bits[:tail]
    return pattern_eye.Pattern(bits=tuple(sent), start=T_START, lead=lead, count=period)


def source(bits, time_step=TIME_STEP, t_start=T_START, amplitude=AMPLITUDE):
    """The NRZ source at every time step, from zero through the last bit."""
    points = pwl_points(bits, t_start=t_start, amplitude=amplitude)
    times, volts = zip(*points)
    samples = int(math.ceil(times[-1] / time_step)) + 1
    return np.interp(time_step * np.arange(samples), times, volts)


def noise_sigma(density, time_step=TIME_STEP):
    """Rms of white noise of a one-sided density up to the Nyquist frequency of the time step."""
    return density / math.sqrt(2 * time_step)


def noisy_source(clean, density, seed, time_step=TIME_STEP):
    generator = np.random.default_rng(seed)
    return clean + generator.normal(0.0, noise_sigma(density, time_step), len(clean))


# runs

def run_record(task):
    parameters, bits, density, seed = task
    driven = source(bits)
    if density is not None:
        driven = noisy_source(driven, density, seed)
    return model.simulate(parameters, driven, TIME_STEP)


def record_time(count, time_step=TIME_STEP):
    """Times of the model's output samples, each one step after the source sample that drove it."""
    return time_step * (np.arange(count) + 1)


def run_all(corners, jobs):
    """Noiseless and noisy PRBS15 records of every corner and the PRBS7 record at tt, measured."""
    sent = pattern()
    tasks = []
    for corner in CORNERS:
        parameters, density = corners[corner]
        tasks.append((parameters, sent.bits, None, None))
        tasks.append((parameters, sent.bits, density, SEEDS[corner]))
    tasks.append((corners["tt"][0], prbs7(), None, None))

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        records = list(pool.map(run_record, tasks))

    results = {}
    for index, corner in enumerate(CORNERS):
        clean, noisy = records[2 * index], records[2 * index + 1]
        result = pattern_eye.measure_with_noise(clean, noisy, TIME_STEP, sent, ERROR_RATE, first_time=TIME_STEP)
        result.update({"density": corners[corner][1], "seed": SEEDS[corner], "noisy": noisy})
        results[corner] = result

    # the PRBS7 bench's source, measured over its second period as the bench does
    short = records[-1]
    prbs7_result = eye.measure(record_time(len(short)), short)
    return sent, results, prbs7_result


def least_opening(results):
    return min(CORNERS, key=lambda corner: results[corner]["opening_mv"])


# outputs

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def corner_row(corner, result):
    return [
        corner,
        f"{result['height_mv']:.1f}",
        f"{result['ddj_ui']:.4f}",
        str(result["bit_errors"]),
        str(result["noisy_bit_errors"]),
        f"{result['sigma_mv']:.2f}",
        f"{result['opening_mv']:.1f}",
        f"{result['density'] * 1e9:.3f}",
        str(result["seed"]),
    ]


def summary(results):
    failing = [corner for corner in CORNERS
               if results[corner]["bit_errors"] or results[corner]["noisy_bit_errors"]
               or results[corner]["height_mv"] <= 0 or results[corner]["opening_mv"] <= 0]
    worst = least_opening(results)
    if failing:
        first = (f"The eye closes or has bit errors at {', '.join(failing)}. "
                 "These corners are listed as they were measured.")
    else:
        first = f"Every corner is free of bit errors in both runs, and every eye is open at {ERROR_RATE:g}."
    return f"{first} The least opening is at {worst} ({results[worst]['opening_mv']:.1f} mV)."


def results_text(results, prbs7_result, transistor):
    height_difference = prbs7_result["height_mv"] - transistor["height_mv"]
    ddj_difference = prbs7_result["ddj_ui"] - transistor["ddj_ui"]
    worst = least_opening(results)
    q = results[worst]["q"]

    lines = [
        f".. generated by {GENERATOR}, do not edit",
        "",
        "PRBS15 eyes from the behavioural model",
        "======================================",
        "",
        "A PRBS15 pattern at 2.5 Gb/s is 13 us of data, which is too long for the transistor-level eye "
        "bench, so these eyes are run on the behavioural model (fustap.model). At each corner the model's "
        "parameters are fitted by the model bench to block runs of the extracted cascade and offset loop "
        "with the schematic bias tree and output stage. The parameters and the noise densities are read "
        "from the model and noise bench runs of ``signoff sim`` at the five corners. Every figure on this "
        f"page is from the model and was written by ``{GENERATOR}``.",
        "",
        "Source and measurement",
        "----------------------",
        "",
        f"The source is PRBS15 (x^15 + x^14 + 1, seed all ones), {AMPLITUDE * 1e3:g} mVpp differential NRZ "
        f"with {EDGE * 1e12:g} ps linear edges, at zero until the first bit starts at {T_START * 1e9:g} ns. "
        f"A whole pattern period ({PRBS15_PERIOD_BITS} bits) settles the amplifier and the offset loop, and "
        f"the period after it is measured. The model is integrated from its zero-input state in steps of "
        f"{TIME_STEP * 1e12:g} ps ({round(UI / TIME_STEP)} per UI).",
        "",
        "The latency is found by correlation with the bits sent, and the eye centre is placed half a UI "
        "after the mean zero crossing. The eye height is the least sampled one less the greatest sampled "
        "zero, and the DDJ is the peak-to-peak spread of the zero crossings. Both come from the noiseless run.",
        "",
        "Each corner is run a second time with Gaussian noise added to the source, drawn with a fixed seed. "
        "Its density is the input-referred noise that the noise bench prints at 1 GHz at that corner. "
        f"The density is taken as flat up to the {0.5 / TIME_STEP / 1e9:g} GHz Nyquist frequency of the time "
        "step, which is an approximation, and the source noise then has an rms of the density over "
        "sqrt(2 x time step). The noisy record is read at the sample nearest each of the noiseless record's "
        "eye centres, and the output noise sigma is the standard deviation of the noisy samples less the "
        "noiseless ones there. "
        f"The vertical opening at a bit error rate of {ERROR_RATE:g} is the eye height less 2 Q sigma, "
        f"with Q = {q:.3f}.",
        "",
        "Results",
        "-------",
        "",
    ]
    lines += table(
        ["Corner", "Eye height (mV)", "DDJ (UI)", "Bit errors, noiseless", "Bit errors, with noise",
         "Output noise sigma (mV)", f"Opening at {ERROR_RATE:g} (mV)", "Input noise at 1 GHz (nV/rtHz)", "Seed"],
        [corner_row(corner, results[corner]) for corner in CORNERS],
    )
    lines += [
        "",
        summary(results),
        "",
        ".. figure:: prbs15_eye.png",
        "",
        f"   PRBS15 eye with input noise at {worst}, the corner with the least opening, from the model.",
        "",
        "Against the transistor PRBS7 eye",
        "--------------------------------",
        "",
        "At tt the model was also run without noise on the PRBS7 source of the eye bench and measured "
        "over the bench's second pattern period with the bench's own measurement. The transistor figures "
        "are from the eye bench at tt on the extracted cascade and offset loop with the schematic bias tree "
        "and output stage (``make eye``).",
        "",
    ]
    lines += table(
        ["PRBS7 at tt", "Eye height (mV)", "DDJ (UI)"],
        [
            ["Model", f"{prbs7_result['height_mv']:.1f}", f"{prbs7_result['ddj_ui']:.4f}"],
            ["Transistors", f"{transistor['height_mv']:.1f}", f"{transistor['ddj_ui']:.4f}"],
            ["Model less transistors", f"{height_difference:+.1f}", f"{ddj_difference:+.4f}"],
        ],
    )
    return "\n".join(lines) + "\n"


def eye_plot(path, record, sent, result, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    # two UI a trace, with the eye centre in the middle
    points = int(round(2 * sent.ui / TIME_STEP)) + 1
    starts = sent.centres(result["latency"]) - sent.ui
    grid = starts[:, None] + TIME_STEP * np.arange(points)[None, :]
    traces = np.interp(grid, record_time(len(record)), record) * 1e3
    phase = np.broadcast_to(np.arange(points) * TIME_STEP / sent.ui, traces.shape)

    # one line per trace, so that the alpha of overlapping traces adds up
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.add_collection(LineCollection(np.stack([phase, traces], axis=-1), colors="tab:blue",
                                       linewidths=0.3, alpha=0.02))
    axes.set_ylim(1.15 * traces.min(), 1.15 * traces.max())
    axes.set_xlim(0.0, 2.0)
    axes.set_xlabel("time (UI of 400 ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"PRBS15 eye with input noise, 20 mVpp at 2.5 Gb/s, {corner}, model\n"
                   f"height with noise {result['noisy_height_mv']:.0f} mV, {result['noisy_bit_errors']} bit errors, "
                   f"opening at {ERROR_RATE:g} {result['opening_mv']:.0f} mV", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--jobs", type=int, default=2, help="worker processes, one model run each")
    parser.add_argument("--build", default=str(BUILD), help="signoff's output folder")
    parser.add_argument("--doc", default=str(DOC), help="folder for prbs15_eyes.rst and prbs15_eye.png")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        print("fustap.prbs15: --jobs must be at least 1", file=sys.stderr)
        return 2

    began = time.monotonic()
    try:
        corners, transistor = read_inputs(arguments.build)
        sent, results, prbs7_result = run_all(corners, arguments.jobs)
        text = results_text(results, prbs7_result, transistor)
        doc = Path(arguments.doc)
        worst = least_opening(results)
        eye_plot(doc / "prbs15_eye.png", results[worst]["noisy"], sent, results[worst], worst)
        (doc / "prbs15_eyes.rst").write_text(text)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"fustap.prbs15: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        result = results[corner]
        print(f"{corner}: height_mv = {result['height_mv']:.3f}, ddj_ui = {result['ddj_ui']:.4f}, "
              f"bit_errors = {result['bit_errors']}, noisy_bit_errors = {result['noisy_bit_errors']}, "
              f"sigma_mv = {result['sigma_mv']:.3f}, opening_mv = {result['opening_mv']:.3f}")
    print(f"prbs7 tt: model height_mv = {prbs7_result['height_mv']:.3f}, ddj_ui = {prbs7_result['ddj_ui']:.4f}; "
          f"transistor height_mv = {transistor['height_mv']:.3f}, ddj_ui = {transistor['ddj_ui']:.4f}")
    print(f"wall time {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
