# ----------------------------------------------------------------------------
# square_law.py : the thesis's square-law sizing of the CSA
# ----------------------------------------------------------------------------
#
# Equation numbers follow "Design of the Analog Blocks Used in a Field
# Programmable Mixed Array (FPMA) in 90-nm CMOS Technology", Sections 3.1
# (cascode OTA gain) and 3.5 (pre-amplifier noise).

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from umbis import PROJECT_ROOT, UmbisError, hand, kit
from umbis.blocks.csa import layout
from umbis.blocks.csa.devices import TOPOLOGY, SizingError, load_sizing, parse_sizing
from umbis.blocks.csa.hand_analysis import MIM_AREA_F_PER_UM2, MIM_EDGE_UM, mim_capacitance
from umbis.blocks.csa.prediction import PredictionError, simulate
from umbis.blocks.csa.schematic import write_schematic
from umbis.blocks.csa.spec import Spec, SpecError, load_spec
from umbis.enc import enc_closed_form
from umbis.magic import area_um2
from umbis.spice import SpiceError, corner_header, cores, parse_figures, run_deck, run_text

BUILD     = PROJECT_ROOT / "build" / "square_law"
COMMITTED = PROJECT_ROOT / "blocks" / "csa" / "first_cut.json"
CHARGE    = PROJECT_ROOT / "benches" / "csa" / "charge.sp"
GRID      = 0.005


class SquareLawError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Device constants
# ----------------------------------------------------------------------------

# Probe device of each type, finger width and length in um. The native
# device has no model above L = 0.908 um, so it is probed at 0.9 um.
PROBES = {
    kit.NFET_LVT:    (4.0, 1.0),
    kit.PFET_LVT:    (4.0, 1.0),
    kit.NFET_NATIVE: (4.0, 0.9),
}
PROBE_OVERDRIVE = 0.25
PROBE_VDS       = 0.6
PROBE_VGS       = 0.6
QUANTITIES      = ("id", "gm", "gds", "vth", "vgs", "vds", "cgg")


@dataclass(frozen=True)
class DeviceConstants:
    """Square-law constants of one transistor type and the operating point they came from.

    Voltages and the current are signed as for an n-channel device, so a
    p-channel device's are magnitudes. Sizes are in um.
    """
    model:     str
    width:     float
    length:    float
    vgs:       float
    vds:       float
    threshold: float
    current:   float
    gm:        float
    gds:       float
    cgg:       float

    @property
    def overdrive(self):
        return self.vgs - self.threshold

    @property
    def k_prime(self):
        """K' = mu Cox = 2 ID L / (W Vov2), in A/V2."""
        return 2 * self.current * self.length / (self.width * self.overdrive ** 2)

    @property
    def early_per_length(self):
        """VAL = ID / (gds L), in V/um."""
        return self.current / (self.gds * self.length)

    @property
    def gate_capacitance(self):
        """cgg per gate area at the probe's bias, in F/um2."""
        return self.cgg / (self.width * self.length)


def typical_corner(corners=None):
    corners = corners if corners is not None else kit.corners()
    for corner in corners:
        if corner.name == "tt":
            return corner
    raise SquareLawError("the limits file has no tt corner to take the device constants at")


def probe_deck(corner, gates):
    """One device of each type at the given gate voltage magnitudes, printed at the operating point."""
    lines = [f"* umbis square-law device constants at {corner.name}", corner_header(corner)]
    for index, (model, gate) in enumerate(gates.items(), start=1):
        sign = 1 if kit.transistor(model).polarity == "n" else -1
        width, length = PROBES[model]
        lines += [f"vg{index} g{index} 0 dc {sign * gate:.6g}",
                  f"vd{index} d{index} 0 dc {sign * PROBE_VDS:.6g}",
                  f"vb{index} b{index} 0 dc 0",
                  f"x{index} d{index} g{index} 0 b{index} {model} w={width:g} l={length:g} nf=1"]
    lines += [".control", "set num_threads=1", "op"]
    for index, model in enumerate(gates, start=1):
        for quantity in QUANTITIES:
            lines.append(f"let {quantity}_{index} = @m.x{index}.m{model}[{quantity}]")
        lines.append("print " + " ".join(f"{quantity}_{index}" for quantity in QUANTITIES))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _probe(corner, gates, folder):
    where = f"square-law probe at {corner.name}"
    figures = parse_figures(run_text(probe_deck(corner, gates), where, folder), where)
    found = {}
    for index, model in enumerate(gates, start=1):
        values = {}
        for quantity in QUANTITIES:
            key = f"{quantity}_{index}"
            if key not in figures:
                raise SquareLawError(f"{where}: ngspice printed no {quantity} of {model}")
            values[quantity] = figures[key]

        # The threshold takes the sign of the printed vgs, so it reads the same
        # whether ngspice prints a p-channel device's voltages signed or as
        # magnitudes.
        sign = 1.0 if values["vgs"] > 0 else -1.0
        width, length = PROBES[model]
        found[model] = DeviceConstants(
            model=model, width=width, length=length,
            vgs=abs(values["vgs"]), vds=abs(values["vds"]), threshold=sign * values["vth"],
            current=abs(values["id"]), gm=values["gm"], gds=values["gds"], cgg=values["cgg"])
    return found


