"""Sweep of the tapered cascade over N, h, current density, Vdrop, feedback loop gain and reference law."""

import argparse
import math
import sys

import numpy as np

from fustap import devices

# grid
STAGE_COUNTS = (4, 5, 6, 7)
TAPERS = np.round(np.arange(1.2, 2.5001, 0.1), 2)
DENSITIES = np.round(np.arange(8.0, 24.001, 0.5), 1) * 1e-6
VDROPS = np.round(np.arange(0.20, 0.3201, 0.01), 3)
LOOP_GAINS = np.array([0.0, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8])
LAWS = {"t04_rsil": 0.4, "ptat_rsil": 1.0, "fixed_rsil": 0.0}
CHUNK = 8192

# circuit around the cascade
VDD_LOW = 1.08
INPUT_COMMON_MODE_LOW = VDD_LOW - 0.30
SOURCE_RESISTANCE = 50.0
NEUTRALISATION_RATIO = 0.95
TAIL_UNIT = 25e-6
OFFSET_GM_TAIL = 150e-6
CML_INPUT_WIDTH_UM = 28.0
CML_TAIL = 0.625e-3
CML_LOAD = 391.0
OUTPUT_LOAD = 40e-15
SENSE_FILTER = 8e-15

# stages 2 to N run at 1 / 1.4 of stage 1's current density, and the last stage at 1.4 times
# the taper's current, because it drives the output stage's fixed input
LATER_WIDTH = 1.4
LAST_CURRENT = 1.4

# feedback tails sit on vbf, 17.5 uA per tail unit at tt, with 3 um of each feedback device per unit
FEEDBACK_UNIT = 17.5e-6
FEEDBACK_DENSITY = FEEDBACK_UNIT / (2.0 * 3.0)

# wire-load estimate per side, to ground and from p to n
INPUT_WIRE = (8e-15, 0.6e-15)
FIRST_WIRE = (7e-15, 1.5e-15)
STAGE_WIRE = (5e-15, 1e-15)
LAST_WIRE = (7e-15, 1e-15)
OUTPUT_WIRE = (10e-15, 1e-15)
STRAP_WIRE = 1e-15
GATE_DRAIN_WIRE = 0.2e-15

# targets: kind, limit and the scale of a miss
# headroom is judged against zero, so its misses are taken over 0.1 V, about a tail finger's VDSAT
CIN_TARGET = 85e-15
HEADROOM_SCALE = 0.1
TARGETS = {
    "bandwidth_ss_hot": ("min", 2.0e9, 2.0e9),
    "gain_ss_cold_rlow": ("min", 32.0, 32.0),
    "gain_ss_hot": ("min", 32.0, 32.0),
    "noise_ss_hot": ("max", 3.6e-9, 3.6e-9),
    "gm1_ss_hot": ("min", 6e-3, 6e-3),
    "headroom_ss_cold_rlow": ("min", 0.0, HEADROOM_SCALE),
    "headroom_ss_hot": ("min", 0.0, HEADROOM_SCALE),
    "peaking": ("max", 0.5, 0.5),
    "current_tt": ("max", 7.5e-3, 7.5e-3),
}
NOISE_FREQUENCY = 1e9
FREQUENCIES = np.geomspace(1e7, 4e10, 241)


# chain of sections

def shrinkage(stage_count):
    """Bandwidth of N equal first-order stages over the bandwidth of one."""
    return math.sqrt(2.0 ** (1.0 / stage_count) - 1.0)


def first_order(omega, tau):
    return 1.0 / (1.0 + (omega * tau) ** 2)


def feedback_pair(omega, tau_a, tau_b, loop_gain):
    real = 1.0 + loop_gain - omega ** 2 * tau_a * tau_b
    imaginary = omega * (tau_a + tau_b)
    return (1.0 + loop_gain) ** 2 / (real ** 2 + imaginary ** 2)


