"""Behavioural model of Fustap: gain, poles, noise, offset and the limiting waveform.

Every voltage is differential (p - n) and every current is the difference of the two sides'
currents, so a stage's node has the impedance of one side, 1 / (g + sC).
"""

import json
import math
from dataclasses import dataclass

import numpy as np

from fustap.prbs import PERIOD_BITS, UI, prbs7

SOURCE_OHMS = 50.0
GAIN_FREQUENCY = 100e6
GRID_POINTS_PER_DECADE = 200


@dataclass(frozen=True)
class Stage:
    gm: float          # S, small-signal transconductance
    g: float           # S, node conductance of one side
    c: float           # F, node capacitance of one side
    limit: float = math.inf   # A, current of the fully switched pair
    noise: float = 0.0        # A^2/Hz, own noise current into the node
    offset: float = 0.0       # V, input-referred offset


@dataclass(frozen=True)
class FeedbackPair:
    stage: int         # 0-based index of the stage whose node it drives; it senses the next one
    gm: float
    limit: float = math.inf


@dataclass(frozen=True)
class OffsetLoop:
    gm: float          # S, into the first stage's node, sensing the last cascade node
    pole: float        # Hz, sense filter
    offset: float = 0.0   # V, at the sense input


@dataclass(frozen=True)
class Parameters:
    stages: tuple
    output: Stage
    pairs: tuple = ()
    loop: OffsetLoop = None
    input_capacitance: float = 0.0
    noise_frequency: float = 1e9
    corner: str = ""

    def pair_at(self, index):
        for pair in self.pairs:
            if pair.stage == index:
                return pair
        return None


# small-signal sections

def impedance(stage, s):
    return 1.0 / (stage.g + s * stage.c)


def stage_gain(stage, s):
    return stage.gm * impedance(stage, s)


def pair_loop_gain(parameters, pair, s):
    """T of an active-feedback pair: its gm times the driven node times the next stage."""
    return pair.gm * impedance(parameters.stages[pair.stage], s) * stage_gain(parameters.stages[pair.stage + 1], s)


def sections(parameters):
    """(first, last) stage index of each section: a single stage, or two with a feedback pair."""
    result, index = [], 0
    while index < len(parameters.stages):
        if parameters.pair_at(index) is not None:
            if index + 1 >= len(parameters.stages):
                raise ValueError(f"feedback pair at stage {index + 1} has no stage after it")
            result.append((index, index + 1))
            index += 2
        else:
            result.append((index, index))
            index += 1
    return result


def section_gain(parameters, first, last, s):
    gain = stage_gain(parameters.stages[first], s)
    if first == last:
        return gain
    pair = parameters.pair_at(first)
    return gain * stage_gain(parameters.stages[last], s) / (1 + pair_loop_gain(parameters, pair, s))


def input_network(parameters, s):
    return 1.0 / (1 + s * SOURCE_OHMS * parameters.input_capacitance)


def cascade_gain(parameters, s, start=0):
    """Gain from the input of the section that starts at stage `start` to the last cascade node."""
    gain = 1.0
    for first, last in sections(parameters):
        if first >= start:
            gain = gain * section_gain(parameters, first, last, s)
    return gain


def offset_loop_gain(parameters, s):
    """L: the Gm's current into stage 1's node, through the cascade and the sense filter."""
    if parameters.loop is None:
        return 0.0 * s
    loop = parameters.loop
    first = parameters.stages[0]
    to_node = impedance(first, s)
    if parameters.pair_at(0) is not None:
        raise ValueError("the offset loop needs stage 1 outside a feedback pair")
    filter_gain = 1.0 / (1 + s / (2 * math.pi * loop.pole))
    return loop.gm * to_node * cascade_gain(parameters, s, start=1) * filter_gain


