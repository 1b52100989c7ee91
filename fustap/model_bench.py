"""Command bench `model`: block runs at one corner, the model's parameters, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from fustap import model
from fustap.eye import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("model_ac", "model_dc")
STAGES = 7
PAIRS = (2, 4, 6)
FIT_FREQUENCY = 10e6          # gm and load conductance, well inside the band
CAPACITANCE_FREQUENCY = 1e9   # node capacitance, near the band edge
NOISE_FREQUENCY = 1e9
FILTER_FIT = (2e3, 100e3)     # sense filter pole, around its 20 kHz
LOW_FREQUENCY = 100.0
RUN_MINUTES = 10
LEVELS = (3, 5, 7, 10)        # detector settings, mVpp at the input

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# running the decks

def compose(deck, header, netlist, parameters=None):
    """The deck with the corner's header, the cells' netlist and any parameters after its title line."""
    lines = Path(deck).read_text().splitlines()
    given = [f".param {name}={value!r}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + given + lines[1:]) + "\n"


def run_deck(name, folder, header, netlist, parameters=None):
    deck = folder / f"{name}.sp"
    deck.write_text(compose(ROOT / "benches" / f"{name}.sp", header, netlist, parameters))
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"{name}: ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise RuntimeError(f"{name}: ngspice failed: {first}")
    return read_figures(log)


def is_mismatch_sample(header):
    """True where the corner's header selects the kit's mismatch model sections, which only a sample does."""
    sections = [line.split()[-1] for line in header.splitlines() if line.lower().startswith(".lib ")]
    if not sections:
        raise ValueError("the header selects no model section")
    return any(section.endswith("_mismatch") for section in sections)


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"unreadable figure line: {line.strip()}") from None
    return figures


def need(figures, name):
    if name not in figures:
        raise RuntimeError(f"the block runs printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise RuntimeError(f"{name} is not finite")
    return value


def read_complex(path):
    """Frequency and one complex column (real, imaginary) of a wrdata file."""
    try:
        names, data = read_wrdata(path, "frequency")
    except ValueError as error:
        raise RuntimeError(str(error)) from error
    if len(names) < 3 or (len(names) - 1) % 2:
        raise RuntimeError(f"{path}: expected real and imaginary columns")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def read_on_grid(path, frequency):
    """One complex column, which must lie on the given frequency grid."""
    grid, values = read_complex(path)
    if len(grid) != len(frequency) or not np.allclose(grid, frequency):
        raise RuntimeError(f"{path} is on another frequency grid")
    return values[:, 0]


# parameter extraction

def at(frequency, values, target):
    """Value at the grid point within 1 % of the target frequency."""
    distance = np.abs(np.log(frequency / target))
    index = int(np.argmin(distance))
    if distance[index] > 0.01:
        raise RuntimeError(f"no frequency within 1 % of {target:.4g} Hz on the grid")
    return values[index]


def node_load(frequency, impedance):
    """Conductance at FIT_FREQUENCY and capacitance at CAPACITANCE_FREQUENCY of one side's node."""
    admittance = 1.0 / impedance
    conductance = float(np.real(at(frequency, admittance, FIT_FREQUENCY)))
    susceptance = at(frequency, admittance, CAPACITANCE_FREQUENCY)
    capacitance = float(np.imag(susceptance)) / (2 * math.pi * at(frequency, frequency, CAPACITANCE_FREQUENCY))
    return conductance, capacitance


def transconductance(frequency, gain, impedance):
    """gm = gain / Z at FIT_FREQUENCY, from a gain and the driven node's impedance."""
    return float(np.real(at(frequency, gain / impedance, FIT_FREQUENCY)))


def single_pole(frequency, response, band):
    """DC value and pole (Hz) of a one-pole response, fitted over a band.

    1 / H = (1 + j f / pole) / dc, so its real part gives dc and its imaginary part rises as f.
    """
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise RuntimeError("too few frequencies in the filter band")
    inverse = 1.0 / response[inside]
    dc = 1.0 / float(np.mean(np.real(inverse)))
    slope = float(np.sum(frequency[inside] * np.imag(inverse)) / np.sum(frequency[inside] ** 2))
    if slope * dc <= 0:
        raise RuntimeError("the sense response does not fall like a low-pass")
    return dc, 1.0 / (slope * dc)


def own_noise(density, impedance):
    """Noise current into a node from its output noise with the node before it shorted."""
    return float(density**2 / abs(impedance) ** 2)


def half_swing(high, low):
    return (high - low) / 2


