# ----------------------------------------------------------------------------
# model.py : CSA figures predicted from the gm/ID tables
# ----------------------------------------------------------------------------

import functools
import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, root

from umbis import PROJECT_ROOT, UmbisError, hand, kit, lut
from umbis.blocks.csa.devices import TOPOLOGY
from umbis.enc import enc_from_spectrum

TABLES = PROJECT_ROOT / "build" / "lut" / "csa"

# The noise bench integrates over this band, as the enc row defines
NOISE_BAND   = (1e2, 1e8)


class ModelError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Tables of the sizing's own devices
# ----------------------------------------------------------------------------

def device_kinds(sizing):
    """{(model, finger width): sorted lengths} of every transistor in the sizing."""
    kinds = {}
    for device in sizing.transistors:
        kinds.setdefault((device.model, device.w), set()).add(device.l)
    return {key: tuple(sorted(value)) for key, value in kinds.items()}


def tag(width):
    return f"_w{width:g}"


def kind_grid(model, lengths):
    """The device's own grid cut down to the sizing's lengths, so no length is interpolated."""
    full = lut.device(model).grid
    return lut.Grid(length=tuple(lengths), vgs=full.vgs, vds=full.vds, vsb=full.vsb,
                    noise_vgs=full.noise_vgs, noise_vds=full.noise_vds, noise_vsb=full.noise_vsb,
                    fingers=full.fingers)


def build_tables(sizing, corners, folder=TABLES, workers=1, kit_name=kit.DEFAULT_KIT):
    """Sweeps a table for each device kind of the sizing at each corner; returns their paths."""
    paths = []
    for (model, width), lengths in device_kinds(sizing).items():
        paths += lut.build([model], corners, folder, workers, grids={model: kind_grid(model, lengths)},
                           widths={model: width}, kit_name=kit_name, tags={model: tag(width)})
    return paths


def load_tables(sizing, corner, folder=TABLES, kit_name=kit.DEFAULT_KIT):
    """{(model, finger width): Table} of the sizing at one corner."""
    tables = {}
    for (model, width), lengths in device_kinds(sizing).items():
        path = lut.table_path(folder, model, corner.name, tag(width))
        tables[(model, width)] = lut.load(path, model, corner, grid=kind_grid(model, lengths), finger_width=width,
                                          kit_name=kit_name)
    return tables


# ----------------------------------------------------------------------------
# Passives at a corner
# ----------------------------------------------------------------------------

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", re.M)


def mim_terms(corner):
    """(capacitance per m2, edge growth in m) of cap_mim_m3_1 at the corner's capacitor corner."""
    name = {"typical": "nom", "low": "low", "high": "high"}[corner.cap]
    path = kit.kit().spice_lib.parent / "continuous" / f"parameters_cap_{name}.spice"
    try:
        values = {match[1]: float(match[2]) + float(match[3]) for match in PARAMETER.finditer(path.read_text())}
    except OSError as error:
        raise ModelError(f"{path} cannot be read ({error})") from None
    try:
        return values["sw_cap_mim_ca"] * 1e12, values["sw_cap_mim_dw"]
    except KeyError as error:
        raise ModelError(f"{path} sets no {error.args[0]}") from None


def mim_capacitance(corner, width_um, length_um):
    area, edge = mim_terms(corner)
    return area * (width_um * 1e-6 + edge) * (length_um * 1e-6 + edge)