class Chain:
    """Sections normalised to unity at DC: ("single", tau) or ("pair", tau_a, tau_b, T)."""

    def __init__(self, sections):
        self.sections = sections
        self._scan = None

    def magnitude2(self, frequency):
        omega = 2.0 * np.pi * frequency
        result = 1.0
        for kind, *values in self.sections:
            section = first_order if kind == "single" else feedback_pair
            result = result * section(omega, *values)
        return result

    def scan(self):
        if self._scan is None:
            columns = Chain([(kind, *[np.asarray(value)[..., None] for value in values])
                             for kind, *values in self.sections])
            self._scan = columns.magnitude2(FREQUENCIES)
        return self._scan

    def bandwidth(self, iterations=40):
        below = self.scan() < 0.5
        index = np.where(below.any(axis=-1), below.argmax(axis=-1), len(FREQUENCIES) - 1)
        high = np.log(FREQUENCIES[index])
        low = np.log(FREQUENCIES[np.maximum(index - 1, 0)])
        for _ in range(iterations):
            middle = 0.5 * (low + high)
            falling = self.magnitude2(np.exp(middle)) < 0.5
            high = np.where(falling, middle, high)
            low = np.where(falling, low, middle)
        return np.exp(0.5 * (low + high))

    def peaking_db(self):
        return 10.0 * np.log10(np.maximum(self.scan().max(axis=-1), 1.0))


# stage equations

def reference_ratio(data, corner, exponent):
    """Tail current at a corner over its tt value for a reference voltage following T^exponent over rsil."""
    temperature = devices.temperature_k(data, corner) / devices.temperature_k(data, "tt")
    return temperature ** np.asarray(exponent, dtype=float) / devices.rsil(data, corner)["factor"]


def feedback_ratio(data, corner):
    """vbf current over vbn current at a corner, against tt: the square of rsil over rppd."""
    return (devices.rsil(data, corner)["factor"] / devices.rppd(data, corner)["factor"]) ** 2


def vdrop_at(data, corner, vdrop, exponent):
    # the rsil corner cancels between the reference and the loads
    temperature = devices.temperature_k(data, corner) / devices.temperature_k(data, "tt")
    return vdrop * temperature ** np.asarray(exponent, dtype=float)


def intrinsic_gain(gm, gds, density, vdrop):
    return gm / (density / vdrop + gds)


def stage_gain(gm, conductance):
    return gm / conductance


def stage_input_capacitance(cgg, cgd, gain, neutralisation):
    # Cgs + Cgb + Cgd*(1 + A) + Cn*(1 - A), with Cgs + Cgb = Cgg - Cgd
    return cgg + gain * cgd + neutralisation * (1.0 - gain)


def wire_load(ground, coupling):
    # p-n coupling counts twice in differential mode
    return ground + 2.0 * coupling


def input_capacitance(cgg, cgd, gain, neutralisation, wire=wire_load(*INPUT_WIRE),
                      gate_drain=GATE_DRAIN_WIRE):
    return (stage_input_capacitance(cgg, cgd, gain, neutralisation) + wire
            + gate_drain * (1.0 + gain))


def output_miller(cgd, gain):
    return cgd / gain


def neutralisation_load(neutralisation, gain):
    return neutralisation * (1.0 - 1.0 / gain)


def drawn_neutralisation(cgd, across, cap_wcs):
    """cap_cmim (tt value) that with the Cgd across it reaches NEUTRALISATION_RATIO of Cgd at cap wcs."""
    return (NEUTRALISATION_RATIO * cgd - across) / cap_wcs


def cap_wcs_factor(data):
    corner = next(name for name, setting in devices.CORNERS.items() if setting["cap"] == "cap_wcs")
    return devices.cmim_factor(data, corner)


def load_resistance(vdrop, tail, extra):
    return 2.0 * vdrop / (tail + extra)


def body_capacitance(data, corner, resistance_tt):
    rsil = devices.rsil(data, corner)
    return rsil["body_f"] / devices.rsil(data, "tt")["r_ohm"] * resistance_tt


def thermal_noise(temperature, resistance):
    return 4.0 * devices.BOLTZMANN * temperature / resistance


def tail_margins(vdrop, stage_drop, vgs_first, vgs_stages, vgs_feedback, vgs_output, vgs_offset,
                 vdsat, vdsat_feedback):
    """VDS - VDSAT of the tails, stage 1 under the low input common mode, the rest under vdd less a drop.

    The stages after the first hang under the largest drop of the stages before them (stage_drop),
    the feedback pairs, the output stage and the offset Gm under outputs that carry no feedback
    current (vdrop). The feedback devices are taken at 1 um fingers, which need more VGS at the
    same current density.
    """
    gate = VDD_LOW - vdrop
    return {
        "stage_1": INPUT_COMMON_MODE_LOW - vgs_first - vdsat,
        "stages": VDD_LOW - stage_drop - vgs_stages - vdsat,
        "feedback": gate - vgs_feedback - vdsat_feedback,
        "output_stage": gate - vgs_output - vdsat,
        "offset_gm": gate - vgs_offset - vdsat,
    }