def extract(folder, ac, dc):
    frequency, open_gains = read_complex(folder / "open.txt")
    if open_gains.shape[1] != STAGES + 2:
        raise RuntimeError("open.txt: expected the input, seven stage nodes and the output")
    nodes = [open_gains[:, index] for index in range(STAGES + 2)]
    names = [f"z{index}" for index in range(1, STAGES + 1)] + ["zout"]
    impedances = [read_on_grid(folder / f"{name}.txt", frequency) for name in names]

    noise = [need(ac, f"noise_n{index}") for index in range(1, STAGES + 1)] + [need(ac, "noise_out")]
    noise_impedances = [at(frequency, impedance, NOISE_FREQUENCY) for impedance in impedances]

    offsets_at_nodes = [need(dc, f"offset_n{index}") for index in range(1, STAGES + 1)] + [need(dc, "offset_out")]

    stages = []
    for index in range(STAGES + 1):
        gain = nodes[index + 1] / nodes[index]
        conductance, capacitance = node_load(frequency, impedances[index])
        gm = transconductance(frequency, gain, impedances[index])
        suffix = "out" if index == STAGES else f"n{index + 1}"
        swing = half_swing(need(dc, f"high_{suffix}"), need(dc, f"low_{suffix}"))
        stages.append({
            "gm": gm, "g": conductance, "c": capacitance, "limit": conductance * abs(swing),
            "noise": own_noise(noise[index], noise_impedances[index]),
            "offset": 0.0,
        })

    pairs = []
    for stage in PAIRS:
        driven = read_on_grid(folder / f"pair{stage}.txt", frequency)
        # the pair's drains pull against its gates' sign, so -v / Z is its gm
        gm = -transconductance(frequency, driven, impedances[stage - 1])
        swing = half_swing(need(dc, f"high_f{stage}"), need(dc, f"low_f{stage}"))
        if gm <= 0:
            raise RuntimeError(f"feedback pair at stage {stage} does not feed back negatively")
        pairs.append({"stage": stage, "gm": gm, "limit": stages[stage - 1]["g"] * abs(swing)})

    # stage 1's node is resistive below 1 MHz, where the filter is fitted
    grid, sensed = read_complex(folder / "sense.txt")
    if grid[-1] > 1.01e6:
        raise RuntimeError("sense.txt reaches above 1 MHz")
    response = -sensed[:, 0] * stages[0]["g"]
    loop_gm, loop_pole = single_pole(grid, response, FILTER_FIT)
    if loop_gm <= 0:
        raise RuntimeError("the offset loop's Gm does not feed back negatively")

    cascade = model.from_dict({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "input_capacitance": input_capacitance(frequency, nodes[0]),
        "noise_frequency": NOISE_FREQUENCY,
        "stages": stages[:STAGES], "pairs": pairs, "output": stages[STAGES],
        "loop": {"gm": loop_gm, "pole": loop_pole, "offset": 0.0},
    })
    return with_offsets(cascade, need(dc, "offset_n0"), offsets_at_nodes, need(dc, "loop_current"))


def input_capacitance(frequency, source_gain):
    """Per-side capacitance from the input node over the source: 1 / (1 + j w 50 C)."""
    value = at(frequency, 1.0 / source_gain, CAPACITANCE_FREQUENCY)
    return float(np.imag(value)) / (2 * math.pi * at(frequency, frequency, CAPACITANCE_FREQUENCY) * model.SOURCE_OHMS)


def with_offsets(parameters, input_offset, node_offsets, loop_current):
    """Stage offsets, input-referred, from the DC node voltages with every loop closed.

    Each section's DC equations give its stages' offsets from its own nodes. Stage 1's node also
    takes the loop's measured current, and the rest of that current is the Gm's own offset.
    """
    stages = list(parameters.stages)
    previous = input_offset
    for first, last in model.sections(parameters):
        if first == last:
            stage = stages[first]
            current = stage.g * node_offsets[first] - (loop_current if first == 0 else 0.0)
            stages[first] = replace(stage, offset=current / stage.gm - previous)
        else:
            a, b = stages[first], stages[last]
            pair = parameters.pair_at(first)
            node_a, node_b = node_offsets[first], node_offsets[last]
            stages[first] = replace(a, offset=(a.g * node_a + pair.gm * node_b) / a.gm - previous)
            stages[last] = replace(b, offset=b.g * node_b / b.gm - node_a)
        previous = node_offsets[last]
    output = replace(parameters.output, offset=node_offsets[-1] * parameters.output.g / parameters.output.gm - previous)
    loop = parameters.loop
    if loop is not None:
        # current into the node is -Gm (sensed + offset), and the sensed voltage is the last node's
        loop = replace(loop, offset=-loop_current / loop.gm - previous)
    return replace(parameters, stages=tuple(stages), output=output, loop=loop)