def reset_resistance(sizing, corner, folder=None, drift=True):
    """The reset resistor's value at the corner, from one ngspice operating point.

    ngspice leaves out the temperature coefficients of the xhigh_po body, so
    with drift each segment is lengthened by the kit's tc1 and tc2 at the
    corner's temperature; without it the value is ngspice's own.
    """
    from umbis.spice import corner_header, parse_figures, run_text
    from umbis.temperature import body_coefficients

    resistor = sizing.reset_resistor
    if resistor is None:
        return 0.0
    header = corner_header(corner)
    length = resistor.segment_length
    if drift:
        length = body_coefficients(corner, header=header).length(length, corner.temp)
    lines = ["* reset resistor", header, "v1 a 0 dc 0.1"]
    nodes = ["a"] + [f"n{index}" for index in range(1, resistor.segments)] + ["0"]
    for index in range(resistor.segments):
        lines.append(f"x{index} {nodes[index]} {nodes[index + 1]} 0 {resistor.model} l={length:.6f}")
    lines += [".control", "op", "let resistance = -0.1/v1#branch", "print resistance", ".endc", ".end", ""]
    figures = parse_figures(run_text("\n".join(lines), f"reset resistor at {corner.name}", folder),
                            "reset resistor")
    if "resistance" not in figures or not figures["resistance"] > 0:
        raise ModelError(f"the reset resistor's operating point at {corner.name} gave no resistance")
    return figures["resistance"]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Part:
    """One side of a role: its parallel units, each of nf fingers, on its table."""

    def __init__(self, device, table, side=""):
        self.role, self.side, self.device, self.table = device.role, side, device, table
        self.polarity = kit.transistor(device.model).polarity
        self.width = device.nf * device.w * device.count
        grid = table.grid
        # The kit's threshold shift of a wide device moves its VGS by a few
        # mV against the table's, so the range is held 20 mV inside.
        self.vgs_range = (min(grid.vgs) + 0.02, max(grid.vgs) - 0.02)
        self.vds_range = (min(grid.vds), max(grid.vds))
        self.vsb_range = (min(grid.vsb), max(grid.vsb))

    @property
    def name(self):
        return f"{self.role}_{self.side}" if self.side else self.role

    def clamp(self, vgs, vds, vsb):
        return (float(np.clip(vgs, *self.vgs_range)), float(np.clip(vds, *self.vds_range)),
                float(np.clip(vsb, *self.vsb_range)))

    def current(self, vgs, vds, vsb=0.0):
        """Drain current of all units, with the bias held inside the table so a solver stays finite."""
        vgs, vds, vsb = self.clamp(vgs, vds, vsb)
        value = float(self.table.current_at(self.device.l, vgs, vds, vsb, self.device.nf)[0][0]) * self.width
        if not math.isfinite(value):
            raise ModelError(f"{self.name}: no current in the table at VGS {vgs:g} V, VDS {vds:g} V, VSB {vsb:g} V")
        return value

    def point(self, vgs, vds, vsb=0.0):
        inside = (self.vgs_range[0] <= vgs <= self.vgs_range[1] and self.vds_range[0] <= vds <= self.vds_range[1]
                  and self.vsb_range[0] <= vsb <= self.vsb_range[1])
        figures = self.table.at_vgs(self.device.l, *self.clamp(vgs, vds, vsb), self.device.nf, strict=False)
        totals = {name: float(value) * self.width for name, value in figures.items()
                  if name.endswith("_w") and name != "flicker_w"}
        return Bias(part=self.name, role=self.role, model=self.device.model, units=self.device.count,
                    vgs=vgs, vds=vds, vsb=vsb, inside=inside,
                    id=totals["id_w"], gm=totals["gm_w"], gds=totals["gds_w"], gmb=totals["gmb_w"],
                    cgg=totals["cgg_w"], cgs=totals["cgs_w"], cgd=totals["cgd_w"], cdd=totals["cdd_w"],
                    vth=float(figures["vth"]), vdsat=float(figures["vdsat"]),
                    white_gamma=float(figures["white_gamma"]),
                    flicker=float(figures["flicker_w"]) / self.width,
                    flicker_exponent=float(figures["flicker_exponent"]))


@dataclass(frozen=True)
class Bias:
    """A role side's operating point, all its units together, in SI units."""
    part:      str
    role:      str
    model:     str
    units:     int
    vgs:       float
    vds:       float
    vsb:       float
    inside:    bool
    id:        float
    gm:        float
    gds:       float
    gmb:       float
    cgg:       float
    cgs:       float
    cgd:       float
    cdd:       float
    vth:       float
    vdsat:     float
    white_gamma: float
    flicker:   float
    flicker_exponent: float

    @property
    def margin(self):
        """VDS above the model's saturation voltage."""
        return self.vds - self.vdsat

    def noise(self, frequency, temperature):
        """Drain current noise of all units, A2/Hz."""
        white = 4 * 1.380649e-23 * temperature * self.white_gamma * self.gm
        return white + self.gm ** 2 * self.flicker / np.asarray(frequency, dtype=float) ** self.flicker_exponent


def parts(sizing, tables):
    """Part of each role and side, named as in the schematic's instances."""
    found = {}
    for device in sizing.transistors:
        if (device.model, device.w) not in tables:
            raise ModelError(f"no table of {device.model} with {device.w:g} um fingers for {device.role}")
        table = tables[(device.model, device.w)]
        sides = [side for side, *_ in TOPOLOGY[device.role]]
        for side in sides:
            part = Part(device, table, side)
            found[part.name] = part
    return found


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