def transfer(parameters, frequency):
    """Differential output over differential source voltage."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    forward = input_network(parameters, s) * cascade_gain(parameters, s)
    return forward / (1 + offset_loop_gain(parameters, s)) * stage_gain(parameters.output, s)


# figures read off the transfer

def frequency_grid(low=100.0, high=20e9):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(decades * GRID_POINTS_PER_DECADE) + 1)


def gain_db(parameters):
    return float(20 * np.log10(abs(transfer(parameters, GAIN_FREQUENCY))))


def crossing(frequency, level_db, target_db, rising):
    """Frequency where the level passes the target, interpolated in log frequency."""
    above = level_db >= target_db
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
        index = index[:1]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
        index = index[-1:]
    if len(index) == 0:
        return None
    i = index[0]
    fraction = (target_db - level_db[i]) / (level_db[i + 1] - level_db[i])
    low, high = np.log10(frequency[i:i + 2])
    return float(10 ** (low + fraction * (high - low)))


def band_edges(parameters, frequency=None):
    """Lower and upper -3 dB frequencies against the gain at 100 MHz (None where not crossed)."""
    if frequency is None:
        frequency = frequency_grid()
    level = 20 * np.log10(np.abs(transfer(parameters, frequency)))
    target = gain_db(parameters) - 3.0
    return crossing(frequency, level, target, rising=True), crossing(frequency, level, target, rising=False)


def bandwidth_hz(parameters):
    return band_edges(parameters)[1]


def lower_cutoff_hz(parameters):
    return band_edges(parameters)[0]


def peaking_db(parameters):
    level = 20 * np.log10(np.abs(transfer(parameters, frequency_grid())))
    return float(level.max()) - gain_db(parameters)


# noise

def node_transimpedances(parameters, s):
    """Output voltage per unit current into each stage node, and into the output node."""
    loop = 1 + offset_loop_gain(parameters, s)
    output_gain = stage_gain(parameters.output, s)
    result = [None] * len(parameters.stages)
    for first, last in sections(parameters):
        after = cascade_gain(parameters, s, start=last + 1)
        if first == last:
            result[first] = impedance(parameters.stages[first], s) * after
        else:
            feedback = 1 + pair_loop_gain(parameters, parameters.pair_at(first), s)
            driven = impedance(parameters.stages[first], s) / feedback
            result[first] = driven * stage_gain(parameters.stages[last], s) * after
            result[last] = impedance(parameters.stages[last], s) / feedback * after
    stages = [value / loop * output_gain for value in result]
    return stages, impedance(parameters.output, s)


def input_noise(parameters, frequency=None):
    """Input-referred noise density (V/rtHz) from the stage noise currents, source resistors silent."""
    if frequency is None:
        frequency = parameters.noise_frequency
    s = 2j * math.pi * frequency
    stage_paths, output_path = node_transimpedances(parameters, s)
    power = sum(stage.noise * abs(path) ** 2 for stage, path in zip(parameters.stages, stage_paths))
    power += parameters.output.noise * abs(output_path) ** 2
    return math.sqrt(power) / abs(transfer(parameters, frequency))


# offset

def stage_offset_gain(parameters, index):
    """DC gain from an offset at stage `index`'s input to the last cascade node, pairs closed."""
    for first, last in sections(parameters):
        if first == index:
            return cascade_gain(parameters, 0.0, start=first)
        if last == index:
            pair = parameters.pair_at(first)
            feedback = 1 + pair_loop_gain(parameters, pair, 0.0)
            return stage_gain(parameters.stages[last], 0.0) / feedback * cascade_gain(parameters, 0.0, start=last + 1)
    raise ValueError(f"no stage {index + 1}")


def open_loop_offset(parameters):
    """DC of the last cascade node from every offset with the offset loop open, pairs closed."""
    total = sum(stage.offset * stage_offset_gain(parameters, index)
                for index, stage in enumerate(parameters.stages))
    if parameters.loop is not None:
        # the Gm's own offset is a current into stage 1's node
        total -= parameters.loop.gm * parameters.loop.offset * cascade_gain(parameters, 0.0, start=1) / parameters.stages[0].g
    return float(np.real(total))


def closed_loop_offset(parameters):
    """DC of the last cascade node with the offset loop closed."""
    return open_loop_offset(parameters) / (1 + float(np.real(offset_loop_gain(parameters, 0.0))))