def headroom(margins):
    return np.min(np.broadcast_arrays(*margins.values()), axis=0)


def feedback_pairs(stage_count):
    return [(a, a + 1) for a in range(2, stage_count, 2)]


def stage_wires(stage_count):
    """Wire load per side on the output of each stage."""
    pair_outputs = {b for _, b in feedback_pairs(stage_count)}
    wires = []
    for stage in range(1, stage_count + 1):
        if stage == 1:
            wire = wire_load(*FIRST_WIRE)
        elif stage == stage_count:
            # sense line of the offset loop
            wire = wire_load(*LAST_WIRE) + STRAP_WIRE
        else:
            wire = wire_load(*STAGE_WIRE)
        if stage in pair_outputs:
            wire = wire + STRAP_WIRE
        wires.append(wire)
    return wires


# sizing at tt

def first_stage_width(data, density, vdrop, exponent, low=0.5, high=2000.0):
    """Largest W1 (um) whose input capacitance at ff_cold stays within the target."""
    k = reference_ratio(data, "ff_cold", exponent)
    ff = devices.nmos_at_density(data, "ff_cold", density * k)
    cgd_tt = devices.nmos_at_density(data, "tt", density)["cgd"]
    resistance_factor = devices.rsil(data, "ff_cold")["factor"]
    cmim = devices.cmim_factor(data, "ff_cold")
    cap_wcs = cap_wcs_factor(data)

    def capacitance(width):
        resistance = load_resistance(vdrop, 2.0 * density * width, OFFSET_GM_TAIL) * resistance_factor
        gain = stage_gain(ff["gm"] * width, 1.0 / resistance + ff["gds"] * width)
        neutralisation = drawn_neutralisation(cgd_tt * width, 0.0, cap_wcs) * cmim
        return input_capacitance(ff["cgg"] * width, ff["cgd"] * width, gain, neutralisation)

    low = np.full(np.shape(density), np.log(low))
    high = np.full(np.shape(density), np.log(high))
    for _ in range(50):
        middle = 0.5 * (low + high)
        fits = capacitance(np.exp(middle)) <= CIN_TARGET
        low = np.where(fits, middle, low)
        high = np.where(fits, high, middle)
    return np.exp(low)


def size(data, stage_count, taper, density, vdrop, loop_gain, exponent):
    later_density = density / LATER_WIDTH
    first = devices.nmos_at_density(data, "tt", density)
    later = devices.nmos_at_density(data, "tt", later_density)
    feedback = devices.nmos_at_density(data, "tt", FEEDBACK_DENSITY)
    width_1 = first_stage_width(data, density, vdrop, exponent)

    # tails tapered by h from stage 1
    tail = [2.0 * density * width_1 / taper ** index for index in range(stage_count)]
    tail[-1] = tail[-1] * LAST_CURRENT
    width = [width_1] + [tail[i] / (2.0 * later_density) for i in range(1, stage_count)]

    # feedback width for T at tt, from T = gf W_f A_b / (W_a (d/Vdrop + gds) + W_f (d_f/Vdrop + gds_f))
    gain_later = intrinsic_gain(later["gm"], later["gds"], later_density, vdrop)
    room = feedback["gm"] * gain_later - loop_gain * (FEEDBACK_DENSITY / vdrop + feedback["gds"])
    feedback_width = [np.zeros_like(width_1) for _ in range(stage_count)]
    for a, _ in feedback_pairs(stage_count):
        feedback_width[a - 1] = (loop_gain * width[a - 1] * (later_density / vdrop + later["gds"])
                                 / room)
    feedback_tail = [2.0 * FEEDBACK_DENSITY * value for value in feedback_width]
    extra = [np.full_like(width_1, OFFSET_GM_TAIL)] + feedback_tail[1:]
    resistance = [load_resistance(vdrop, tail[i], extra[i]) for i in range(stage_count)]

    # the feedback device of pair (a, b) sits across the input and in-phase output of stage b
    across = [np.zeros_like(width_1) for _ in range(stage_count)]
    for a, b in feedback_pairs(stage_count):
        across[b - 1] = feedback_width[a - 1]
    cap_wcs = cap_wcs_factor(data)
    neutralisation = [drawn_neutralisation((first if i == 0 else later)["cgd"] * width[i],
                                           feedback["cgd"] * across[i], cap_wcs)
                      for i in range(stage_count)]

    return {
        "density": density, "later_density": later_density, "width": width, "tail": tail,
        "feedback_tail": feedback_tail, "feedback_width": feedback_width, "across": across,
        "resistance": resistance, "neutralisation": neutralisation,
        "current": sum(tail) + sum(feedback_tail),
        "valid": room > 0.0,
    }