UNKNOWNS = ("ibias", "vbp1", "vbp2", "vbn2", "tail", "fold_out", "fold_ref", "mir", "pm_ref", "pm_out", "offset")


def terminals(nodes, vdd):
    """(VGS, VDS, VSB) magnitudes of every part at the node voltages."""
    n = nodes
    return {
        "nbias":         (n["ibias"], n["ibias"], 0.0),
        "vbp1_sink":     (n["ibias"], n["vbp1"], 0.0),
        "pbias":         (vdd - n["vbp1"], vdd - n["vbp1"], 0.0),
        "vbp2_sink":     (n["ibias"], n["vbp2"], 0.0),
        "pcasc_bias":    (vdd - n["vbp2"], vdd - n["vbp2"], 0.0),
        "vbn2_source":   (vdd - n["vbp1"], vdd - n["vbn2"], 0.0),
        "ncasc_bias":    (n["vbn2"], n["vbn2"], 0.0),
        "tail":          (vdd - n["vbp1"], vdd - n["tail"], 0.0),
        "pair_out":      (n["tail"] - n["in"], n["tail"] - n["fold_out"], 0.0),
        "pair_ref":      (n["tail"] - n["vref"], n["tail"] - n["fold_ref"], 0.0),
        "fold_sink_out": (n["ibias"], n["fold_out"], 0.0),
        "fold_sink_ref": (n["ibias"], n["fold_ref"], 0.0),
        "ncasc_out":     (n["vbn2"] - n["fold_out"], n["core_out"] - n["fold_out"], n["fold_out"]),
        "ncasc_ref":     (n["vbn2"] - n["fold_ref"], n["mir"] - n["fold_ref"], n["fold_ref"]),
        "pcasc_out":     (n["pm_out"] - n["vbp2"], n["pm_out"] - n["core_out"], vdd - n["pm_out"]),
        "pcasc_ref":     (n["pm_ref"] - n["vbp2"], n["pm_ref"] - n["mir"], vdd - n["pm_ref"]),
        "pmirror_out":   (vdd - n["mir"], vdd - n["pm_out"], 0.0),
        "pmirror_ref":   (vdd - n["mir"], vdd - n["pm_ref"], 0.0),
        "follower":      (n["core_out"] - n["out"], vdd - n["out"], n["out"]),
        "follower_sink": (n["ibias"], n["out"], 0.0),
    }


def _follower_gate(found, ibias, out, vdd):
    """core_out that makes the follower carry its sink's current with OUT at out."""
    sink = found["follower_sink"].current(ibias, out)
    follower = found["follower"]
    low, high = follower.vgs_range

    def excess(vgs):
        return follower.current(vgs, vdd - out, out) - sink

    if excess(low) > 0 or excess(high) < 0:
        raise ModelError(f"the follower cannot carry {sink * 1e6:.3g} uA inside its table's VGS range")
    return out + brentq(excess, low, high, xtol=1e-7)


def _nodes(vector, found, vref, vdd):
    nodes = dict(zip(UNKNOWNS, vector))
    nodes["vref"] = vref
    nodes["in"] = vref + nodes["offset"]
    nodes["out"] = nodes["in"]
    nodes["core_out"] = _follower_gate(found, nodes["ibias"], nodes["out"], vdd)
    return nodes


def _residuals(vector, found, ibias, vref, vdd):
    nodes = _nodes(vector, found, vref, vdd)
    bias = terminals(nodes, vdd)
    current = {name: found[name].current(*bias[name]) for name in bias if name != "follower"}
    scale = 1e6
    return scale * np.array([
        ibias - current["nbias"],
        current["pbias"] - current["vbp1_sink"],
        current["pcasc_bias"] - current["vbp2_sink"],
        current["vbn2_source"] - current["ncasc_bias"],
        current["tail"] - current["pair_out"] - current["pair_ref"],
        current["pair_out"] + current["ncasc_out"] - current["fold_sink_out"],
        current["pair_ref"] + current["ncasc_ref"] - current["fold_sink_ref"],
        current["pcasc_ref"] - current["ncasc_ref"],
        current["pmirror_ref"] - current["pcasc_ref"],
        current["pmirror_out"] - current["pcasc_out"],
        current["pcasc_out"] - current["ncasc_out"],
    ])


def _diode(part, target, voltage_of, low, high):
    """The node voltage at which a diode-connected part carries target."""
    def excess(value):
        vgs = voltage_of(value)
        return part.current(vgs, vgs) - target
    try:
        return brentq(excess, low, high, xtol=1e-7)
    except ValueError:
        raise ModelError(f"{part.name} cannot carry {target * 1e6:.3g} uA as a diode") from None