def residual_offset(parameters):
    """Input-referred offset with the loop closed: the DC output over the gain at 100 MHz."""
    output = stage_gain(parameters.output, 0.0) * (closed_loop_offset(parameters) + parameters.output.offset)
    return float(np.real(output)) / abs(transfer(parameters, GAIN_FREQUENCY))


# loss-of-signal detector

TAP_STAGE = 4   # the detector senses stage 5's output
SAMPLES_PER_BIT = 256


@dataclass(frozen=True)
class DetectorAmplifier:
    gain: float        # DC, tap to the rectifier's inputs
    poles: tuple = ()  # Hz
    zeros: tuple = ()  # Hz, left half plane


def tap_gain(parameters, s, tap=TAP_STAGE):
    """Gain from the source to the output of stage `tap` (0-based), pairs closed, offset loop open."""
    gain = input_network(parameters, s)
    for first, last in sections(parameters):
        if last < tap:
            gain = gain * section_gain(parameters, first, last, s)
        elif first == tap:
            gain = gain * stage_gain(parameters.stages[tap], s)
            if last == first:
                return gain
            return gain / (1 + pair_loop_gain(parameters, parameters.pair_at(first), s))
        else:
            return gain * section_gain(parameters, first, last, s)
    raise ValueError(f"no stage {tap + 1}")


def assert_level_mvpp(parameters, trip_at_tap, tap=TAP_STAGE):
    """Input level (mVpp differential) of a detector that trips at a DC difference trip_at_tap (V) at the tap.

    The detector reads a DC difference V as NRZ data of amplitude V, so the level is twice the
    DC input that puts trip_at_tap on the tap.
    """
    if not trip_at_tap > 0:
        raise ValueError(f"trip voltage of {trip_at_tap:.4g} V at the tap is not positive")
    return 2e3 * trip_at_tap / abs(complex(tap_gain(parameters, 0.0, tap)))


def detector_gain(amplifier, s):
    gain = amplifier.gain + 0.0 * s
    for zero in amplifier.zeros:
        gain = gain * (1 + s / (2 * math.pi * zero))
    for pole in amplifier.poles:
        gain = gain / (1 + s / (2 * math.pi * pole))
    return gain


def data_reading(parameters, amplifier, bits=None, tap=TAP_STAGE, bit_time=UI):
    """Mean magnitude at the rectifier of periodic NRZ data over that of a DC difference of the same size.

    The rectifier's common source follows the larger input and its filter averages it, so a difference
    that passes through zero at every transition reads as its mean magnitude. The source to the tap and
    the detector's amplifier shape the pattern (PRBS7 unless bits are given) in steady state.
    """
    if bits is None:
        bits = prbs7(PERIOD_BITS)
    levels = np.repeat(2.0 * np.asarray(bits, dtype=float) - 1.0, SAMPLES_PER_BIT)
    frequency = np.fft.rfftfreq(len(levels), bit_time / SAMPLES_PER_BIT)
    s = 2j * math.pi * frequency
    path = tap_gain(parameters, s, tap) * detector_gain(amplifier, s)
    shaped = np.fft.irfft(np.fft.rfft(levels) * path / path[0], len(levels))
    return float(np.mean(np.abs(shaped)))


def data_assert_level_mvpp(parameters, amplifier, trip_at_tap, tap=TAP_STAGE):
    """Input level (mVpp differential) of NRZ data at which the detector trips, with its data reading."""
    return assert_level_mvpp(parameters, trip_at_tap, tap) / data_reading(parameters, amplifier, tap=tap)


# large signal

def dc_state(parameters):
    """Node voltages at zero input, linear, with the stage offsets and every loop closed."""
    cascade_nodes = []
    previous = 0.0
    # Solve for the last node first, then walk the chain with the loop's current known.
    last = closed_loop_offset(parameters)
    sense_current = 0.0
    if parameters.loop is not None:
        sense_current = parameters.loop.gm * (last + parameters.loop.offset)
    for first, end in sections(parameters):
        if first == end:
            stage = parameters.stages[first]
            injected = sense_current if first == 0 else 0.0
            node = (stage.gm * (previous + stage.offset) - injected) / stage.g
            cascade_nodes.append(node)
        else:
            a, b = parameters.stages[first], parameters.stages[end]
            pair = parameters.pair_at(first)
            # g_a va = gm_a (vin + os_a) - gm_f vb ; g_b vb = gm_b (va + os_b)
            matrix = np.array([[a.g, pair.gm], [-b.gm, b.g]])
            right = np.array([a.gm * (previous + a.offset), b.gm * b.offset])
            node_a, node_b = np.linalg.solve(matrix, right)
            cascade_nodes += [node_a, node_b]
            node = node_b
        previous = node
    output = parameters.output.gm * (previous + parameters.output.offset) / parameters.output.g
    return np.array(cascade_nodes), output, previous