def extract_constants(corner=None, folder=None):
    """{model: DeviceConstants} from two operating points, the second at PROBE_OVERDRIVE above each threshold."""
    corner = corner or typical_corner()
    folder = Path(folder) if folder else BUILD / "constants"
    first = _probe(corner, {model: PROBE_VGS for model in PROBES}, folder / "threshold")
    gates = {model: first[model].threshold + PROBE_OVERDRIVE for model in PROBES}
    found = _probe(corner, gates, folder / "strong")

    # Check of the strong-inversion point
    for model, device in found.items():
        if abs(device.overdrive - PROBE_OVERDRIVE) > 0.01:
            raise SquareLawError(f"{model}: the probe sits at Vov = {device.overdrive:.3f} V, "
                                 f"not {PROBE_OVERDRIVE:g} V")
        for name in ("current", "gm", "gds", "cgg"):
            if getattr(device, name) <= 0:
                raise SquareLawError(f"{model}: the probe's {name} is {getattr(device, name):g}")
    return found


# ----------------------------------------------------------------------------
# Hand formulas
# ----------------------------------------------------------------------------

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SquareLawError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def width_over_length(current, overdrive, k_prime):
    """W/L = 2 ID / (K' Vov2).

    (3.1) gives Gm = 2 ID / Vov = sqrt(2 K ID), so K = K' W/L = 2 ID / Vov2.
    """
    return 2 * _positive("ID", current) / (_positive("K'", k_prime) * _positive("Vov", overdrive) ** 2)


def white_density_for_enc(enc, capacitance, peaking_time, order):
    """The white series density (V2/Hz) that gives enc electrons behind CR-RC^n, flicker left out.

    The white ENC scales as the root of the density, so one closed-form
    value at a trial density gives the answer.
    """
    trial = 1e-16
    found = enc_closed_form(trial, 0.0, 1.0, capacitance, peaking_time, order).white
    return trial * (_positive("ENC", enc) / found) ** 2


def pair_transconductance(density, load_ratio, temperature):
    """Gm1 whose input density (3.27), with every density from (3.30), equals density.

    load_ratio is Gm3 / Gm1. At a fixed ratio the input density scales as
    1 / Gm1, so one trial value gives the answer.
    """
    load_ratio = _positive("Gm3 / Gm1", load_ratio)
    trial = 1e-4
    found = hand.input_noise(trial, hand.thermal_density(trial, temperature),
                             load_ratio * trial, hand.thermal_density(load_ratio * trial, temperature))
    return trial * found / _positive("input density", density)


def feedback_factor(feedback_capacitance, detector_capacitance, input_capacitance):
    """beta = Cf / (Cf + Cdet + Cin)."""
    cf = _positive("Cf", feedback_capacitance)
    return cf / (cf + _positive("Cdet", detector_capacitance) + max(0.0, input_capacitance))


def needed_gain(loop_gain, follower_gain, feedback):
    """The core gain A for a loop gain T = A a_f beta."""
    return _positive("T", loop_gain) / (_positive("a_f", follower_gain) * _positive("beta", feedback))


def crossover(pair_gm, compensation, follower_gain, feedback):
    """Loop crossover in rad/s, a_f beta Gm1 / Cc, with the dominant pole set by Cc at core_out."""
    return _positive("a_f", follower_gain) * _positive("beta", feedback) * _positive("Gm1", pair_gm) \
        / _positive("Cc", compensation)


def follower_transconductance(loop_crossover, load, phase_margin):
    """The follower gm whose output pole gm / Cload leaves phase_margin degrees in a two-pole loop."""
    if not 0 < phase_margin < 90:
        raise SquareLawError(f"a two-pole loop cannot hold a phase margin of {phase_margin:g} deg")
    return _positive("crossover", loop_crossover) * _positive("Cload", load) / math.tan(math.radians(90 - phase_margin))


def series(first, second):
    return first * second / (first + second)


# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

# Overdrive of each device group (V). The pair takes the low overdrive of
# about 0.1 V that the thesis chooses (Sections 3.2 and 3.5), for the most
# Gm per current.
OVERDRIVE = {
    "pair":      0.10,
    "ncasc":     0.10,
    "pcasc":     0.10,
    "pmirror":   0.15,
    "nmos_unit": 0.15,
    "pmos_unit": 0.15,
    "follower":  0.15,
}