def start(found, ibias, vref, vdd):
    """A starting point from the diodes and the branch currents they set."""
    gate = _diode(found["nbias"], ibias, lambda value: value, 0.05, 1.3)

    def branch(role, vds=0.3):
        return found[role].current(gate, vds)

    vbp1 = _diode(found["pbias"], branch("vbp1_sink"), lambda value: vdd - value, vdd - 1.25, vdd - 0.05)
    vbp2 = _diode(found["pcasc_bias"], branch("vbp2_sink"), lambda value: vdd - value, vdd - 1.25, vdd - 0.05)
    vbn2_current = found["vbn2_source"].current(vdd - vbp1, 0.5)
    vbn2 = _diode(found["ncasc_bias"], vbn2_current, lambda value: value, 0.05, 1.25)
    tail_current = found["tail"].current(vdd - vbp1, 0.5)
    pair = found["pair_out"]
    vsg = brentq(lambda value: pair.current(value, 0.4) - tail_current / 2, *pair.vgs_range, xtol=1e-6)
    cascode = branch("fold_sink_out", 0.2) - tail_current / 2
    mir = _diode(found["pmirror_ref"], max(cascode, 1e-9), lambda value: vdd - value, vdd - 1.25, vdd - 0.05)
    return np.array([gate, vbp1, vbp2, vbn2, vref + vsg, 0.2, 0.2, mir, vdd - 0.2, vdd - 0.2, 0.0])


def solve_bias(found, ibias, vref, vdd):
    """Node voltages of the closed loop at DC, with OUT and IN at VREF plus the input offset."""
    guess = start(found, ibias, vref, vdd)
    solution = root(_residuals, guess, args=(found, ibias, vref, vdd), method="hybr", options={"xtol": 1e-10})
    residual = np.max(np.abs(_residuals(solution.x, found, ibias, vref, vdd)))
    if not solution.success or residual > 1e-4:
        raise ModelError(f"the bias did not settle ({solution.message.strip()}, largest KCL error "
                         f"{residual:.3g} uA)")
    return _nodes(solution.x, found, vref, vdd)


# ----------------------------------------------------------------------------
# Small signal of the core
# ----------------------------------------------------------------------------

WIRED = ("IN", "OUT", "core_out", "fold_out", "fold_ref", "mir", "IN_OUT")
CORE_NODES = ("tail", "fold_out", "fold_ref", "mir", "pm_ref", "pm_out", "core_out")

# (drain, gate, source, bulk) of each core part; other nets are AC ground,
# IN is the input
CORE_PARTS = {
    "tail":          ("tail", "vbp1", "vdd", "vdd"),
    "pair_out":      ("fold_out", "in", "tail", "tail"),
    "pair_ref":      ("fold_ref", "vref", "tail", "tail"),
    "fold_sink_out": ("fold_out", "ibias", "vss", "vss"),
    "fold_sink_ref": ("fold_ref", "ibias", "vss", "vss"),
    "ncasc_out":     ("core_out", "vbn2", "fold_out", "vss"),
    "ncasc_ref":     ("mir", "vbn2", "fold_ref", "vss"),
    "pcasc_out":     ("core_out", "vbp2", "pm_out", "vdd"),
    "pcasc_ref":     ("mir", "vbp2", "pm_ref", "vdd"),
    "pmirror_out":   ("pm_out", "mir", "vdd", "vdd"),
    "pmirror_ref":   ("pm_ref", "mir", "vdd", "vdd"),
}


def core_matrix(points):
    """Nodal conductance matrix of the core and the column that IN drives.

    Each part's drain current is gm vgs + gmb vbs + gds vds in small signal,
    for either channel type, with every figure positive.
    """
    index = {node: number for number, node in enumerate(CORE_NODES)}
    matrix = np.zeros((len(CORE_NODES), len(CORE_NODES)))
    drive = np.zeros(len(CORE_NODES))

    def add(row, node, value):
        if node in index:
            matrix[index[row], index[node]] += value
        elif node == "in":
            drive[index[row]] -= value

    for name, (drain, gate, source, bulk) in CORE_PARTS.items():
        point = points[name]
        terms = ((gate, point.gm), (bulk, point.gmb), (drain, point.gds),
                 (source, -(point.gm + point.gmb + point.gds)))
        for row, sign in ((drain, 1.0), (source, -1.0)):
            if row not in index:
                continue
            for node, value in terms:
                add(row, node, sign * value)
    return matrix, drive, index