# one corner

def analyse(data, corner, design, stage_count, vdrop, exponent):
    k = reference_ratio(data, corner, exponent)
    vbf = feedback_ratio(data, corner)
    first = devices.nmos_at_density(data, corner, design["density"] * k)
    later = devices.nmos_at_density(data, corner, design["later_density"] * k)
    feedback = devices.nmos_at_density(data, corner, FEEDBACK_DENSITY * k * vbf)
    device = [first] + [later] * (stage_count - 1)
    resistance_factor = devices.rsil(data, corner)["factor"]
    cmim = devices.cmim_factor(data, corner)
    temperature = devices.temperature_k(data, corner)
    width = design["width"]
    feedback_width = design["feedback_width"]
    resistance = [value * resistance_factor for value in design["resistance"]]
    stages = range(stage_count)
    pairs = feedback_pairs(stage_count)
    wires = stage_wires(stage_count)

    # gains
    gm = [device[i]["gm"] * width[i] for i in stages]
    conductance = [1.0 / resistance[i] + device[i]["gds"] * width[i]
                   + feedback["gds"] * feedback_width[i] for i in stages]
    gain = [stage_gain(gm[i], conductance[i]) for i in stages]
    loop_gain = {a: feedback["gm"] * feedback_width[a - 1] / conductance[a - 1] * gain[b - 1]
                 for a, b in pairs}

    # output stage, at its own current density
    cml = devices.nmos_at_density(data, corner, CML_TAIL / (2.0 * CML_INPUT_WIDTH_UM) * k)
    cml_conductance = 1.0 / (CML_LOAD * resistance_factor) + cml["gds"] * CML_INPUT_WIDTH_UM
    cml_gain = stage_gain(cml["gm"] * CML_INPUT_WIDTH_UM, cml_conductance)
    cml_node = (cml["cdd"] * CML_INPUT_WIDTH_UM
                + output_miller(cml["cgd"] * CML_INPUT_WIDTH_UM, cml_gain)
                + wire_load(*OUTPUT_WIRE) + OUTPUT_LOAD + body_capacitance(data, corner, CML_LOAD))

    dc_gain = (np.prod(gain, axis=0) * cml_gain
               / np.prod([1.0 + loop_gain[a] for a, _ in pairs], axis=0))

    # offset Gm drains on the stage 1 outputs
    offset_gm = devices.at_current(data, corner, "offset_gm", OFFSET_GM_TAIL / 2.0 * k)

    # node capacitance per side, a feedback device's Cgd counted with the neutralisation
    neutralisation = [design["neutralisation"][i] * cmim + feedback["cgd"] * design["across"][i]
                      for i in stages]
    capacitance = []
    for i in stages:
        node = (device[i]["cdd"] * width[i] + output_miller(device[i]["cgd"] * width[i], gain[i])
                + neutralisation_load(neutralisation[i], gain[i])
                + (feedback["cdd"] - feedback["cgd"]) * feedback_width[i]
                + wires[i] + body_capacitance(data, corner, design["resistance"][i]))
        if i + 1 < stage_count:
            node = node + stage_input_capacitance(device[i + 1]["cgg"] * width[i + 1],
                                                  device[i + 1]["cgd"] * width[i + 1],
                                                  gain[i + 1], neutralisation[i + 1])
        else:
            node = node + SENSE_FILTER + stage_input_capacitance(
                cml["cgg"] * CML_INPUT_WIDTH_UM, cml["cgd"] * CML_INPUT_WIDTH_UM, cml_gain, 0.0)
        if i == 0:
            node = node + offset_gm["cdd"] + GATE_DRAIN_WIRE * (1.0 + 1.0 / gain[0])
        node = node + (feedback["cgg"] - feedback["cgd"]) * design["across"][i]
        capacitance.append(node)
    tau = [capacitance[i] / conductance[i] for i in stages]

    # chain from the source to the output pins
    cin = input_capacitance(first["cgg"] * width[0], first["cgd"] * width[0], gain[0],
                            neutralisation[0])
    sections = [("single", SOURCE_RESISTANCE * cin), ("single", tau[0])]
    for a, b in pairs:
        sections.append(("pair", tau[a - 1], tau[b - 1], loop_gain[a]))
    if stage_count % 2 == 0:
        sections.append(("single", tau[-1]))
    sections.append(("single", cml_node / cml_conductance))
    chain = Chain(sections)

    # differential input noise
    first_noise = (first["sid"] * width[0] + thermal_noise(temperature, resistance[0])
                   + offset_gm["sid"])
    second_noise = (later["sid"] * width[1] + feedback["sid"] * feedback_width[1]
                    + thermal_noise(temperature, resistance[1]))
    first_gain = gain[0] ** 2 * first_order(2.0 * np.pi * NOISE_FREQUENCY, tau[0])
    noise = np.sqrt(2.0 * first_noise / gm[0] ** 2 + 2.0 * second_noise / (gm[1] ** 2 * first_gain))

    # drops, the feedback current rising on vbf against the rest
    drop = vdrop_at(data, corner, vdrop, exponent)
    main = [design["tail"][i] + (OFFSET_GM_TAIL if i == 0 else 0.0) for i in stages]
    feedback_tail = design["feedback_tail"]
    drops = [drop * (main[i] + feedback_tail[i] * vbf) / (main[i] + feedback_tail[i]) for i in stages]

    # tail headroom, every tail at its finger ratio
    # the offset Gm tails' 12 um fingers carry 3/4 of a unit, so they share the unit finger's VDSAT
    narrow = devices.at_current(data, corner, "narrow", FEEDBACK_DENSITY * k * vbf)
    vdsat = devices.at_current(data, corner, "tail", TAIL_UNIT * k)["vdsat"]
    vdsat_feedback = devices.at_current(data, corner, "tail", FEEDBACK_UNIT * k * vbf)["vdsat"]
    margins = tail_margins(drop, np.max(drops[:-1], axis=0), first["vgs"], later["vgs"],
                           narrow["vgs"], cml["vgs"], offset_gm["vgs"], vdsat, vdsat_feedback)

    return {
        "gain_db": 20.0 * np.log10(dc_gain),
        "chain": chain,
        "cin": cin,
        "noise": noise,
        "gm1": gm[0],
        "margins": margins,
        "headroom": headroom(margins),
        "stage_gain": gain,
        "loop_gain": loop_gain,
        "capacitance": capacitance,
        "conductance": conductance,
        "tau": tau,
    }