# Roles built from repeated unit devices
NMOS_UNITS = ("nbias", "vbp1_sink", "vbp2_sink", "fold_sink", "follower_sink")
PMOS_UNITS = ("pbias", "vbn2_source", "tail")

# Cascode branch current over the current of one pair device
CASCODE_SHARE = 0.5

# Units in the IBIAS diode, widest finger and shortest pair (um)
BIAS_UNITS    = 2
FINGER_MOST   = 5.0
PAIR_LEAST_L  = 0.45
ITERATIONS    = 50

# The loop gain must reach 100, so that its 1 % error fits in the charge
# gain window beside the MIM's corner spread. The follower's gain is a
# first estimate with its body effect.
LOOP_GAIN     = 100.0
FOLLOWER_GAIN = 0.85


@dataclass(frozen=True)
class Part:
    """One role of the hand sizing. current is that of one unit, in A, and sizes are in um."""
    role:      str
    model:     str
    current:   float
    overdrive: float
    ratio:     float
    w:         float
    l:         float
    nf:        int
    count:     int

    @property
    def gm(self):
        """(3.1) Gm = 2 ID / Vov of one unit."""
        if self.current <= 0:
            return math.nan
        return 2 * self.current / self.overdrive


@dataclass(frozen=True)
class HandDesign:
    """The square-law sizing with the hand figures it was sized to, in SI units."""
    parts:                dict
    sizing:               dict
    unit_current:         float
    pair_current:         float
    sink_current:         float
    cascode_current:      float
    follower_current:     float
    feedback_capacitance: float
    input_capacitance:    float
    feedback:             float
    input_density:        float
    enc:                  float
    needed_gain:          float
    gain:                 float
    common_length:        float
    crossover:            float
    follower_gm:          float
    supply_current:       float
    window:               tuple
    tail_headroom:        tuple


def cascode_gain(constants, pair_current, sink_current, cascode_current, lengths):
    """(3.5) of the folded cascode, lengths in um by role.

    The thesis's M1,2 are the pair, M4 the folding sink, M8 the n cascode
    and M12 the p mirror under the p cascode.
    """
    nfet, pfet = constants[kit.NFET_LVT], constants[kit.PFET_LVT]
    return hand.cascode_ota_gain(
        pair_current, OVERDRIVE["pair"], nfet.early_per_length * 1e6, lengths["ncasc"] * 1e-6, OVERDRIVE["ncasc"],
        [(pfet.early_per_length * 1e6, lengths["pair"] * 1e-6, pair_current),
         (nfet.early_per_length * 1e6, lengths["fold_sink"] * 1e-6, sink_current),
         (pfet.early_per_length * 1e6, lengths["pmirror"] * 1e-6, cascode_current)])


# ----------------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------------

def _bound(spec, name, side, unit):
    row = spec.rows.get(name)
    if row is None:
        raise SquareLawError(f"{spec.path}: the limits file has no row {name}")
    if row.unit != unit:
        raise SquareLawError(f"{spec.path}: row {name} is in {row.unit!r}, and the hand sizing reads {unit!r}")
    least, most = spec.bounds(name)
    value = least if side == "least" else most
    if not math.isfinite(value):
        raise SquareLawError(f"{spec.path}: row {name} has no {side} bound")
    return value