def input_filtered(parameters, source, time_step):
    """The source through 50 ohm per side into the input capacitance, exact for a held sample."""
    tau = SOURCE_OHMS * parameters.input_capacitance
    if tau == 0:
        return source
    decay = math.exp(-time_step / tau)
    result = np.empty_like(source)
    level = source[..., 0]
    for index in range(source.shape[-1]):
        level = source[..., index] + (level - source[..., index]) * decay
        result[..., index] = level
    return result


# a switched-off limit is taken as this current, so tanh stays on its linear part
NO_LIMIT = 1e6


class Waveform:
    """The nonlinear node equations on plain floats, which is faster than numpy for a dozen nodes.

    The state holds every cascade node, the output node and the sense filter's voltage.
    """

    def __init__(self, parameters):
        every = parameters.stages + (parameters.output,)
        self.count = len(parameters.stages)
        self.gain = [stage.gm / min(stage.limit, NO_LIMIT) for stage in every]
        self.limit = [min(stage.limit, NO_LIMIT) / stage.c for stage in every]
        self.decay = [stage.g / stage.c for stage in every]
        self.offset = [stage.offset for stage in every]
        self.pairs = [(pair.stage, pair.gm / min(pair.limit, NO_LIMIT),
                       min(pair.limit, NO_LIMIT) / parameters.stages[pair.stage].c) for pair in parameters.pairs]
        loop = parameters.loop
        self.loop = None
        if loop is not None:
            self.loop = (loop.gm / parameters.stages[0].c, loop.offset, 2 * math.pi * loop.pole)

    def derivatives(self, source_node, state):
        count = self.count
        tanh = math.tanh
        result = [0.0] * (count + 2)
        previous = source_node
        for index in range(count + 1):
            node = state[index]
            result[index] = (self.limit[index] * tanh(self.gain[index] * (previous + self.offset[index]))
                             - self.decay[index] * node)
            previous = node
        for index, gain, limit in self.pairs:
            result[index] -= limit * tanh(gain * state[index + 1])
        if self.loop is not None:
            gm, offset, rate = self.loop
            result[0] -= gm * (state[count + 1] + offset)
            result[count + 1] = rate * (state[count - 1] - state[count + 1])
        return result

    def run(self, driven, start, time_step):
        state = list(start)
        output = self.count
        half = time_step / 2
        sixth = time_step / 6
        size = len(state)
        result = np.empty(len(driven))
        for sample, value in enumerate(driven.tolist()):
            k1 = self.derivatives(value, state)
            k2 = self.derivatives(value, [state[i] + half * k1[i] for i in range(size)])
            k3 = self.derivatives(value, [state[i] + half * k2[i] for i in range(size)])
            k4 = self.derivatives(value, [state[i] + time_step * k3[i] for i in range(size)])
            state = [state[i] + sixth * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]) for i in range(size)]
            result[sample] = state[output]
        return result


def simulate(parameters, source, time_step):
    """Differential output for a differential source sampled every time_step, from the zero-input state.

    Classic fourth-order Runge-Kutta on the node equations with the source held over each step.
    The step must stay well below the fastest node time constant C/g. A source of shape
    (runs, samples) runs each record in turn.
    """
    fastest = min(stage.c / stage.g for stage in parameters.stages + (parameters.output,))
    if time_step > fastest / 2:
        raise ValueError(f"time step {time_step:.3g} s is too long for a node time constant of {fastest:.3g} s")
    source = np.asarray(source, dtype=float)
    records = np.atleast_2d(source)
    driven = input_filtered(parameters, records, time_step)

    equations = Waveform(parameters)
    nodes, output, sensed = dc_state(parameters)
    start = list(nodes) + [output, sensed if parameters.loop is not None else 0.0]
    result = np.array([equations.run(record, start, time_step) for record in driven])
    return result.reshape(source.shape)