def core_response(points):
    """DC gain from IN to core_out, the output resistance and each part's noise transfer."""
    matrix, drive, index = core_matrix(points)
    try:
        inverse = np.linalg.inv(matrix)
    except np.linalg.LinAlgError:
        raise ModelError("the core's small-signal matrix is singular") from None
    out = index["core_out"]
    gain = float((inverse @ drive)[out])
    resistance = float(inverse[out, out])
    transfer = {}
    for name, (drain, _, source, _) in CORE_PARTS.items():
        # A noise current from source to drain inside the part leaves the
        # drain node and enters the source node.
        value = 0.0
        if drain in index:
            value -= inverse[out, index[drain]]
        if source in index:
            value += inverse[out, index[source]]
        transfer[name] = float(value)
    return gain, resistance, transfer


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    """A predicted figure under the name that a bench or the specification prints it."""
    name:  str
    value: float
    unit:  str
    label: str


@dataclass
class Prediction:
    corner:  object
    nodes:   dict
    points:  dict
    figures: dict = field(default_factory=dict)
    hand:    dict = field(default_factory=dict)

    def add(self, name, value, unit, label, hand_value=None):
        self.figures[name] = Figure(name, float(value), unit, label)
        if hand_value is not None:
            self.hand[name] = Figure(name, float(hand_value), unit, label)