def _committed(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SquareLawError(f"committed sizing {path} does not exist") from None
    except (OSError, ValueError) as error:
        raise SquareLawError(f"committed sizing {path} cannot be read ({error})") from None
    try:
        return data, parse_sizing(data, str(path))
    except SizingError as error:
        raise SquareLawError(str(error)) from None


def _up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def _whole_units(current, unit):
    return max(1, math.ceil(current / unit - 1e-9))


def _shortest(ratio, model):
    """The least length at which the kit's least width still gives the W/L."""
    limits = kit.transistor(model)
    return max(limits.length_min, limits.width_min / ratio)


def _shape(ratio, length, model, even=False, single=False):
    """(w, l, nf) of one unit: W = ratio L in fingers of at most FINGER_MOST um."""
    limits = kit.transistor(model)
    length = _up(length)
    total = max(ratio * length, limits.width_min)
    fingers = 1 if single else math.ceil(total / FINGER_MOST - 1e-9)
    if even:
        fingers = max(2, fingers + fingers % 2)
    width = max(_snap(total / fingers), limits.width_min)
    return width, length, fingers


def branch_currents(density, unit, temperature):
    """(tail units, sink units, input density) of the least tail whose pair meets density.

    Gm1 comes from (3.27) with the densities of (3.30), the folding sink
    taking the place of the thesis's load M3, and the pair's current from
    (3.1). The tail is then raised a unit at a time until the sink,
    rounded up to whole units, still leaves the input density at or below
    the target.
    """
    load_ratio = (1 + CASCODE_SHARE) * OVERDRIVE["pair"] / OVERDRIVE["nmos_unit"]
    gm_pair = pair_transconductance(density, load_ratio, temperature)
    tail_count = _whole_units(gm_pair * OVERDRIVE["pair"], unit)
    while True:
        pair_current = tail_count * unit / 2
        sink_count = _whole_units((1 + CASCODE_SHARE) * pair_current, unit)
        gm_pair = hand.transconductance_from_overdrive(pair_current, OVERDRIVE["pair"])
        gm_sink = hand.transconductance_from_overdrive(sink_count * unit, OVERDRIVE["nmos_unit"])
        found = hand.input_noise(gm_pair, hand.thermal_density(gm_pair, temperature),
                                 gm_sink, hand.thermal_density(gm_sink, temperature))
        if found <= density * (1 + 1e-9):
            return tail_count, sink_count, found
        tail_count += 1


def common_length(target, constants, pair_current, sink_current, cascode_current, floors):
    """The least length of the signal path whose (3.5) gain reaches target.

    Each role takes the common length or its own floor, whichever is longer.
    """
    def gain_at(length):
        return cascode_gain(constants, pair_current, sink_current, cascode_current,
                            {role: max(length, floor) for role, floor in floors.items()})

    low, high = kit.transistor(kit.NFET_LVT).length_min, 20.0
    if gain_at(high) < target:
        raise SquareLawError(f"(3.5) gives {20 * math.log10(gain_at(high)):.1f} dB at L = {high:g} um, "
                             f"short of the {20 * math.log10(target):.1f} dB needed")
    if gain_at(low) >= target:
        return _up(low)
    while high - low > 1e-4:
        middle = (low + high) / 2
        low, high = (middle, high) if gain_at(middle) < target else (low, middle)
    return _up(high)


def feedback_side(spec):
    """Side in um of each of Cf's two squares for 1 / Cf at the middle of the charge_gain row, at the
    MIM's typical terms, on the 0.01 um step that the layout draws."""
    least, most = (_bound(spec, "charge_gain", side, "mV/fC") for side in ("least", "most"))
    feedback = 1 / (math.sqrt(least * most) * 1e12)
    side = math.sqrt(2 * feedback / MIM_AREA_F_PER_UM2) - MIM_EDGE_UM
    return round(round(side / 0.01) * 0.01, 2)


def hand_sizing(spec, constants, committed=None, corners=None):
    """The CSA sized by the square law for spec, with Cf from its charge gain row, its VREF, and the
    committed Cc and reset resistor."""
    data, reference = _committed(committed or COMMITTED)
    missing = [model for model in PROBES if model not in constants]
    if missing:
        raise SquareLawError(f"no device constants for {', '.join(missing)}")
    nfet, pfet, native = (constants[model] for model in PROBES)
    temperature = typical_corner(corners).temp + 273.15
    unit = spec.ibias_a / BIAS_UNITS
    vov = OVERDRIVE
    saturation = spec.design["saturation_mv"] * 1e-3

    # Specification with margins
    enc_most     = _bound(spec, "enc", "most", "e-")
    gain_least   = 10 ** (_bound(spec, "dc_gain", "least", "dB") / 20)
    phase_least  = _bound(spec, "phase_margin", "least", "deg")
    supply_most  = _bound(spec, "supply_current", "most", "uA") * 1e-6
    charge_least = _bound(spec, "input_range", "least", "fC") * 1e-15

    # Cf as two MIMs in series, 1 / Cf at the middle of the gain row
    side = feedback_side(spec)
    cf = mim_capacitance(side, side) / 2
    cc = mim_capacitance(reference.cc.w, reference.cc.l)

    # The cascode bias diodes run at a larger overdrive, so that the sink
    # and the mirror under the cascodes keep their own overdrive plus the
    # saturation margin across them.
    bias_overdrive = {"ncasc_bias": vov["ncasc"] + vov["nmos_unit"] + saturation,
                      "pcasc_bias": vov["pcasc"] + vov["pmirror"] + saturation}
    ratio = {
        "nmos_unit":  width_over_length(unit, vov["nmos_unit"], nfet.k_prime),
        "pmos_unit":  width_over_length(unit, vov["pmos_unit"], pfet.k_prime),
        "ncasc_bias": width_over_length(unit, bias_overdrive["ncasc_bias"], nfet.k_prime),
        "pcasc_bias": width_over_length(unit, bias_overdrive["pcasc_bias"], pfet.k_prime),
    }

    # Cin, the loop and the lengths depend on one another, so the sizing
    # is repeated until the unit counts and the common length stand still.
    input_capacitance = 0.0
    settled = None
    for _ in range(ITERATIONS):
        total = spec.detector_f + cf + input_capacitance
        density = white_density_for_enc(enc_most, total, spec.peaking_s, spec.shaper_order)
        tail_count, sink_count, input_density = branch_currents(density, unit, temperature)
        pair_current = tail_count * unit / 2
        cascode_current = sink_count * unit - pair_current
        gm_pair = hand.transconductance_from_overdrive(pair_current, vov["pair"])

        # Follower from the phase margin
        feedback = feedback_factor(cf, spec.detector_f, input_capacitance)
        loop_crossover = crossover(gm_pair, cc, FOLLOWER_GAIN, feedback)
        load = spec.load_f + series(cf, spec.detector_f + input_capacitance)
        follower_gm = follower_transconductance(loop_crossover, load, phase_least)
        follower_count = _whole_units(follower_gm * vov["follower"] / 2, unit)

        # Supply: IBIAS, three bias branches, tail, cascodes and follower
        supply = spec.ibias_a + 3 * unit + tail_count * unit + 2 * cascode_current + follower_count * unit
        if supply > supply_most:
            raise SquareLawError(
                f"no square-law sizing serves {spec.path}: the enc row's {enc_most:g} e- needs "
                f"Gm1 = {gm_pair * 1e6:.4g} uS, so the CSA draws {supply * 1e6:.4g} uA against the "
                f"supply_current row's {supply_most * 1e6:.4g} uA")

        # Lengths from the gain
        ratio.update({
            "pair":     width_over_length(pair_current, vov["pair"], pfet.k_prime),
            "ncasc":    width_over_length(cascode_current, vov["ncasc"], nfet.k_prime),
            "pcasc":    width_over_length(cascode_current, vov["pcasc"], pfet.k_prime),
            "pmirror":  width_over_length(cascode_current, vov["pmirror"], pfet.k_prime),
            "follower": width_over_length(follower_count * unit, vov["follower"], native.k_prime),
        })
        floors = {
            "pair":      max(PAIR_LEAST_L, _shortest(ratio["pair"], kit.PFET_LVT)),
            "fold_sink": _shortest(ratio["nmos_unit"], kit.NFET_LVT),
            "ncasc":     _shortest(ratio["ncasc"], kit.NFET_LVT),
            "pmirror":   _shortest(ratio["pmirror"], kit.PFET_LVT),
        }
        target = max(gain_least, needed_gain(LOOP_GAIN, FOLLOWER_GAIN, feedback))
        try:
            common = common_length(target, constants, pair_current, sink_count * unit, cascode_current, floors)
        except SquareLawError as error:
            raise SquareLawError(f"no square-law sizing serves {spec.path}: {error}") from None

        pair_length = _up(max(common, floors["pair"]))
        input_capacitance = pfet.gate_capacitance * ratio["pair"] * pair_length ** 2
        state = (tail_count, sink_count, follower_count, common)
        if state == settled:
            break
        settled = state
    else:
        raise SquareLawError(f"the hand sizing did not settle in {ITERATIONS} passes")

    # Parts
    counts = {"nbias": BIAS_UNITS, "vbp1_sink": 1, "vbp2_sink": 1, "fold_sink": sink_count,
              "follower_sink": follower_count, "pbias": 1, "vbn2_source": 1, "tail": tail_count}
    currents = {"pair": pair_current, "ncasc": cascode_current, "pcasc": cascode_current,
                "pmirror": cascode_current, "ncasc_bias": unit, "pcasc_bias": unit}
    models = {device.role: device.model for device in reference.transistors}
    parts = {}
    for role in TOPOLOGY:
        model = models[role]
        if role in NMOS_UNITS or role in PMOS_UNITS:
            group = "nmos_unit" if role in NMOS_UNITS else "pmos_unit"
            current, overdrive, count, role_ratio = unit, vov[group], counts[role], ratio[group]
            w, l, nf = _shape(role_ratio, max(common, _shortest(role_ratio, model)), model)
        elif role == "follower":
            # The native device stops at L = 0.908 um, so a small W/L takes
            # the least width at the probe's length instead.
            current, overdrive, count, role_ratio = follower_count * unit, vov["follower"], 1, ratio["follower"]
            w, l, nf = _shape(role_ratio, PROBES[model][1], model, single=True)
        elif role == "reset_switch":
            # Least gate, for the least pedestal
            limits = kit.transistor(model)
            current, overdrive, count = 0.0, math.nan, 1
            w, l, nf = limits.width_min, limits.length_min, 1
            role_ratio = w / l
        else:
            current, count, role_ratio = currents[role], 1, ratio[role]
            overdrive = bias_overdrive.get(role, vov.get(role))
            floor = floors["pair"] if role == "pair" else _shortest(role_ratio, model)
            w, l, nf = _shape(role_ratio, max(common, floor), model, even=role == "pair")
        try:
            kit.check_transistor(model, w, l)
        except kit.KitError as error:
            raise SquareLawError(f"{role}: {error}") from None
        parts[role] = Part(role, model, current, overdrive, role_ratio, w, l, nf, count)

    # Window of core_out and the tail's headroom, body effect left out
    vref = spec.vref_v
    rest = vref + native.threshold + vov["follower"]
    window = (vov["nmos_unit"] + vov["ncasc"] + 2 * saturation, rest, rest + charge_least / cf,
              spec.vdd_v[0] - vov["pmirror"] - vov["pcasc"] - 2 * saturation)
    if window[1] < window[0] or window[2] > window[3]:
        raise SquareLawError(f"the core_out window does not close: {window[1]:.3f} to {window[2]:.3f} V "
                             f"against {window[0]:.3f} to {window[3]:.3f} V")
    tail_headroom = (spec.vdd_v[0] - vref - pfet.threshold - vov["pair"], vov["pmos_unit"] + saturation)
    if tail_headroom[0] < tail_headroom[1]:
        raise SquareLawError(f"the tail has {tail_headroom[0]:.3f} V at VDD = {spec.vdd_v[0]:g} V, "
                             f"less than the {tail_headroom[1]:.3f} V it needs")

    sizing = {
        "block": "csa",
        "vref_v": spec.vref_v,
        "ibias_ua": round(spec.ibias_a * 1e6, 6),
        "devices": {role: {"model": part.model, "w": part.w, "l": part.l, "nf": part.nf, "count": part.count}
                    for role, part in parts.items()},
        "caps": {"cf": {"w": side, "l": side}, "cc": data["caps"]["cc"]},
        "reset_resistor": data["reset_resistor"],
    }
    try:
        layout.floorplan_devices(parse_sizing(sizing, "square-law sizing"))
    except (SizingError, layout.LayoutError) as error:
        raise SquareLawError(str(error)) from None

    # Hand figures of the rounded sizes
    pair = parts["pair"]
    input_capacitance = pfet.gate_capacitance * pair.w * pair.nf * pair.l
    total = spec.detector_f + cf + input_capacitance
    gain = cascode_gain(constants, pair_current, sink_count * unit, cascode_current,
                        {role: parts[role].l for role in ("pair", "fold_sink", "ncasc", "pmirror")})
    return HandDesign(
        parts=parts, sizing=sizing, unit_current=unit, pair_current=pair_current,
        sink_current=sink_count * unit, cascode_current=cascode_current, follower_current=follower_count * unit,
        feedback_capacitance=cf, input_capacitance=input_capacitance, feedback=feedback,
        input_density=input_density,
        enc=enc_closed_form(input_density, 0.0, 1.0, total, spec.peaking_s, spec.shaper_order).total,
        needed_gain=target, gain=gain, common_length=common, crossover=loop_crossover,
        follower_gm=follower_gm, supply_current=supply, window=window, tail_headroom=tail_headroom)


# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

def sizing_text(sizing):
    """The sizing file in the committed layout, one device to a line."""
    width = max(len(role) for role in sizing["devices"]) + 4
    lines = ["{",
             f'  "block": {json.dumps(sizing["block"])},',
             f'  "vref_v": {json.dumps(sizing["vref_v"])},',
             f'  "ibias_ua": {json.dumps(sizing["ibias_ua"])},',
             '  "devices": {']
    rows = []
    for role, device in sizing["devices"].items():
        rows.append(f'    {(json.dumps(role) + ":"):<{width}}{{"model": {json.dumps(device["model"])}, '
                    f'"w": {json.dumps(device["w"]):<6}, "l": {json.dumps(device["l"]):<5}, '
                    f'"nf": {device["nf"]}, "count": {device["count"]:>2}}}')
    lines += [",\n".join(rows), "  },", '  "caps": {']
    caps = [f'    {json.dumps(name)}: {json.dumps(cap)}' for name, cap in sizing["caps"].items()]
    lines += [",\n".join(caps), "  },", f'  "reset_resistor": {json.dumps(sizing["reset_resistor"])}', "}", ""]
    return "\n".join(lines)


def write_sizing(sizing, path):
    """Writes through a temporary file, so a failed write leaves no half file."""
    path = Path(path)
    if path.is_dir():
        raise SquareLawError(f"cannot write the sizing {path}, because it is a folder")
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(sizing_text(sizing))
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise SquareLawError(f"cannot write the sizing {path} ({error.strerror})") from None
    return path


# ----------------------------------------------------------------------------
# Evaluation in ngspice
# ----------------------------------------------------------------------------

# Figures measured at every corner, by the bench that prints them
MEASURED = {
    "supply.idd_ua":       "supply",
    "openloop.dc_gain_db": "openloop",
    "noise.enc_e":         "noise",
    "charge.gain_mv_fc":   "charge",
}
AREA = "csa.area_um2"


@dataclass(frozen=True)
class Verdict:
    row:     str
    figure:  str
    corner:  str
    value:   Optional[float]
    least:   float
    most:    float
    unit:    str
    stretch: bool
    reason:  str = ""

    @property
    def status(self):
        if self.value is None:
            return "no figure"
        return "met" if self.least <= self.value <= self.most else "missed"


@dataclass(frozen=True)
class SquareLawRun:
    """Everything a report needs: constants, hand design, area and the figures with their verdicts."""
    constants:         dict
    design:            HandDesign
    sizing_path:       Path
    netlist:           Path
    area:              float
    committed_area:    float
    corners:           tuple
    figures:           dict
    transconductances: dict
    failures:          dict
    verdicts:          tuple
    unmeasured:        tuple

    @property
    def sizing(self):
        return self.design.sizing


def _corner_run(netlist, sizing, corner, folder, conditions):
    figures, transconductances, failures = {}, {}, {}
    try:
        for (kind, item), (value, _) in simulate(netlist, sizing, corner, folder, conditions).items():
            if kind == "gm":
                transconductances[item] = value
            else:
                figures[item] = value
    except (SpiceError, PredictionError) as error:
        for bench in ("supply", "openloop", "noise"):
            failures[bench] = str(error)
    try:
        values = run_deck(CHARGE, corner, netlist, Path(folder) / "charge", conditions=conditions)
        figures.update({f"charge.{name}": value for name, value in values.items()})
        if "gain_mv_fc" not in values:
            failures["charge"] = f"the charge bench printed no gain_mv_fc at {corner.name}"
    except SpiceError as error:
        failures["charge"] = str(error)
    return figures, transconductances, failures


def verdicts(spec, area, figures, failures):
    """(verdicts, rows not measured) of every corner row of the spec."""
    found, unmeasured = [], []
    for name, row in spec.rows.items():
        if row.samples:
            continue
        if row.figure == AREA:
            found.append(Verdict(name, row.figure, "layout", area, row.least, row.most, row.unit, row.stretch))
        elif row.figure in MEASURED:
            bench = MEASURED[row.figure]
            for corner, values in figures.items():
                value = values.get(row.figure)
                reason = "" if value is not None else failures[corner].get(bench, f"the {bench} bench printed nothing")
                found.append(Verdict(name, row.figure, corner, value, row.least, row.most, row.unit, row.stretch, reason))
        else:
            unmeasured.append(name)
    return tuple(found), tuple(unmeasured)


def run(spec=None, out=None, corners=None, folder=None, workers=None, committed=None):
    """Extracts the constants, sizes the CSA by hand, writes the sizing and netlist, and runs every corner."""
    try:
        spec = spec if isinstance(spec, Spec) else load_spec(spec)
    except SpecError as error:
        raise SquareLawError(str(error)) from None
    folder = Path(folder) if folder else BUILD
    all_corners = kit.corners(spec.limits)
    corners = tuple(corners) if corners else tuple(all_corners)
    committed = Path(committed or COMMITTED)

    constants = extract_constants(typical_corner(all_corners), folder / "constants")
    design = hand_sizing(spec, constants, committed, all_corners)
    sizing_path = write_sizing(design.sizing, Path(out) if out else folder / "sizing.json")
    sizing = load_sizing(sizing_path)

    # Layout areas without Magic
    area = area_um2(layout.smallest(sizing)[1])
    committed_area = area_um2(layout.smallest(load_sizing(committed))[1])

    netlist = write_schematic(sizing_path, folder / "csa.spice")
    workers = workers or max(1, min(len(corners), cores()))
    conditions = spec.conditions.spice()
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda corner: _corner_run(netlist, sizing, corner, folder / corner.name, conditions),
                                corners))
    names = tuple(corner.name for corner in corners)
    figures = {name: result[0] for name, result in zip(names, results)}
    failures = {name: result[2] for name, result in zip(names, results)}
    found, unmeasured = verdicts(spec, area, figures, failures)
    return SquareLawRun(
        constants=constants, design=design, sizing_path=sizing_path, netlist=netlist, area=area,
        committed_area=committed_area, corners=names, figures=figures,
        transconductances={name: result[1] for name, result in zip(names, results)},
        failures=failures, verdicts=found, unmeasured=unmeasured)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