# whole sweep

def evaluate(data, stage_count, taper, density, vdrop, loop_gain, exponent):
    design = size(data, stage_count, taper, density, vdrop, loop_gain, exponent)
    corner = {name: analyse(data, name, design, stage_count, vdrop, exponent)
              for name in devices.CORNERS}
    with np.errstate(invalid="ignore"):
        peaking = np.max([corner[name]["chain"].peaking_db() for name in corner], axis=0)
    tt = devices.nmos_at_density(data, "tt", density)
    return {
        "gain_ss_cold_rlow": corner["ss_cold_rlow"]["gain_db"],
        "gain_ss_hot": corner["ss_hot"]["gain_db"],
        "gain_ff_cold": corner["ff_cold"]["gain_db"],
        "bandwidth_tt": corner["tt"]["chain"].bandwidth(),
        "bandwidth_ss_hot": corner["ss_hot"]["chain"].bandwidth(),
        "cin_ff_cold": corner["ff_cold"]["cin"],
        "noise_ss_hot": corner["ss_hot"]["noise"],
        "gm1_ss_hot": corner["ss_hot"]["gm1"],
        "headroom_ss_cold_rlow": corner["ss_cold_rlow"]["headroom"],
        "headroom_ss_hot": corner["ss_hot"]["headroom"],
        "current_tt": design["current"],
        "gm_over_id": tt["gm"] / density,
        "peaking": peaking,
        "valid": design["valid"],
    }


def shortfall(table):
    """Sum of the misses against every target, each over its scale, zero where all are met."""
    total = np.zeros_like(table["current_tt"])
    for name, (kind, limit, scale) in TARGETS.items():
        value = table[name]
        miss = (limit - value) / scale if kind == "min" else (value - limit) / scale
        total = total + np.maximum(miss, 0.0)
    return np.where(table["valid"] & np.isfinite(total), total, np.inf)