# transistor reference

def transistor_figures(folder, ac):
    """The transistor AC's figures; a band edge that the response does not cross is None."""
    frequency, closed = read_complex(folder / "closed.txt")
    level = 20 * np.log10(np.abs(closed[:, 0]))
    gain = float(np.interp(np.log10(model.GAIN_FREQUENCY), np.log10(frequency), level))
    return {
        "gain_db": gain,
        "bandwidth_hz": model.crossing(frequency, level, gain - 3, rising=False),
        "lower_cutoff_hz": model.crossing(frequency, level, gain - 3, rising=True),
        "input_noise": need(ac, "closed_noise_nv") * 1e-9,
        "offset": need(ac, "vos_mv") * 1e-3 / 10 ** (gain / 20),
    }


def detector_figures(parameters, detector, levels):
    """The model's assert levels from the detector's trip at the tap, against the transistors' levels."""
    figures, errors = {}, []
    for level in LEVELS:
        predicted = model.assert_level_mvpp(parameters, need(detector, f"trip_{level}"))
        measured = need(levels, f"assert_{level}")
        if not measured > 0:
            raise RuntimeError(f"the transistor level bench found no assert level for {level} mVpp")
        figures[f"assert_{level}_mvpp"] = (predicted, 4)
        figures[f"transistor_assert_{level}_mvpp"] = (measured, 4)
        errors.append(abs(predicted / measured - 1) * 100)
    figures["assert_error_pct"] = (max(errors), 3)
    return figures


def bench_figures(parameters, transistor):
    """The bench's figures by name, in print order; None where a band edge is not crossed."""
    lower, upper = model.band_edges(parameters)

    def scaled(value, unit):
        return None if value is None else value / unit

    error = None
    if upper is not None and transistor["bandwidth_hz"] is not None:
        error = abs(upper / transistor["bandwidth_hz"] - 1) * 100
    return {
        "gain_db": (model.gain_db(parameters), 4),
        "bandwidth_ghz": (scaled(upper, 1e9), 5),
        "lower_cutoff_mhz": (scaled(lower, 1e6), 5),
        "input_noise_nv": (model.input_noise(parameters) * 1e9, 4),
        "offset_mv": (model.residual_offset(parameters) * 1e3, 5),
        "transistor_gain_db": (transistor["gain_db"], 4),
        "transistor_bandwidth_ghz": (scaled(transistor["bandwidth_hz"], 1e9), 5),
        "transistor_lower_cutoff_mhz": (scaled(transistor["lower_cutoff_hz"], 1e6), 5),
        "transistor_input_noise_nv": (transistor["input_noise"] * 1e9, 4),
        "transistor_offset_mv": (transistor["offset"] * 1e3, 5),
        "bandwidth_error_pct": (error, 3),
    }


def print_figures(figures, out=None, err=None):
    """Prints each figure that has a value; one that has none is named on stderr and left out,
    so signoff finds no value for the rows that read it and fails them."""
    out, err = out or sys.stdout, err or sys.stderr
    for name, (value, digits) in figures.items():
        if value is None:
            print(f"fustap.model_bench: {name} has no value: the response does not cross -3 dB there", file=err)
        else:
            print(f"{name} = {value:.{digits}f}", file=out)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"fustap.model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        ac = run_deck("model_ac", folder, header, netlist)
        dc = run_deck("model_dc", folder, header, netlist)
        parameters = extract(folder, ac, dc)
        model.write_parameters(folder / "model_parameters.json", parameters)
        transistor = transistor_figures(folder, ac)
        figures = bench_figures(parameters, transistor)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"fustap.model_bench: {error}", file=sys.stderr)
        return 1

    # the detector's rows run at the corners only, so a mismatch sample skips its two runs;
    # a detector that finds no trip leaves its figures out, so only the rows that read them fail
    try:
        if not is_mismatch_sample(Path(header).read_text()):
            detector = run_deck("model_detector", folder, header, netlist, {"tap_cm": need(dc, "tap_cm")})
            levels = run_deck("los_levels", folder, header, netlist)
            figures.update(detector_figures(parameters, detector, levels))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"fustap.model_bench: no detector figures: {error}", file=sys.stderr)

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