def loop_margin(transfer, frequencies):
    """Phase margin in degrees of a loop gain sampled on rising frequencies, at its first unity crossing."""
    magnitude = np.abs(transfer)
    below = np.flatnonzero(magnitude < 1.0)
    if magnitude[0] <= 1.0 or below.size == 0:
        raise ModelError("the loop gain does not cross unity inside the frequency grid")
    index = below[0]
    phase = np.unwrap(np.angle(transfer))
    # Linear in log frequency between the two samples around the crossing
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = low / (low - high)
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    frequency = math.exp(math.log(frequencies[index - 1])
                         + fraction * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
    return 180.0 + math.degrees(crossing), frequency


def charge_gain(feedback, total, core_gain, follower_gain):
    """Closed-loop charge gain in V/C: 1 / Cf less the error of the loop gain at DC."""
    loop = abs(core_gain) * follower_gain * feedback / total
    return 1 / feedback / (1 + 1 / loop), loop


def input_noise(points, transfer, gain, frequencies, temperature, thermal=None):
    """Input-referred voltage noise density of the core, V2/Hz, at each frequency.

    thermal, where given, replaces each part's white drain noise (A2/Hz) with
    its own figure, as the thesis's 8kT/3 gm does.
    """
    total = np.zeros(len(frequencies))
    for name in CORE_PARTS:
        point = points[name]
        if thermal is None:
            density = point.noise(frequencies, temperature)
        else:
            density = thermal[name] + point.gm ** 2 * point.flicker / np.asarray(frequencies) ** point.flicker_exponent
        total = total + transfer[name] ** 2 * density
    return total / gain ** 2


# ----------------------------------------------------------------------------
# Output swing
# ----------------------------------------------------------------------------

SWING_STEP = 0.01


@functools.cache
def bench_module(name):
    """One of the Python benches of benches/csa, loaded once from its file, such as the
    linearity post script whose range and deviation rules the model applies."""
    import importlib.util

    path = PROJECT_ROOT / "benches" / "csa" / f"{name}.py"
    loader = importlib.util.spec_from_file_location(f"csa_bench_{name}", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def output_swing(found, nodes, points, vdd, feedback, total):
    """OUT's rise against the charge, as core_out rises and the output branch leaves saturation.

    Each step holds the output branch's current and the fold node, solves
    pm_out and OUT again, and takes the loop gain from the core's small
    signal there. Returns (charge in C, OUT's rise in V), ending where the
    branch can no longer carry its current.
    """
    current = points["pcasc_out"].id
    mirror, cascode = found["pmirror_out"], found["pcasc_out"]
    follower, sink = found["follower"], found["follower_sink"]
    vsg_mirror = vdd - nodes["mir"]
    rises, gains = [0.0], []
    state = dict(points)
    for step in np.arange(0.0, vdd, SWING_STEP):
        core = nodes["core_out"] + step

        def excess(pm_out):
            return cascode.current(pm_out - nodes["vbp2"], pm_out - core, vdd - pm_out) - \
                mirror.current(vsg_mirror, vdd - pm_out)

        low, high = core + 1e-4, vdd - 1e-4
        if low >= high or excess(low) > 0 or excess(high) < 0:
            break
        pm_out = brentq(excess, low, high, xtol=1e-7)
        if abs(cascode.current(pm_out - nodes["vbp2"], pm_out - core, vdd - pm_out) - current) > 0.05 * current:
            break

        def follower_excess(out):
            return follower.current(core - out, vdd - out, out) - sink.current(nodes["ibias"], out)

        bottom = max(nodes["out"] - 0.2, 0.05)
        if not bottom < core or follower_excess(bottom) * follower_excess(core) > 0:
            # The follower cannot carry its sink's current at any OUT below core_out
            break
        out = brentq(follower_excess, bottom, core, xtol=1e-7)
        state["pcasc_out"] = cascode.point(pm_out - nodes["vbp2"], pm_out - core, vdd - pm_out)
        state["pmirror_out"] = mirror.point(vsg_mirror, vdd - pm_out)
        state["ncasc_out"] = found["ncasc_out"].point(nodes["vbn2"] - nodes["fold_out"], core - nodes["fold_out"],
                                                      nodes["fold_out"])
        gain, _, _ = core_response(state)
        follower_point = follower.point(core - out, vdd - out, out)
        sink_point = sink.point(nodes["ibias"], out)
        follower_gain = follower_point.gm / (follower_point.gm + follower_point.gmb + follower_point.gds
                                             + sink_point.gds)
        closed, _ = charge_gain(feedback, total, gain, follower_gain)
        gains.append(closed)
        if step:
            rises.append(out - nodes["out"])
        if len(gains) > 1 and gains[-1] < 0.5 * gains[0]:
            break
    rises = np.array(rises[:len(gains)])
    gains = np.array(gains)
    if rises.size < 2:
        raise ModelError("the output branch leaves saturation at rest")
    # dq = dV / G, integrated along OUT's rise
    charges = np.concatenate([[0.0], np.cumsum(np.diff(rises) * 2 / (gains[1:] + gains[:-1]))])
    return charges, rises


def linearity(charges, rises, largest, top_fc):
    """The bench's input range and nonlinearity, applied to the model's OUT steps, with the
    nonlinearity fitted up to top_fc, the charge of the input range row."""
    script = bench_module("linearity")
    if top_fc not in script.CHARGES_FC:
        raise ModelError(f"the input range row's {top_fc:g} fC is not a charge of the linearity bench "
                         f"({', '.join(f'{charge:g}' for charge in script.CHARGES_FC)} fC)")
    usable = [charge for charge in script.CHARGES_FC if charge * 1e-15 <= charges[-1]]
    if len(usable) < script.FEWEST_CHARGES or top_fc not in usable:
        raise ModelError(f"the output swings only {charges[-1] * 1e15:.1f} fC before the branch leaves saturation")
    peaks = {charge: float(np.interp(charge * 1e-15, charges, rises)) for charge in usable}
    capped = max(usable) == max(script.CHARGES_FC) and largest
    return script.input_range(peaks), script.deviation(peaks, top_fc), capped


def branch_spread(sink, tail, vbp1_sink, pbias):
    """Standard deviation in A of the folded branch current from mirror mismatch.

    Each argument is (current in A, relative spread) of one side's fold sink,
    the tail, and the two mirror devices between IBIAS and the tail. With the
    loop closed the pair splits the tail so that both branches carry the mean
    of the two sinks less half the tail; nbias scales sinks and tail alike and
    drops out.
    """
    (sink_current, sink_spread), (tail_current, tail_spread) = sink, tail
    chain = tail_spread ** 2 + vbp1_sink[1] ** 2 + pbias[1] ** 2
    return np.sqrt(2 * (sink_current / 2 * sink_spread) ** 2 + (tail_current / 2) ** 2 * chain)


def predict(sizing, corner, tables, folder=None, wiring=None, *, conditions):
    """Every figure of the specification and the benches that the model gives at one corner,
    under the specification's conditions (umbis.blocks.csa.spec.Conditions).

    wiring holds the routing capacitance of nets in farads, IN_OUT the coupling across Cf; a
    schematic has none.
    """
    wiring = {net: float(wiring.get(net, 0.0)) for net in WIRED} if wiring else dict.fromkeys(WIRED, 0.0)
    # The sizing carries the VREF and IBIAS it was sized for, and the benches
    # drive the specification's, so the two must agree.
    for name, sized, given in (("VREF", sizing.vref_v, conditions.vref_v),
                               ("IBIAS", sizing.ibias_ua * 1e-6, conditions.ibias_a)):
        if not math.isclose(sized, given, rel_tol=1e-9, abs_tol=1e-15):
            raise ModelError(f"the sizing was made for {name} = {sized:g}, and the specification's "
                             f"conditions give {given:g}")
    detector, load = conditions.detector_f, conditions.load_f
    peaking, order = conditions.peaking_s, conditions.shaper_order
    found = parts(sizing, tables)
    vdd, vref, ibias = corner.vdd, conditions.vref_v, conditions.ibias_a
    temperature = corner.temp + 273.15
    nodes = solve_bias(found, ibias, vref, vdd)
    bias = terminals(nodes, vdd)
    points = {name: found[name].point(*bias[name]) for name in bias}
    result = Prediction(corner, nodes, points)

    # Supply
    supply = ibias + sum(points[name].id for name in ("pbias", "pcasc_bias", "vbn2_source", "tail",
                                                     "pmirror_out", "pmirror_ref", "follower"))
    result.add("supply.idd_ua", supply * 1e6, "uA", "supply current, IBIAS included")

    # Input pair, with the thesis's 2 ID / Vov beside it
    pair = points["pair_out"]
    overdrive = pair.vgs - pair.vth if pair.vgs > pair.vth else pair.vdsat
    result.add("model.pair_gm_us", pair.gm * 1e6, "uS", "gm of one input device",
               hand.transconductance_from_overdrive(pair.id, overdrive) * 1e6)

    # Core gain
    gain, resistance, transfer = core_response(points)
    ncasc, pcasc, mirror = points["ncasc_out"], points["pcasc_out"], points["pmirror_out"]
    sink, fold = points["fold_sink_out"], hand.parallel(1 / points["fold_sink_out"].gds, 1 / points["pair_out"].gds)
    square_law = hand.voltage_gain(pair.gm, hand.cascode_output_resistance(
        pcasc.gm, 1 / pcasc.gds, 1 / mirror.gds, ncasc.gm, 1 / ncasc.gds, 1 / sink.gds, 1 / pair.gds))
    result.add("openloop.dc_gain_db", 20 * math.log10(abs(gain)), "dB", "core DC gain",
               20 * math.log10(square_law))
    result.add("model.core_resistance_mohm", resistance / 1e6, "Mohm", "core_out resistance")

    # Follower and feedback
    follower, follower_sink = points["follower"], points["follower_sink"]
    follower_gain = follower.gm / (follower.gm + follower.gmb + follower.gds + follower_sink.gds)
    square = mim_capacitance(corner, sizing.cf.w, sizing.cf.l)
    feedback = square / 2 + wiring["IN_OUT"]
    input_capacitance = pair.cgg + wiring["IN"]
    total = detector + feedback + input_capacitance
    closed, loop = charge_gain(feedback, total, gain, follower_gain)
    result.add("charge.gain_mv_fc", closed * 1e-12, "mV/fC", "charge gain, 1 / Cf less the loop-gain error")
    result.add("model.loop_gain_db", 20 * math.log10(loop), "dB", "loop gain at DC, RST low")
    result.add("model.follower_gain", follower_gain, "V/V", "follower gain")

    # Noise behind the shaper
    frequencies = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 601)
    density = input_noise(points, transfer, gain, frequencies, temperature)
    enc = enc_from_spectrum(frequencies, density, total, peaking, order)
    # The thesis's (3.30) as drain noise: 8kT / (3 gm) at the gate times gm2
    thermal = {name: 8 * 1.380649e-23 * temperature / 3 * points[name].gm for name in CORE_PARTS}
    hand_density = input_noise(points, transfer, gain, frequencies, temperature, thermal)
    result.add("noise.enc_e", enc, "e-", f"ENC behind CR-RC{order} of {peaking * 1e6:g} us",
               enc_from_spectrum(frequencies, hand_density, total, peaking, order))
    for frequency in (1e4, 1e6):
        value = float(np.interp(math.log10(frequency), np.log10(frequencies), density))
        result.add(f"model.input_noise_{frequency:.0e}_nv", math.sqrt(value) * 1e9, "nV/rtHz",
                   f"input-referred noise density at {frequency:g} Hz")

    # core_out window and device saturation
    floor = nodes["fold_out"] + ncasc.vdsat
    ceiling = nodes["pm_out"] - pcasc.vdsat
    result.add("model.window_floor_mv", (nodes["core_out"] - floor) * 1e3, "mV", "core_out above its floor")
    result.add("model.window_ceiling_mv", (ceiling - nodes["core_out"]) * 1e3, "mV", "core_out below its ceiling")
    tightest = min(points.values(), key=lambda point: point.margin if point.part != "reset_switch" else math.inf)
    result.add("model.saturation_mv", tightest.margin * 1e3, "mV", f"least VDS above vdsat ({tightest.part})")
    swing_charges, rises = output_swing(found, nodes, points, vdd, feedback, total)
    range_fc, deviation_pct, _ = linearity(swing_charges, rises, False, conditions.range_fc)
    result.add("linearity.range_fc", range_fc, "fC", "input range by the bench's 2 % rule at its charges")
    result.add("linearity.deviation_pct", deviation_pct, "%", f"nonlinearity from 1 to {conditions.range_fc:g} fC")
    result.add("model.swing_fc", swing_charges[-1] * 1e15, "fC", "charge at which the output branch gives out")

    # Folded branch under mirror mismatch
    def spread(point, part):
        device = part.device
        return point.id, kit.current_spread(device.model, point.gm / point.id, part.width, device.l)

    sigma = branch_spread(spread(points["fold_sink_out"], found["fold_sink_out"]),
                          spread(points["tail"], found["tail"]),
                          spread(points["vbp1_sink"], found["vbp1_sink"]),
                          spread(points["pbias"], found["pbias"]))
    result.add("model.branch_ua", ncasc.id * 1e6, "uA", "folded branch current")
    result.add("model.branch_sigma_ua", sigma * 1e6, "uA", "its standard deviation from mirror mismatch")

    # Reset pedestal. When RST falls, the switch's channel charge goes to IN,
    # because its other side sees only the reset resistor, and its
    # gate-to-IN capacitance couples the RST step to IN as well.
    switch = found["reset_switch"].point(vdd - nodes["in"], 0.05, nodes["in"])
    channel = switch.cgg * max(vdd - nodes["in"] - switch.vth, 0.0)
    overlap = switch.cgd * vdd
    result.add("charge.pedestal_mv", (channel + overlap) / feedback * 1e3, "mV", "reset pedestal at OUT")

    # Loop gain from pole estimates
    cc = mim_capacitance(corner, sizing.cc.w, sizing.cc.l)
    core_node = cc + ncasc.cdd + pcasc.cdd + follower.cgd + follower.cgs * (1 - follower_gain) + wiring["core_out"]
    fold_node = pair.cdd + sink.cdd + ncasc.cgs + max(wiring["fold_out"], wiring["fold_ref"])
    mirror_node = points["pmirror_out"].cgg + points["pmirror_ref"].cgg + points["pcasc_ref"].cdd + wiring["mir"]
    # OUT drives Cf in series with the capacitance at IN
    out_node = load + feedback * (detector + input_capacitance) / total + follower_sink.cdd + wiring["OUT"]
    poles = {
        "core_out": 1 / (resistance * core_node),
        "fold":     (ncasc.gm + ncasc.gmb) / fold_node,
        "out":      (follower.gm + follower.gmb + follower.gds + follower_sink.gds) / out_node,
    }
    mirror_pole = points["pmirror_ref"].gm / mirror_node
    omega = 2 * math.pi * np.logspace(0, 10, 4001)
    s = 1j * omega
    forward = abs(gain) * follower_gain / ((1 + s / poles["core_out"]) * (1 + s / poles["fold"]) * (1 + s / poles["out"]))
    forward = forward * (1 + s / (2 * mirror_pole)) / (1 + s / mirror_pole)
    beta_low = feedback / total
    margin, crossing = loop_margin(forward * beta_low, omega / (2 * math.pi))
    result.add("loop.phase_margin_deg", margin, "deg", f"phase margin, RST low, crossing {crossing / 1e6:.2f} MHz")
    reset = reset_resistance(sizing, corner, folder) + 1 / max(switch.gds, 1e-12)
    beta_high = (1 + s * reset * feedback) / (1 + s * reset * total)
    margin, crossing = loop_margin(forward * beta_high, omega / (2 * math.pi))
    result.add("loop.phase_margin_reset_deg", margin, "deg", f"phase margin, RST high, crossing {crossing / 1e6:.2f} MHz")
    result.add("model.reset_resistance_mohm", reset / 1e6, "Mohm", "reset path resistance")
    return result