def missed_targets(table, index):
    missed = []
    for name, (kind, limit, _) in TARGETS.items():
        value = table[name][index]
        if (kind == "min" and value < limit) or (kind == "max" and value > limit):
            missed.append(name)
    return missed


def grid(stage_count):
    axes = np.meshgrid(TAPERS, DENSITIES, VDROPS, LOOP_GAINS, list(LAWS.values()), indexing="ij")
    taper, density, vdrop, loop_gain, exponent = (axis.ravel() for axis in axes)
    return {"stages": np.full(taper.shape, stage_count), "taper": taper, "density": density,
            "vdrop": vdrop, "loop_gain": loop_gain, "exponent": exponent}


def sweep(data):
    parts = []
    for stage_count in STAGE_COUNTS:
        points = grid(stage_count)
        # chunks keep each frequency scan to a few tens of megabytes
        for start in range(0, len(points["taper"]), CHUNK):
            chunk = {name: values[start:start + CHUNK] for name, values in points.items()}
            with np.errstate(invalid="ignore", divide="ignore"):
                part = evaluate(data, stage_count, chunk["taper"], chunk["density"],
                                chunk["vdrop"], chunk["loop_gain"], chunk["exponent"])
            part.update(chunk)
            parts.append(part)
    table = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
    table["shortfall"] = shortfall(table)
    return table


def choose(table, among):
    """Most ss_hot bandwidth among passing points (ties on 10 MHz go to less current)."""
    passing = among & (table["shortfall"] == 0.0)
    if passing.any():
        candidates = np.flatnonzero(passing)
        bandwidth = np.round(table["bandwidth_ss_hot"][candidates] / 1e7)
        order = np.lexsort((table["current_tt"][candidates], -bandwidth))
        return int(candidates[order[0]])
    candidates = np.flatnonzero(among)
    return int(candidates[np.argmin(table["shortfall"][candidates])])


def evaluate_point(data, chosen):
    """Sweep figures of one point, as sweep() gives them."""
    arrays = {name: np.array([value], dtype=float) for name, value in chosen.items()
              if name != "stage_count"}
    with np.errstate(invalid="ignore", divide="ignore"):
        table = evaluate(data, chosen["stage_count"], arrays["taper"], arrays["density"],
                         arrays["vdrop"], arrays["loop_gain"], arrays["exponent"])
    table.update({name: value for name, value in arrays.items()},
                 stages=np.array([chosen["stage_count"]]))
    table["shortfall"] = shortfall(table)
    return table


# report

def law_name(exponent):
    return next(name for name, value in LAWS.items() if math.isclose(value, float(exponent)))


def point(table, index):
    return {"stage_count": int(table["stages"][index]),
            "taper": float(table["taper"][index]),
            "density": float(table["density"][index]),
            "vdrop": float(table["vdrop"][index]),
            "loop_gain": float(table["loop_gain"][index]),
            "exponent": float(table["exponent"][index])}


ROWS = (
    ("N", "stages", "{:.0f}", 1),
    ("h", "taper", "{:.1f}", 1),
    ("stage 1 current density at tt (uA/um)", "density", "{:.1f}", 1e6),
    ("stage 1 gm/Id at tt (1/V)", "gm_over_id", "{:.1f}", 1),
    ("Vdrop at tt (V)", "vdrop", "{:.2f}", 1),
    ("feedback loop gain T at tt", "loop_gain", "{:.1f}", 1),
    ("reference law", "exponent", None, 1),
    ("gain at ss_cold_rlow (dB)", "gain_ss_cold_rlow", "{:.1f}", 1),
    ("gain at ss_hot (dB)", "gain_ss_hot", "{:.1f}", 1),
    ("gain at ff_cold, not judged (dB)", "gain_ff_cold", "{:.1f}", 1),
    ("bandwidth at tt (GHz)", "bandwidth_tt", "{:.2f}", 1e-9),
    ("bandwidth at ss_hot (GHz)", "bandwidth_ss_hot", "{:.2f}", 1e-9),
    ("input capacitance at ff_cold (fF)", "cin_ff_cold", "{:.1f}", 1e15),
    ("input noise at ss_hot, 1 GHz (nV/rtHz)", "noise_ss_hot", "{:.2f}", 1e9),
    ("gm1 at ss_hot (mS)", "gm1_ss_hot", "{:.2f}", 1e3),
    ("least VDS - VDSAT at ss_cold_rlow (mV)", "headroom_ss_cold_rlow", "{:.0f}", 1e3),
    ("least VDS - VDSAT at ss_hot (mV)", "headroom_ss_hot", "{:.0f}", 1e3),
    ("cascade current at tt (mA)", "current_tt", "{:.2f}", 1e3),
    ("worst peaking over corners (dB)", "peaking", "{:.2f}", 1),
)