# parameter file

STAGE_KEYS = ("gm", "g", "c", "limit", "noise", "offset")
POSITIVE_KEYS = ("gm", "g", "c", "limit")


def number(record, key, where, positive):
    if key not in record:
        raise ValueError(f"{where}: no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {key} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {key} is not finite")
    if positive and value <= 0:
        raise ValueError(f"{where}: {key} must be positive")
    return float(value)


def read_stage(record, where):
    if not isinstance(record, dict):
        raise ValueError(f"{where} is not a table")
    values = {key: number(record, key, where, key in POSITIVE_KEYS) for key in STAGE_KEYS}
    if values["noise"] < 0:
        raise ValueError(f"{where}: noise must not be negative")
    return Stage(**values)


def from_dict(data):
    if not isinstance(data, dict):
        raise ValueError("the parameters are not a table")
    stages = data.get("stages")
    if not isinstance(stages, list) or not stages:
        raise ValueError("no stages")
    stages = tuple(read_stage(record, f"stage {index + 1}") for index, record in enumerate(stages))
    output = read_stage(data.get("output"), "output")

    pairs = []
    for index, record in enumerate(data.get("pairs", [])):
        where = f"pair {index + 1}"
        if not isinstance(record, dict):
            raise ValueError(f"{where} is not a table")
        stage = record.get("stage")
        if isinstance(stage, bool) or not isinstance(stage, int) or not 1 <= stage < len(stages):
            raise ValueError(f"{where}: stage must be a stage number with a stage after it")
        pairs.append(FeedbackPair(stage=stage - 1, gm=number(record, "gm", where, True),
                                  limit=number(record, "limit", where, True)))

    loop = None
    if data.get("loop") is not None:
        record = data["loop"]
        if not isinstance(record, dict):
            raise ValueError("loop is not a table")
        loop = OffsetLoop(gm=number(record, "gm", "loop", True), pole=number(record, "pole", "loop", True),
                          offset=number(record, "offset", "loop", False))

    return Parameters(
        stages=stages, output=output, pairs=tuple(pairs), loop=loop,
        input_capacitance=number(data, "input_capacitance", "parameters", False),
        noise_frequency=number(data, "noise_frequency", "parameters", True),
        corner=str(data.get("corner", "")),
    )


def to_dict(parameters):
    def stage(item):
        return {key: getattr(item, key) for key in STAGE_KEYS}
    return {
        "corner": parameters.corner,
        "input_capacitance": parameters.input_capacitance,
        "noise_frequency": parameters.noise_frequency,
        "stages": [stage(item) for item in parameters.stages],
        "pairs": [{"stage": pair.stage + 1, "gm": pair.gm, "limit": pair.limit} for pair in parameters.pairs],
        "output": stage(parameters.output),
        "loop": None if parameters.loop is None else {"gm": parameters.loop.gm, "pole": parameters.loop.pole,
                                                      "offset": parameters.loop.offset},
    }


def read_parameters(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    try:
        return from_dict(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        json.dump(to_dict(parameters), handle, indent=1)
        handle.write("\n")


def main(argv=None):
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m fustap.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        parameters = read_parameters(argv[0])
        lower, upper = band_edges(parameters)
    except ValueError as error:
        print(f"fustap.model: {error}", file=sys.stderr)
        return 1
    if lower is None or upper is None:
        print("fustap.model: the response does not cross -3 dB on both sides", file=sys.stderr)
        return 1
    print(f"gain_db = {gain_db(parameters):.4f}")
    print(f"bandwidth_ghz = {upper / 1e9:.5f}")
    print(f"lower_cutoff_mhz = {lower / 1e6:.5f}")
    print(f"peaking_db = {peaking_db(parameters):.4f}")
    print(f"input_noise_nv = {input_noise(parameters) * 1e9:.4f}")
    print(f"offset_mv = {residual_offset(parameters) * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