SHORT = {kit.NFET_LVT: "nfet lvt", kit.PFET_LVT: "pfet lvt", kit.NFET_NATIVE: "nfet native"}


def _limit(verdict):
    if math.isfinite(verdict.least) and math.isfinite(verdict.most):
        return f"{verdict.least:g} to {verdict.most:g}"
    return f">= {verdict.least:g}" if math.isfinite(verdict.least) else f"<= {verdict.most:g}"


def report(result):
    """The run as printable lines."""
    design = result.design
    lines = [f"Device constants from ngspice operating points at tt, Vov near {PROBE_OVERDRIVE:g} V, "
             f"|VDS| = {PROBE_VDS:g} V",
             f"{'device':<12} {'W/L (um)':>9} {'|VGS|':>7} {'Vt':>7} {'Vov':>6} {'ID (uA)':>8} "
             f"{'gm (uS)':>8} {'gds (nS)':>9} {'K (uA/V2)':>10} {'VAL (V/um)':>11}"]
    for model, device in result.constants.items():
        lines.append(f"{SHORT[model]:<12} {f'{device.width:g}/{device.length:g}':>9} {device.vgs:>7.4f} "
                     f"{device.threshold:>7.4f} {device.overdrive:>6.3f} {device.current * 1e6:>8.3f} "
                     f"{device.gm * 1e6:>8.2f} {device.gds * 1e9:>9.1f} {device.k_prime * 1e6:>10.1f} "
                     f"{device.early_per_length:>11.2f}")

    lines += ["", "Hand design",
              f"  pair current {design.pair_current * 1e6:.2f} uA a side, sink {design.sink_current * 1e6:.2f} uA, "
              f"cascode branch {design.cascode_current * 1e6:.2f} uA, follower {design.follower_current * 1e6:.2f} uA",
              f"  Gm1 {design.parts['pair'].gm * 1e6:.1f} uS, input density "
              f"{math.sqrt(design.input_density) * 1e9:.2f} nV/rtHz (3.27), white ENC {design.enc:.0f} e-",
              f"  Cf {design.feedback_capacitance * 1e15:.1f} fF, Cin {design.input_capacitance * 1e15:.1f} fF, "
              f"beta {design.feedback:.4f}",
              f"  gain (3.5) {20 * math.log10(design.gain):.1f} dB against {20 * math.log10(design.needed_gain):.1f} dB "
              f"needed, common length {design.common_length:g} um",
              f"  crossover {design.crossover / (2 * math.pi) * 1e-6:.2f} MHz, follower gm {design.follower_gm * 1e6:.1f} uS",
              f"  supply {design.supply_current * 1e6:.2f} uA with IBIAS",
              "  core_out window {:.3f} V floor, {:.3f} V at rest, {:.3f} V at full range, {:.3f} V ceiling".format(
                  *design.window),
              "", "Square-law sizing",
              f"{'role':<14} {'model':<12} {'w':>6} {'l':>6} {'nf':>3} {'count':>5} {'W/L':>7} {'Vov':>5} {'ID (uA)':>8}"]
    for role, part in design.parts.items():
        overdrive = "" if math.isnan(part.overdrive) else f"{part.overdrive:.3f}"
        current = "" if part.current <= 0 else f"{part.current * 1e6:.2f}"
        lines.append(f"{role:<14} {SHORT[part.model]:<12} {part.w:>6.3f} {part.l:>6.3f} {part.nf:>3} "
                     f"{part.count:>5} {part.ratio:>7.3f} {overdrive:>5} {current:>8}")

    change = result.area / result.committed_area - 1
    lines += ["", f"Layout area {result.area:.0f} um2 against {result.committed_area:.0f} um2 of the committed "
              f"sizing ({change:+.1%})", ""]

    # Figures by row and corner
    lines.append(f"{'row':<18} {'unit':<6} {'limit':<12}" + "".join(f"{name:>18}" for name in result.corners))
    rows = {}
    for verdict in result.verdicts:
        rows.setdefault(verdict.row, []).append(verdict)
    for name, found in rows.items():
        first = found[0]
        label = f"{name}{' (stretch)' if first.stretch else ''}"
        cells = []
        for verdict in found:
            value = "none" if verdict.value is None else f"{verdict.value:.4g}"
            cells.append(f"{value} {verdict.status}")
        if first.corner == "layout":
            lines.append(f"{label:<18} {first.unit:<6} {_limit(first):<12}{cells[0]:>18} (layout)")
        else:
            lines.append(f"{label:<18} {first.unit:<6} {_limit(first):<12}" + "".join(f"{cell:>18}" for cell in cells))
    for verdict in result.verdicts:
        if verdict.reason:
            lines.append(f"  {verdict.row} at {verdict.corner}: {verdict.reason}")

    # Hand gm against ngspice
    first = result.corners[0]
    measured = result.transconductances.get(first, {})
    if measured:
        lines += ["", f"gm of one instance, hand against ngspice at {first}",
                  f"{'part':<18} {'hand (uS)':>10} {'ngspice (uS)':>13}"]
        for name, value in measured.items():
            part = design.parts[name if name in design.parts else name.rsplit("_", 1)[0]]
            lines.append(f"{name:<18} {part.gm * 1e6:>10.2f} {value * 1e6:>13.2f}")

    binding = [verdict for verdict in result.verdicts if not verdict.stretch]
    missed = sum(verdict.status == "missed" for verdict in binding)
    absent = sum(verdict.status == "no figure" for verdict in result.verdicts)
    lines += ["", f"Not measured here: {', '.join(result.unmeasured)}",
              f"{missed} of {len(binding)} binding figures missed, {absent} without a figure"]
    return lines