def cell(table, index, key, form, scale):
    if form is None:
        return law_name(table[key][index])
    return form.format(table[key][index] * scale)


def comparison(columns):
    """columns: (label, table, index) for each column of the report."""
    lines = [f"{'':42s}" + "".join(f"{label:>14s}" for label, _, _ in columns)]
    for label, key, form, scale in ROWS:
        lines.append(f"{label:42s}" + "".join(f"{cell(table, index, key, form, scale):>14s}"
                                              for _, table, index in columns))
    for label, table, index in columns:
        missed = missed_targets(table, index)
        verdict = "meets every target" if not missed else "misses " + ", ".join(missed)
        lines.append(f"{label}: {verdict} (shortfall score {table['shortfall'][index]:.3f})")
    return "\n".join(lines)


def fingers(width_um):
    finger = 2.0 if width_um >= 16.0 else 1.0
    count = max(1, int(round(width_um / finger)))
    return f"{count} x {finger:.0f} um"


def sizes(data, chosen):
    arrays = {name: np.array([value]) for name, value in chosen.items() if name != "stage_count"}
    stage_count = chosen["stage_count"]
    design = size(data, stage_count, arrays["taper"], arrays["density"], arrays["vdrop"],
                  arrays["loop_gain"], arrays["exponent"])

    lines = [f"current density {design['density'][0] * 1e6:.2f} uA/um per device at tt in stage 1, "
             f"{design['later_density'][0] * 1e6:.2f} uA/um after it, "
             f"{FEEDBACK_DENSITY * 1e6:.2f} uA/um in the feedback pairs",
             f"tails in {TAIL_UNIT * 1e6:.0f} uA fingers of {devices.TAIL['w_um']:.0f} um x "
             f"{devices.TAIL['l_um']} um, feedback tails in {FEEDBACK_UNIT * 1e6:.1f} uA fingers on vbf",
             f"{'stage':>5s}{'W (um)':>9s}{'fingers':>12s}{'tail (uA)':>11s}{'tail fingers':>14s}"
             f"{'R (ohm)':>9s}{'rsil 0.5 um x':>15s}{'Gf W (um)':>11s}{'Gf tail (uA)':>14s}"
             f"{'Cn (fF)':>9s}{'cmim side (um)':>16s}"]
    for i in range(stage_count):
        width = design["width"][i][0]
        tail = design["tail"][i][0]
        resistance = design["resistance"][i][0]
        feedback_width = design["feedback_width"][i][0]
        feedback = (f"{feedback_width:11.2f}{design['feedback_tail'][i][0] * 1e6:14.0f}"
                    if feedback_width > 0 else f"{'-':>11s}{'-':>14s}")
        neutralisation = design["neutralisation"][i][0]
        lines.append(f"{i + 1:5d}{width:9.2f}{fingers(width):>12s}{tail * 1e6:11.0f}"
                     f"{tail / TAIL_UNIT:14.1f}{resistance:9.1f}"
                     f"{devices.rsil_length_um(data, 'tt', resistance):12.2f} um{feedback}"
                     f"{neutralisation * 1e15:9.1f}{devices.cmim_side_um(data, 'tt', neutralisation):16.2f}")
    lines.append(f"stage 1 load also carries {OFFSET_GM_TAIL / 2e-6:.0f} uA of offset Gm current per side")
    return "\n".join(lines)


def margins(data, chosen):
    arrays = {name: np.array([value]) for name, value in chosen.items() if name != "stage_count"}
    stage_count = chosen["stage_count"]
    design = size(data, stage_count, arrays["taper"], arrays["density"], arrays["vdrop"],
                  arrays["loop_gain"], arrays["exponent"])
    lines = []
    for corner in ("ss_cold_rlow", "ss_hot"):
        result = analyse(data, corner, design, stage_count, arrays["vdrop"], arrays["exponent"])
        values = ", ".join(f"{name.replace('_', ' ')} {value[0] * 1e3:.0f} mV"
                           for name, value in result["margins"].items())
        lines.append(f"VDS - VDSAT at {corner}: {values}")
    return "\n".join(lines)


SURFACE_TARGETS = ("gain_ss_cold_rlow", "gain_ss_hot", "headroom_ss_cold_rlow", "headroom_ss_hot",
                   "peaking", "current_tt")


def plot(table, path, chosen=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    usable = table["valid"].copy()
    for name in SURFACE_TARGETS:
        kind, limit, _ = TARGETS[name]
        usable &= table[name] >= limit if kind == "min" else table[name] <= limit

    surface = np.full((len(STAGE_COUNTS), len(TAPERS)), np.nan)
    for row, stage_count in enumerate(STAGE_COUNTS):
        for column, taper in enumerate(TAPERS):
            selected = usable & (table["stages"] == stage_count) & np.isclose(table["taper"], taper)
            if selected.any():
                surface[row, column] = table["bandwidth_ss_hot"][selected].max() / 1e9

    figure, axes = plt.subplots(figsize=(7.0, 3.2), dpi=90)
    axes.set_facecolor("0.85")
    image = axes.imshow(surface, origin="lower", aspect="auto", cmap="viridis",
                        extent=(TAPERS[0] - 0.05, TAPERS[-1] + 0.05,
                                STAGE_COUNTS[0] - 0.5, STAGE_COUNTS[-1] + 0.5))
    middle = np.nanmean(surface) if np.isfinite(surface).any() else 0.0
    for row, stage_count in enumerate(STAGE_COUNTS):
        for column, taper in enumerate(TAPERS):
            value = surface[row, column]
            text = "-" if np.isnan(value) else f"{value:.2f}"
            color = "black" if np.isnan(value) or value >= middle else "white"
            axes.text(taper, stage_count, text, ha="center", va="center", fontsize=6, color=color)
    if chosen is not None:
        axes.plot(table["taper"][chosen], table["stages"][chosen], "s", markersize=16,
                  markerfacecolor="none", markeredgecolor="red")
    axes.set_xlabel("taper h")
    axes.set_ylabel("stages N")
    axes.set_yticks(STAGE_COUNTS)
    axes.set_title("best ss_hot bandwidth (GHz) with 32 dB and every tail in saturation at\n"
                   "ss_cold_rlow and ss_hot, peaking at most 0.5 dB, cascade at most 7.5 mA "
                   "(red: chosen point)", fontsize=8)
    figure.colorbar(image, ax=axes, label="GHz")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def named_point(values):
    """A point from N, h, density (uA/um), Vdrop (V), T and a law name."""
    stage_count, taper, density, vdrop, loop_gain, law = values
    if law not in LAWS:
        raise ValueError(f"unknown reference law {law!r}, expected one of {', '.join(LAWS)}")
    return {"stage_count": int(stage_count), "taper": float(taper), "density": float(density) * 1e-6,
            "vdrop": float(vdrop), "loop_gain": float(loop_gain), "exponent": LAWS[law]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fustap.sweep")
    parser.add_argument("--plot", metavar="PNG", help="write the (N, h) surface to this file")
    parser.add_argument("--point", nargs=6, metavar=("N", "H", "UA_PER_UM", "VDROP", "T", "LAW"),
                        help="also report this point, for example the netlist's")
    arguments = parser.parse_args(argv)

    try:
        data = devices.load()
        extra = named_point(arguments.point) if arguments.point else None
    except (devices.DeviceDataError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    table = sweep(data)
    everything = np.ones(table["stages"].shape, dtype=bool)
    chosen = choose(table, everything)
    plain = choose(table, table["loop_gain"] == 0.0)

    passing = int((table["shortfall"] == 0).sum())
    print(f"{len(table['stages'])} points, {passing} meet every target")
    if not passing:
        print("no point meets every target, so the least shortfall is chosen "
              "(the sum over targets of each miss over its scale)")
    columns = [("chosen", table, chosen), ("plain taper", table, plain)]
    if extra is not None:
        columns.append(("given point", evaluate_point(data, extra), 0))
    print(comparison(columns))
    for label, point_values in [("chosen", point(table, chosen))] + (
            [("given point", extra)] if extra is not None else []):
        print()
        print(f"{label}:")
        print(sizes(data, point_values))
        print(margins(data, point_values))
    if arguments.plot:
        plot(table, arguments.plot, chosen)
        print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
