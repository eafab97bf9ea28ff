# ----------------------------------------------------------------------------
# search.py : area-first sizing search of the CSA
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from umbis import UmbisError, kit, lut
from umbis.blocks.csa import model
from umbis.enc import ELECTRON_CHARGE as ELECTRON

NBIAS_UNITS = 2
SWITCH = {"model": kit.NFET_LVT, "w": 0.42, "l": 0.15, "nf": 1, "count": 1}
RESISTOR = {"model": kit.XHIGH_0P35, "w": kit.XHIGH_RESISTORS[kit.XHIGH_0P35]}
SEGMENT_UM = 50.0

# The search's fixed settings: pool size, climbs, rounds, area-fit points, seed
POOL = 2000
STARTS = 8
ROUNDS = 60
FIT_POINTS = 60
SEED = 20261223

# Frequencies of the vectorised noise and loop estimates
NOISE_FREQUENCIES = np.logspace(2, 8, 121)
LOOP_FREQUENCIES = np.logspace(3, 9, 241)


class SearchError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Variables
# ----------------------------------------------------------------------------

def _lengths(model, least=0.0, most=math.inf):
    return tuple(length for length in lut.device(model).grid.length if least <= length <= most)


# Every group takes one finger width of a table, so the tables are exact in
# width, and lengths on the table's grid, so they are exact in length too.
# The cascode bias diodes take the kit's least width, so that a diode can be
# weak enough to set the cascode gates well above the fold and mirror nodes.
# The pool draws from the lengths and finger counts below; the options of
# the climbs run over the whole grid of each group's table.
NARROW = 0.42
NARROW_LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)
GROUPS = {
    "n_unit":     (kit.NFET_LVT,    None,   _lengths(kit.NFET_LVT, 0.5),       (1, 2, 3)),
    "p_unit":     (kit.PFET_LVT,    None,   _lengths(kit.PFET_LVT, 0.5),       (1, 2, 3)),
    "pair":       (kit.PFET_LVT,    None,   _lengths(kit.PFET_LVT, 0.45, 1.5), (2, 4, 6, 8, 10, 12, 16, 20, 24)),
    "ncasc":      (kit.NFET_LVT,    None,   _lengths(kit.NFET_LVT, 0.35, 4.0), (1, 2, 3, 4, 6, 8)),
    "pcasc":      (kit.PFET_LVT,    None,   _lengths(kit.PFET_LVT, 0.35, 4.0), (1, 2, 3, 4, 6, 8)),
    "pmirror":    (kit.PFET_LVT,    None,   _lengths(kit.PFET_LVT, 0.35, 4.0), (1, 2, 3, 4, 6)),
    "follower":   (kit.NFET_NATIVE, None,   _lengths(kit.NFET_NATIVE, 0.6),    (1,)),
    "ncasc_bias": (kit.NFET_LVT,    NARROW, NARROW_LENGTHS,                    (1, 2)),
    "pcasc_bias": (kit.PFET_LVT,    NARROW, NARROW_LENGTHS,                    (1, 2)),
}


def finger_width(name):
    device_model, width = GROUPS[name][:2]
    return width if width is not None else lut.device(device_model).finger_width


def table_kinds():
    """{(model, finger width): lengths} of the tables the search reads, the reset switch's included."""
    kinds = {(SWITCH["model"], SWITCH["w"]): {SWITCH["l"]}}
    for name, (device_model, width, lengths, _) in GROUPS.items():
        kinds.setdefault((device_model, finger_width(name)), set()).update(lengths)
    return {key: tuple(sorted(value)) for key, value in kinds.items()}


def search_tables(corners, folder, workers=1, kit_name=kit.DEFAULT_KIT):
    """Builds the narrow tables the search needs beside the full tables, where none that reads
    back with the same grid, width and kit is there already; returns their paths."""
    paths = []
    for (device_model, width), lengths in table_kinds().items():
        if width == lut.device(device_model).finger_width:
            continue
        grid = model.kind_grid(device_model, lengths)
        wanted = []
        for corner in corners:
            path = lut.table_path(folder, device_model, corner.name, model.tag(width))
            try:
                lut.load(path, device_model, corner, grid=grid, finger_width=width, kit_name=kit_name)
                paths.append(path)
            except lut.LutError:
                wanted.append(corner)
        if wanted:
            paths += lut.build([device_model], wanted, folder, workers, grids={device_model: grid},
                               widths={device_model: width}, kit_name=kit_name,
                               tags={device_model: model.tag(width)})
    return paths


def load_search_tables(corner, full_folder, narrow_folder, kit_name=kit.DEFAULT_KIT):
    """{(model, finger width): Table} of every kind the search reads at one corner."""
    tables = {}
    for (device_model, width), lengths in table_kinds().items():
        if width == lut.device(device_model).finger_width:
            path = lut.table_path(full_folder, device_model, corner.name)
            tables[(device_model, width)] = lut.load(path, device_model, corner, kit_name=kit_name)
        else:
            path = lut.table_path(narrow_folder, device_model, corner.name, model.tag(width))
            tables[(device_model, width)] = lut.load(path, device_model, corner,
                                                     grid=model.kind_grid(device_model, lengths),
                                                     finger_width=width, kit_name=kit_name)
    return tables


# VREF is not searched: every bench drives the VREF pin at the spec's
# vref_v, and signoff gives a deck no per-block parameter, so a point sized
# for another VREF would be signed off at a bias it was not sized for.
CC_SIDES = (5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0)
RESET_SEGMENTS = tuple(range(4, 19))


# ----------------------------------------------------------------------------
# Options from the specification
# ----------------------------------------------------------------------------

# The pool is drawn only from the part of each option list given here and in
# the finger lists of GROUPS, so that the CSA's own specification draws the
# pool that it drew before the options followed the specification. The
# climbs move over every option.
POOL_CURRENTS = {
    "tail":     tuple(range(8, 25)),
    "extra":    tuple(range(1, 7)),
    "follower": tuple(range(2, 9)),
}

# Over 3000 points near the committed sizing, the 102 that kept 20 mV above
# vdsat at every corner drew 0.94 to 0.98 of their units' nominal current at
# their corner of most supply current, and the 9 that did of 3000 drawn over
# the whole option ranges drew 0.91 to 0.97. The unit budget counts every
# unit at 0.85, so that a point past it misses the supply bound anyway.
UNIT_FLOOR = 0.85
BIAS_LEGS  = 3
TABLE_FINGERS = lut.FINGERS
BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Options:
    """The values the search can give each variable, and the figures that set their ends."""
    lengths:      dict
    fingers:      dict
    currents:     dict
    sink_most:    int
    units_most:   int
    unit_a:       float
    tail_floor_a: float
    pair_reach:   float


def options(spec, gate_f):
    """Current and finger options for a specification; gate_f is the least gate capacitance of
    one input-pair finger (F).

    The least tail is the one whose pair could just meet the ENC bound at
    the weak-inversion limit of its white noise (2qI with n = 1, hottest
    corner) with the detector alone at IN. The pair's fingers stop at the
    first count whose gate capacitance reaches the detector's, past which
    its noise only rises.
    """
    if not (math.isfinite(gate_f) and gate_f > 0):
        raise SearchError(f"the least gate capacitance of a pair finger must be positive, not {gate_f!r}")
    unit = spec.ibias_a / NBIAS_UNITS

    # Least tail from the noise row
    hottest = max(corner.temp for corner in kit.corners(spec.limits)) + 273.15
    thermal = BOLTZMANN * hottest / ELECTRON
    charge = spec.bounds("enc")[1] * ELECTRON
    tail_floor = 8 * thermal ** 2 * spec.detector_f ** 2 * float(shaper_weights(spec).sum()) * ELECTRON / charge ** 2
    tail_least = max(1, math.ceil(tail_floor / unit - 1e-9))

    # Unit budget from the supply row
    def sink_least(tail):
        return (tail + 1) // 2 + 1

    most = spec.bounds("supply_current")[1] * 1e-6
    if not math.isfinite(most):
        raise SearchError("the supply_current row gives no most current, so the units have no budget")
    budget = math.floor((most - spec.ibias_a) / (UNIT_FLOOR * unit) + 1e-9) - BIAS_LEGS
    units_most = max(budget, 2 * sink_least(tail_least) + 1)
    tail_most = tail_least
    while 2 * sink_least(tail_most + 1) + 1 <= units_most:
        tail_most += 1
    sink_most = (units_most - 1) // 2
    currents = {
        "tail":     tuple(range(tail_least, tail_most + 1)),
        "extra":    tuple(range(1, sink_most - (tail_least + 1) // 2 + 1)),
        "follower": tuple(range(1, units_most - 2 * sink_least(tail_least) + 1)),
    }

    # Finger counts
    reach = spec.detector_f / gate_f
    fingers = {}
    for name, (_, _, _, own) in GROUPS.items():
        counts = list(own) + [count for count in TABLE_FINGERS if count > max(own)]
        if name == "pair":
            # The floorplan interdigitates the pair, so its counts stay even
            counts = [count for count in counts if count % 2 == 0]
            past = next((count for count in counts if count >= reach), counts[-1])
            counts = [count for count in counts if count <= past]
        fingers[name] = tuple(counts)
    lengths = {name: table_lengths(name) for name in GROUPS}
    return Options(lengths, fingers, currents, sink_most, units_most, unit, tail_floor, reach)


def table_lengths(name):
    """The lengths of the table that a group reads: the full table's whole grid, or the narrow one's."""
    device_model, width, lengths, _ = GROUPS[name]
    full = lut.device(device_model)
    return tuple(full.grid.length) if finger_width(name) == full.finger_width else tuple(lengths)


def least_gate_f(tables):
    """Least gate capacitance of one input-pair finger at its least length, over the VGS axis of
    every corner's table at VDS 0.6 V."""
    device_model, _, lengths, _ = GROUPS["pair"]
    width = finger_width("pair")
    least = math.inf
    for found in tables.values():
        table = found[(device_model, width)]
        vgs = np.asarray(table.grid.vgs, dtype=float)
        cgg = table.at_vgs(np.full(vgs.shape, min(lengths)), vgs, np.full(vgs.shape, 0.6), 0.0, 1,
                           strict=False)["cgg_w"] * width
        if np.any(np.isfinite(cgg)):
            least = min(least, float(np.nanmin(cgg)))
    if not math.isfinite(least):
        raise SearchError("no table gives the input pair's gate capacitance")
    return least


def variable_label(name):
    """A variable of moves() in words."""
    if "." in name:
        store, group = name.split(".", 1)
        return f"{'L' if store == 'length' else 'fingers'} of {group}"
    return {"tail": "tail units", "sink": "fold sink units", "follower": "follower sink units",
            "vref": "VREF"}.get(name, name)


def end_reason(name, side, options):
    """Why the options of a variable end where they do, on the given side."""
    if side == "only":
        return "its only option"
    if name.startswith("length."):
        group = name.split(".", 1)[1]
        device = kit.transistor(GROUPS[group][0])
        listed = options.lengths[group]
        if side == "least":
            kit_end = " and the kit's least" if listed[0] <= device.length_min else ""
            return f"the table's first length{kit_end}"
        # ngspice loads no model at the kit's upper bin edge, so a last length within 1 % of it is the kit's end
        if listed[-1] >= 0.99 * device.length_max:
            return f"the table's last length, below the kit's bin edge of {device.length_max:g} um"
        return f"the table's last length (the kit's models reach {device.length_max:g} um)"
    if name.startswith("fingers."):
        if side == "least":
            return "its least finger count"
        if name == "fingers.pair" and options.fingers["pair"][-1] < max(TABLE_FINGERS):
            return (f"the first count whose gate capacitance reaches the detector's "
                    f"({options.pair_reach:.0f} fingers)")
        return "the tables' last finger count"
    if side == "least":
        if name == "tail":
            return (f"the least tail whose pair could meet the ENC bound "
                    f"({options.tail_floor_a * 1e6:.3g} uA at the white-noise limit)")
        return "one unit more than half the tail" if name == "sink" else "one unit"
    return f"the unit budget of the supply bound ({options.units_most} sink units)"


def within(found, wanted):
    """The options of found that wanted holds, or all of found where it holds none."""
    inside = tuple(value for value in found if value in wanted)
    return inside or tuple(found)


def distinct(candidates):
    """The candidates without repeats, each kept where it first appears."""
    keys = zip(*([candidates.length[name] for name in GROUPS] + [candidates.fingers[name] for name in GROUPS]
                 + [candidates.tail, candidates.sink, candidates.follower, candidates.vref]))
    seen, kept = set(), []
    for index, key in enumerate(keys):
        key = tuple(float(value) for value in key)
        if key not in seen:
            seen.add(key)
            kept.append(index)
    return candidates.take(np.array(kept, dtype=int))


def ends(point, options):
    """(variable, value, side) of every variable of a single point that sits on an end of its options."""
    def side(value, listed):
        if len(listed) == 1:
            return "only"
        return "least" if value <= listed[0] else "most" if value >= listed[-1] else None

    found = []
    for name in GROUPS:
        for store, listed in (("length", options.lengths[name]), ("fingers", options.fingers[name])):
            value = getattr(point, store)[name][0]
            found.append((f"{store}.{name}", value, side(value, listed)))
    for key in ("tail", "follower"):
        found.append((key, getattr(point, key)[0], side(getattr(point, key)[0], options.currents[key])))
    sink = point.sink[0]
    found.append(("sink", sink, "most" if sink >= options.sink_most
                  else "least" if sink <= (point.tail[0] + 1) // 2 + 1 else None))
    return [item for item in found if item[2] is not None]


@dataclass
class Candidates:
    """Variables of N candidate sizings, one array each."""
    length:   dict = field(default_factory=dict)
    fingers:  dict = field(default_factory=dict)
    tail:     np.ndarray = None
    sink:     np.ndarray = None
    follower: np.ndarray = None
    vref:     np.ndarray = None

    def __len__(self):
        return len(self.vref)

    def take(self, index):
        index = np.atleast_1d(index)
        return Candidates({name: value[index] for name, value in self.length.items()},
                          {name: value[index] for name, value in self.fingers.items()},
                          self.tail[index], self.sink[index], self.follower[index], self.vref[index])

    @staticmethod
    def join(parts):
        return Candidates({name: np.concatenate([part.length[name] for part in parts]) for name in GROUPS},
                          {name: np.concatenate([part.fingers[name] for part in parts]) for name in GROUPS},
                          *(np.concatenate([getattr(part, key) for part in parts])
                            for key in ("tail", "sink", "follower", "vref")))


def draw(count, seed, vref, options):
    """Random candidates from the pool's part of the options, drawn from a fixed seed, all at VREF vref."""
    generator = np.random.default_rng(seed)
    length = {name: generator.choice(np.array(within(options.lengths[name], group[2])), count)
              for name, group in GROUPS.items()}
    fingers = {name: generator.choice(np.array(within(options.fingers[name], group[3])), count)
               for name, group in GROUPS.items()}
    pool = {key: np.array(within(options.currents[key], POOL_CURRENTS[key])) for key in POOL_CURRENTS}
    tail = generator.choice(pool["tail"], count)
    sink = (tail + 1) // 2 + generator.choice(pool["extra"], count)
    follower = generator.choice(pool["follower"], count)
    return Candidates(length, fingers, tail, sink, follower, np.full(count, float(vref)))


# ----------------------------------------------------------------------------
# Vectorised devices
# ----------------------------------------------------------------------------

class Group:
    """A device group of N candidates on one table: length, fingers per unit and units in parallel."""

    def __init__(self, table, length, fingers, units=1):
        self.table, self.length, self.fingers = table, np.asarray(length, float), np.asarray(fingers, float)
        self.width = self.fingers * table.finger_width * np.asarray(units, float)
        grid = table.grid
        self.vgs_range = (min(grid.vgs) + 0.02, max(grid.vgs) - 0.02)
        self.vds_range = (min(grid.vds), max(grid.vds))
        self.vsb_range = (min(grid.vsb), max(grid.vsb))

    def scaled(self, units):
        group = Group.__new__(Group)
        group.__dict__.update(self.__dict__)
        group.width = self.width * np.asarray(units, float)
        return group

    def figures(self, vgs, vds, vsb=0.0):
        vgs = np.clip(vgs, *self.vgs_range)
        vds = np.clip(vds, *self.vds_range)
        vsb = np.clip(vsb, *self.vsb_range)
        return self.table.at_vgs(self.length, vgs, vds, vsb, self.fingers, strict=False)

    def current(self, vgs, vds, vsb=0.0):
        return self._current(vgs, vds, vsb)[0]

    def _current(self, vgs, vds, vsb):
        vgs = np.clip(vgs, *self.vgs_range)
        vds = np.clip(vds, *self.vds_range)
        vsb = np.clip(vsb, *self.vsb_range)
        current, gm, gds = self.table.current_at(self.length, vgs, vds, vsb, self.fingers)
        return current * self.width, gm * self.width, gds * self.width

    def point(self, vgs, vds, vsb=0.0):
        values = self.figures(vgs, vds, vsb)
        found = {name[:-2]: value * self.width for name, value in values.items()
                 if name.endswith("_w") and name != "flicker_w"}
        found.update(vgs=vgs, vds=vds, vsb=vsb, vth=values["vth"], vdsat=values["vdsat"],
                     white_gamma=values["white_gamma"], flicker=values["flicker_w"] / self.width,
                     flicker_exponent=values["flicker_exponent"])
        return found

    def vgs_for(self, target, vds=None, vsb=0.0, steps=10):
        """VGS at which the group carries target; vds None makes it a diode (VDS = VGS).

        Newton steps on log current, where the current is close to
        exponential in weak inversion, each held to 0.15 V and inside the
        table's VGS range.
        """
        target = np.maximum(np.asarray(target, dtype=float), 1e-15)
        vgs = np.full(target.shape, 0.5 * (self.vgs_range[0] + self.vgs_range[1]))
        for _ in range(steps):
            current, gm, gds = self._current(vgs, vgs if vds is None else vds, vsb)
            slope = (gm + (gds if vds is None else 0.0)) / np.maximum(current, 1e-18)
            step = np.clip((np.log(target) - np.log(np.maximum(current, 1e-18))) / np.maximum(slope, 1e-3),
                           -0.15, 0.15)
            vgs = np.clip(vgs + np.nan_to_num(step), *self.vgs_range)
        return vgs


# ----------------------------------------------------------------------------
# Bias and small signal at one corner
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    """Figures of N candidates at one corner, before Cf, Cc and the reset resistor are chosen."""
    corner:        object
    supply:        np.ndarray
    gain:          np.ndarray
    resistance:    np.ndarray
    follower_gain: np.ndarray
    input_cap:     np.ndarray
    noise:         np.ndarray
    saturation:    np.ndarray
    floor:         np.ndarray
    ceiling:       np.ndarray
    core_cap:      np.ndarray
    fold_pole:     np.ndarray
    mirror_pole:   np.ndarray
    out_conductance: np.ndarray
    out_cap:       np.ndarray
    branch_floor:  np.ndarray
    pedestal_charge: np.ndarray
    switch_ohm:    np.ndarray
    feasible:      np.ndarray
    nodes:         dict = None


def groups(candidates, tables):
    found = {}
    for name in GROUPS:
        found[name] = Group(tables[(GROUPS[name][0], finger_width(name))], candidates.length[name],
                            candidates.fingers[name])
    return found


def bisect(balance, low, high, steps=48, tolerance=1e-7):
    """Node voltages between low and high where balance, rising with the node, crosses zero.

    Regula falsi with the Illinois step, which halves the kept end's value
    when the same end moves twice; wherever a step fails to halve the
    bracket, the next is a plain bisection, so the bracket at least halves
    every two steps even on an exponential balance. A node whose balance has
    one sign over the whole span stays at the end nearer zero.
    """
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    f_low, f_high = balance(low), balance(high)
    stuck_low = f_low > 0
    stuck_high = f_high < 0
    side = np.zeros(low.shape, int)
    halve = np.zeros(low.shape, bool)
    for _ in range(steps):
        width = high - low
        if np.all(width < tolerance):
            break
        gap = f_high - f_low
        with np.errstate(divide="ignore", invalid="ignore"):
            guess = np.where(gap > 0, (low * f_high - high * f_low) / gap, 0.5 * (low + high))
        inside = np.isfinite(guess) & (guess > low) & (guess < high) & ~halve
        guess = np.where(inside, guess, 0.5 * (low + high))
        value = balance(guess)
        above = value > 0
        high, f_high = np.where(above, guess, high), np.where(above, value, f_high)
        low, f_low = np.where(above, low, guess), np.where(above, f_low, value)
        f_low = np.where(above & (side == 1), f_low / 2, f_low)
        f_high = np.where(~above & (side == -1), f_high / 2, f_high)
        side = np.where(above, 1, -1)
        halve = (high - low) > 0.5 * width
    found = np.where(np.abs(f_low) < np.abs(f_high), low, high)
    return np.where(stuck_low, low, np.where(stuck_high, high, found))


def core_matrices(points):
    """Stacked nodal matrices of the core for N candidates, and the columns IN drives."""
    count = len(points["pair_out"]["gm"])
    index = {node: number for number, node in enumerate(model.CORE_NODES)}
    size = len(model.CORE_NODES)
    matrix = np.zeros((count, size, size))
    drive = np.zeros((count, size))
    for name, (drain, gate, source, bulk) in model.CORE_PARTS.items():
        point = points[name]
        terms = ((gate, point["gm"]), (bulk, point["gmb"]), (drain, point["gds"]),
                 (source, -(point["gm"] + point["gmb"] + point["gds"])))
        for row, sign in ((drain, 1.0), (source, -1.0)):
            if row not in index:
                continue
            for node, value in terms:
                if node in index:
                    matrix[:, index[row], index[node]] += sign * value
                elif node == "in":
                    drive[:, index[row]] -= sign * value
    return matrix, drive, index


def at_corner(candidates, corner, tables, spec, swing=0.1):
    """Bias every candidate at the corner and work out the figures that do not need Cf or Cc.

    The bias is solved branch by branch from the mirrors, as a designer would,
    and not as one system: the model of umbis.blocks.csa.model settles the
    chosen points afterwards.
    """
    vdd, vref, ibias = corner.vdd, candidates.vref, spec.ibias_a
    wiring = {net: spec.wiring_f().get(net, 0.0) for net in model.WIRED}
    group = groups(candidates, tables)
    n_unit, p_unit = group["n_unit"], group["p_unit"]
    count = len(candidates)

    # Mirrors from IBIAS
    gate_n = n_unit.scaled(NBIAS_UNITS).vgs_for(np.full(count, ibias))
    vbp1 = np.full(count, vdd - 0.5)
    for _ in range(3):
        source_p = p_unit.vgs_for(n_unit.current(gate_n, vbp1))
        vbp1 = vdd - source_p
    vbn2 = np.full(count, 0.7)
    for _ in range(3):
        vbn2 = group["ncasc_bias"].vgs_for(p_unit.current(source_p, vdd - vbn2))
    vbp2 = np.full(count, vdd - 0.7)
    for _ in range(3):
        vbp2 = vdd - group["pcasc_bias"].vgs_for(n_unit.current(gate_n, vbp2))

    # Follower, with OUT at VREF
    out = vref
    follower_sink = n_unit.scaled(candidates.follower)
    follower_current = follower_sink.current(gate_n, out)
    core = out + group["follower"].vgs_for(follower_current, vdd - out, out)

    # Tail, pair, fold nodes and the PMOS side, each node by bisection on its
    # current balance (a fixed-point loop swings between triode and cut-off)
    tail_group, sink_group = p_unit.scaled(candidates.tail), n_unit.scaled(candidates.sink)
    fold = np.full(count, 0.2)
    for _ in range(4):
        tail = bisect(lambda node: 2 * group["pair"].current(node - vref, node - fold)
                      - tail_group.current(source_p, vdd - node), vref, np.full(count, vdd))
        tail_current = tail_group.current(source_p, vdd - tail)
        fold = bisect(lambda node: sink_group.current(gate_n, node) - group["pair"].current(tail - vref, tail - node)
                      - group["ncasc"].current(vbn2 - node, core - node, node),
                      np.zeros(count), np.minimum(vbn2, core))
    branch = np.maximum(sink_group.current(gate_n, fold) - tail_current / 2, 1e-12)
    pm = bisect(lambda node: group["pcasc"].current(node - vbp2, node - core, vdd - node) - branch,
                np.maximum(vbp2, core), np.full(count, vdd))
    mir = vdd - group["pmirror"].vgs_for(branch, vdd - pm)

    # Operating points
    points = {
        "tail":          tail_group.point(source_p, vdd - tail),
        "pair_out":      group["pair"].point(tail - vref, tail - fold),
        "pair_ref":      group["pair"].point(tail - vref, tail - fold),
        "fold_sink_out": sink_group.point(gate_n, fold),
        "fold_sink_ref": sink_group.point(gate_n, fold),
        "ncasc_out":     group["ncasc"].point(vbn2 - fold, core - fold, fold),
        "ncasc_ref":     group["ncasc"].point(vbn2 - fold, mir - fold, fold),
        "pcasc_out":     group["pcasc"].point(pm - vbp2, pm - core, vdd - pm),
        "pcasc_ref":     group["pcasc"].point(pm - vbp2, pm - mir, vdd - pm),
        "pmirror_out":   group["pmirror"].point(vdd - mir, vdd - pm),
        "pmirror_ref":   group["pmirror"].point(vdd - mir, vdd - pm),
    }
    follower = group["follower"].point(core - out, vdd - out, out)
    sink = follower_sink.point(gate_n, out)

    # Core gain and noise
    # A candidate whose figures are not finite, or whose matrix is singular,
    # is solved on an identity matrix and marked infeasible, so that one bad
    # point cannot stop the batch.
    matrix, drive, index = core_matrices(points)
    usable = np.all(np.isfinite(matrix), axis=(1, 2)) & np.all(np.isfinite(drive), axis=1)
    usable &= np.abs(np.linalg.det(np.where(usable[:, None, None], matrix, np.eye(len(index))))) > 0
    matrix = np.where(usable[:, None, None], matrix, np.eye(len(index)))
    inverse = np.linalg.inv(matrix)
    out_node = index["core_out"]
    gain = np.einsum("nij,nj->ni", inverse, drive)[:, out_node]
    resistance = inverse[:, out_node, out_node]
    temperature = corner.temp + 273.15
    noise = np.zeros((count, len(NOISE_FREQUENCIES)))
    for name, (drain, _, source, _) in model.CORE_PARTS.items():
        transfer = np.zeros(count)
        if drain in index:
            transfer -= inverse[:, out_node, index[drain]]
        if source in index:
            transfer += inverse[:, out_node, index[source]]
        point = points[name]
        density = 4 * 1.380649e-23 * temperature * point["white_gamma"][:, None] * point["gm"][:, None] \
            + (point["gm"] ** 2 * point["flicker"])[:, None] / NOISE_FREQUENCIES[None, :] ** point["flicker_exponent"][:, None]
        noise += transfer[:, None] ** 2 * density
    noise /= gain[:, None] ** 2

    follower_gain = follower["gm"] / (follower["gm"] + follower["gmb"] + follower["gds"] + sink["gds"])

    # Charge that the reset switch leaves on IN when RST falls: its channel
    # and its gate-to-IN overlap, as in umbis.blocks.csa.model
    switch = Group(tables[(SWITCH["model"], SWITCH["w"])], np.full(count, SWITCH["l"]),
                   np.full(count, SWITCH["nf"])).point(vdd - vref, np.full(count, 0.05), vref)
    pedestal_charge = switch["cgg"] * np.maximum(vdd - vref - switch["vth"], 0.0) + switch["cgd"] * vdd
    supply = ibias + points["tail"]["id"] + 2 * branch + follower_current \
        + n_unit.current(gate_n, vbp1) + n_unit.current(gate_n, vbp2) + p_unit.current(source_p, vdd - vbn2)

    # Folded branch under mirror mismatch, as in umbis.blocks.csa.model
    def spread(point, group_of, device_model):
        current = point["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            relative = kit.current_spread(device_model, point["gm"] / current, group_of.width, group_of.length)
        return current, relative

    pbias = p_unit.point(source_p, source_p)
    vbp1_sink = n_unit.point(gate_n, vbp1)
    sigma = model.branch_spread(spread(points["fold_sink_out"], sink_group, kit.NFET_LVT),
                                spread(points["tail"], tail_group, kit.PFET_LVT),
                                spread(vbp1_sink, n_unit, kit.NFET_LVT), spread(pbias, p_unit, kit.PFET_LVT))
    with np.errstate(divide="ignore", invalid="ignore"):
        branch_floor = (branch - spec.design["mismatch_sigma"] * sigma) / branch

    margins = [point["vds"] - point["vdsat"] for point in points.values()]
    margins += [follower["vds"] - follower["vdsat"], sink["vds"] - sink["vdsat"]]
    saturation = np.min(np.stack(margins), axis=0)
    ncasc, pcasc, pair = points["ncasc_out"], points["pcasc_out"], points["pair_out"]
    ok = usable & np.isfinite(gain) & (branch > 1e-8) & np.all(np.isfinite(noise), axis=1)
    return Corner(
        corner=corner, supply=supply, gain=gain, resistance=resistance, follower_gain=follower_gain,
        input_cap=pair["cgg"] + wiring["IN"], noise=noise, saturation=saturation,
        floor=core - fold - ncasc["vdsat"], ceiling=pm - pcasc["vdsat"] - core,
        core_cap=ncasc["cdd"] + pcasc["cdd"] + follower["cgd"] + follower["cgs"] * (1 - follower_gain)
        + wiring["core_out"],
        fold_pole=(ncasc["gm"] + ncasc["gmb"]) / (pair["cdd"] + points["fold_sink_out"]["cdd"] + ncasc["cgs"]
                                                  + max(wiring["fold_out"], wiring["fold_ref"])),
        mirror_pole=points["pmirror_ref"]["gm"] / (points["pmirror_out"]["cgg"] + points["pmirror_ref"]["cgg"]
                                                   + points["pcasc_ref"]["cdd"] + wiring["mir"]),
        out_conductance=follower["gm"] + follower["gmb"] + follower["gds"] + sink["gds"],
        out_cap=sink["cdd"] + wiring["OUT"], branch_floor=branch_floor, pedestal_charge=pedestal_charge,
        switch_ohm=1 / np.maximum(switch["gds"], 1e-12),
        feasible=ok,
        nodes={"ibias": gate_n, "vbp1": vbp1, "vbp2": vbp2, "vbn2": vbn2, "tail": tail, "fold": fold,
               "pm": pm, "mir": mir, "core_out": core, "out": out, "branch": branch,
               "tail_current": tail_current})


# ----------------------------------------------------------------------------
# Passives and the figures that need them
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Passives:
    """MIM terms and the reset resistor's value per segment at one corner."""
    area_f_per_m2: float
    edge_m:        float
    segment_ohm:   float

    def mim(self, side_um):
        return self.area_f_per_m2 * (np.asarray(side_um) * 1e-6 + self.edge_m) ** 2


def passives(corner, folder=None):
    from umbis.blocks.csa.devices import ResetResistor

    area, edge = model.mim_terms(corner)

    class One:
        reset_resistor = ResetResistor(RESISTOR["model"], RESISTOR["w"], SEGMENT_UM, 1)

    return Passives(area, edge, model.reset_resistance(One, corner, folder))


def shaper_weights(spec):
    """|H|2 df of the CR-RC^n shaper on NOISE_FREQUENCIES, trapezoid rule, over the step peak squared."""
    from umbis.enc import shaper_gain, step_peak

    gain = shaper_gain(NOISE_FREQUENCIES, spec.peaking_s, spec.shaper_order) ** 2
    widths = np.zeros_like(NOISE_FREQUENCIES)
    steps = np.diff(NOISE_FREQUENCIES)
    widths[:-1] += steps / 2
    widths[1:] += steps / 2
    return gain * widths / step_peak(spec.shaper_order) ** 2


@dataclass
class Verdict:
    """The chosen passives and every figure's worst corner for N candidates."""
    cf_side:     np.ndarray
    cc_side:     np.ndarray
    segments:    np.ndarray
    figures:     dict
    feasible:    np.ndarray
    failing:     dict
    shortfall:   dict = None
    distance:    dict = None
    excess:      dict = None

    @property
    def violation(self):
        """Sum of every check's shortfall, each a fraction of its bound and clipped at one; zero when feasible."""
        return np.sum(np.stack(list(self.shortfall.values())), axis=0)

    def nearness(self):
        """(checks without a figure, sum of the other checks' unclipped shortfalls as fractions of
        their bounds) of each candidate; the less, the closer."""
        stacked = np.stack(list(self.excess.values()))
        infinite = ~np.isfinite(stacked)
        return infinite.sum(axis=0), np.where(infinite, 0.0, stacked).sum(axis=0)


def loop_margin(forward, beta, frequencies=LOOP_FREQUENCIES):
    """Phase margin of forward times beta over N rows of a frequency grid, NaN where it never crosses."""
    transfer = forward * beta
    magnitude = np.abs(transfer)
    below = magnitude < 1.0
    first = np.argmax(below, axis=1)
    crosses = below.any(axis=1) & (first > 0) & (magnitude[:, 0] > 1.0)
    rows = np.arange(transfer.shape[0])
    index = np.clip(first, 1, len(frequencies) - 1)
    phase = np.unwrap(np.angle(transfer), axis=1)
    low, high = np.log(magnitude[rows, index - 1]), np.log(magnitude[rows, index])
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = low / (low - high)
    crossing = phase[rows, index - 1] + fraction * (phase[rows, index] - phase[rows, index - 1])
    return np.where(crosses, 180.0 + np.degrees(crossing), np.nan)


def judge(candidates, results, spec, corner_passives, bounds=None):
    """Cf, Cc and the reset resistor for each candidate, and its figures at the worst corner."""
    bounds = bounds or spec.bounds
    count = len(candidates)
    lo, hi = bounds("charge_gain")
    # Layout coupling from IN to OUT adds to Cf
    across = spec.wiring_f().get("IN_OUT", 0.0)

    def gains(side):
        values = []
        for result, passive in zip(results, corner_passives):
            feedback = passive.mim(side) / 2 + across
            total = spec.detector_f + feedback + result.input_cap
            loop = np.abs(result.gain) * result.follower_gain * feedback / total
            values.append(1 / feedback / (1 + 1 / loop))
        return np.stack(values)

    # Cf at equal margins from both limits in log, by bisection on its side
    low, high = np.full(count, 3.0), np.full(count, 30.0)
    for _ in range(40):
        middle = (low + high) / 2
        values = gains(middle) * 1e-12
        excess = np.log(values.max(axis=0)) + np.log(values.min(axis=0)) - math.log(lo * hi)
        low, high = np.where(excess > 0, middle, low), np.where(excess > 0, high, middle)
    # The kit's generator centres the plate on the cell origin, so a side on a
    # 0.01 um step puts both edges on the 0.005 um grid.
    cf_side = np.round(np.round((low + high) / 2 / 0.01) * 0.01, 2)
    charge = gains(cf_side) * 1e-12

    weights = shaper_weights(spec)
    enc, range_fc, supply, dc_gain, saturation, window, pedestal, branch = [], [], [], [], [], [], [], []
    for result, passive, values in zip(results, corner_passives, charge):
        feedback = passive.mim(cf_side) / 2 + across
        pedestal.append(result.pedestal_charge / feedback * 1e3)
        total = spec.detector_f + feedback + result.input_cap
        enc.append(total * np.sqrt(result.noise @ weights) / 1.602176634e-19)
        range_fc.append(result.follower_gain * (result.ceiling + SWING_ALLOWANCE) / (values * 1e12) * 1e15)
        supply.append(result.supply * 1e6)
        dc_gain.append(20 * np.log10(np.maximum(np.abs(result.gain), 1e-12)))
        saturation.append(result.saturation * 1e3)
        window.append(np.minimum(result.floor, result.ceiling) * 1e3)
        branch.append(result.branch_floor)

    # Cc and the reset resistor: the smallest square, and with it the fewest
    # segments, that hold both phase margins and the residue at every corner.
    # A square that holds the RST-low margin but no resistor length the
    # RST-high one gives way to the next larger square.
    omega = 2 * np.pi * LOOP_FREQUENCIES
    s = 1j * omega[None, :]
    cc_side, segments = np.full(count, np.nan), np.full(count, np.nan)
    phase_low, phase_high = np.full(count, np.nan), np.full(count, np.nan)
    best_low, best_high = np.full(count, -np.inf), np.full(count, -np.inf)
    largest_charge = spec.rows["input_range"].least * 1e-15
    low_bound, high_bound = bounds("phase_margin")[0], bounds("phase_margin_reset")[0]
    feedbacks = [passive.mim(cf_side) / 2 + across for passive in corner_passives]
    totals = [spec.detector_f + feedback + result.input_cap for feedback, result in zip(feedbacks, results)]

    # The residue depends on the resistor and Cf only
    residues = {}
    for number in RESET_SEGMENTS:
        residue = np.full(count, -np.inf)
        for result, passive, feedback in zip(results, corner_passives, feedbacks):
            resistance = number * passive.segment_ohm + result.switch_ohm
            residue = np.fmax(residue, largest_charge / feedback
                              * np.exp(-spec.reset_high_s / (resistance * feedback)) * 1e3)
        residues[number] = residue

    for side in CC_SIDES:
        open_ = np.flatnonzero(np.isnan(cc_side))
        if open_.size == 0:
            break
        worst = np.full(open_.size, np.inf)
        forwards = []
        for result, passive, feedback, total in zip(results, corner_passives, feedbacks, totals):
            pick = lambda value: value[open_]
            core_pole = 1 / (pick(result.resistance) * (passive.mim(side) + pick(result.core_cap)))
            out_cap = spec.load_f + pick(feedback) * (spec.detector_f + pick(result.input_cap)) / pick(total) \
                + pick(result.out_cap)
            out_pole = pick(result.out_conductance) / out_cap
            mirror = pick(result.mirror_pole)[:, None]
            forward = (np.abs(pick(result.gain)) * pick(result.follower_gain))[:, None] \
                / ((1 + s / core_pole[:, None]) * (1 + s / pick(result.fold_pole)[:, None])
                   * (1 + s / out_pole[:, None])) * (1 + s / (2 * mirror)) / (1 + s / mirror)
            forwards.append(forward)
            margin = loop_margin(forward, (pick(feedback) / pick(total))[:, None])
            worst = np.fmin(worst, np.where(np.isnan(margin), -np.inf, margin))
        best_low[open_] = np.fmax(best_low[open_], worst)
        holds = worst >= low_bound
        trying = np.flatnonzero(holds)
        found = np.full(open_.size, np.nan)
        found_margin = np.full(open_.size, np.nan)
        for number in RESET_SEGMENTS:
            trying = trying[np.isnan(found[trying])]
            if trying.size == 0:
                break
            worst_high = np.full(trying.size, np.inf)
            for result, passive, feedback, total, forward in zip(results, corner_passives, feedbacks, totals,
                                                                 forwards):
                rows = open_[trying]
                resistance = (number * passive.segment_ohm + result.switch_ohm[rows])[:, None]
                beta = (1 + s * resistance * feedback[rows][:, None]) / (1 + s * resistance * total[rows][:, None])
                margin = loop_margin(forward[trying], beta)
                worst_high = np.fmin(worst_high, np.where(np.isnan(margin), -np.inf, margin))
            settled = residues[number][open_[trying]] <= spec.design["residue_mv"]
            rows = open_[trying]
            best_high[rows] = np.where(settled, np.fmax(best_high[rows], worst_high), best_high[rows])
            good = settled & (worst_high >= high_bound)
            found[trying[good]] = number
            found_margin[trying[good]] = worst_high[good]
        done = ~np.isnan(found)
        cc_side[open_[done]] = side
        segments[open_[done]] = found[done]
        phase_low[open_[done]] = worst[done]
        phase_high[open_[done]] = found_margin[done]

    residue_at = np.full(count, np.nan)
    for number in RESET_SEGMENTS:
        residue_at = np.where(segments == number, residues[number], residue_at)

    figures = {
        "charge_low":       charge.min(axis=0),
        "charge_high":      charge.max(axis=0),
        "enc":              np.max(enc, axis=0),
        "input_range":      np.min(range_fc, axis=0),
        "supply_current":   np.max(supply, axis=0),
        "dc_gain":          np.min(dc_gain, axis=0),
        "saturation_mv":    np.min(saturation, axis=0),
        "window_mv":        np.min(window, axis=0),
        "pedestal_mv":      np.max(pedestal, axis=0),
        "branch_floor":     np.min(branch, axis=0),
        "phase_margin":     phase_low,
        "phase_margin_reset": phase_high,
        "phase_margin_best":  best_low,
        "phase_margin_reset_best": best_high,
        "residue_mv":       residue_at,
        "residue_least_mv": residues[RESET_SEGMENTS[0]],
    }
    checks = {
        "bias":               np.all([result.feasible for result in results], axis=0),
        "charge_gain":        (figures["charge_low"] >= lo) & (figures["charge_high"] <= hi),
        "enc":                figures["enc"] <= bounds("enc")[1],
        "input_range":        figures["input_range"] >= bounds("input_range")[0],
        "supply_current":     figures["supply_current"] <= bounds("supply_current")[1],
        "dc_gain":            figures["dc_gain"] >= bounds("dc_gain")[0],
        "saturation_mv":      figures["saturation_mv"] >= spec.design["saturation_mv"],
        "window_mv":          figures["window_mv"] >= spec.design["window_mv"],
        "pedestal_mv":        figures["pedestal_mv"] <= spec.design["pedestal_mv"],
        "branch_floor":       np.nan_to_num(figures["branch_floor"], nan=-1.0) >= spec.design["branch_floor"],
        "phase_margin":       best_low >= low_bound,
        "phase_margin_reset": ~np.isnan(segments) | ~(best_low >= low_bound),
    }
    failing = {name: ~passed for name, passed in checks.items()}
    feasible = np.all(np.stack(list(checks.values())), axis=0)

    def short(value, bound, scale, least=True):
        gap = (bound - value) if least else (value - bound)
        return np.clip(np.nan_to_num(gap / scale, nan=1.0, posinf=1.0, neginf=1.0), 0.0, 1.0)

    phase, phase_reset = bounds("phase_margin")[0], bounds("phase_margin_reset")[0]
    shortfall = {
        "bias":               (~checks["bias"]).astype(float),
        "charge_gain":        short(figures["charge_low"], lo, lo) + short(figures["charge_high"], hi, hi, False),
        "enc":                short(figures["enc"], bounds("enc")[1], bounds("enc")[1], False),
        "input_range":        short(figures["input_range"], bounds("input_range")[0],
                                    bounds("input_range")[0]),
        "supply_current":     short(figures["supply_current"], bounds("supply_current")[1],
                                    bounds("supply_current")[1], False),
        "dc_gain":            short(figures["dc_gain"], bounds("dc_gain")[0], bounds("dc_gain")[0]),
        "saturation_mv":      short(figures["saturation_mv"], spec.design["saturation_mv"], 100.0),
        "window_mv":          short(figures["window_mv"], spec.design["window_mv"], 100.0),
        "pedestal_mv":        short(figures["pedestal_mv"], spec.design["pedestal_mv"], spec.design["pedestal_mv"],
                                    False),
        "branch_floor":       short(figures["branch_floor"], spec.design["branch_floor"], 1.0),
        "phase_margin":       np.where(checks["phase_margin"], 0.0,
                                       short(np.where(np.isfinite(best_low), best_low, np.nan), phase, phase)),
        "phase_margin_reset": np.where(checks["phase_margin_reset"], 0.0,
                                       short(np.where(np.isfinite(best_high), best_high, np.nan),
                                             phase_reset, phase_reset)),
    }

    # Distances past each bound in the check's own unit, unclipped, for the
    # record of the search; the climbs steer on the clipped shortfalls above.
    def gap(value, bound, least=True):
        distance = np.asarray((bound - value) if least else (value - bound), dtype=float)
        return np.where(np.isnan(distance), np.inf, np.maximum(distance, 0.0))

    distance = {
        "bias":               (~checks["bias"]).astype(float),
        "charge_gain":        gap(figures["charge_low"], lo) + gap(figures["charge_high"], hi, False),
        "enc":                gap(figures["enc"], bounds("enc")[1], False),
        "input_range":        gap(figures["input_range"], bounds("input_range")[0]),
        "supply_current":     gap(figures["supply_current"], bounds("supply_current")[1], False),
        "dc_gain":            gap(figures["dc_gain"], bounds("dc_gain")[0]),
        "saturation_mv":      gap(figures["saturation_mv"], spec.design["saturation_mv"]),
        "window_mv":          gap(figures["window_mv"], spec.design["window_mv"]),
        "pedestal_mv":        gap(figures["pedestal_mv"], spec.design["pedestal_mv"], False),
        "branch_floor":       gap(figures["branch_floor"], spec.design["branch_floor"]),
        "phase_margin":       np.where(checks["phase_margin"], 0.0, gap(best_low, phase)),
        "phase_margin_reset": np.where(checks["phase_margin_reset"], 0.0, gap(best_high, phase_reset)),
    }
    scales = {"bias": 1.0, "enc": bounds("enc")[1], "input_range": bounds("input_range")[0],
              "supply_current": bounds("supply_current")[1], "dc_gain": bounds("dc_gain")[0],
              "saturation_mv": 100.0, "window_mv": 100.0, "pedestal_mv": spec.design["pedestal_mv"],
              "branch_floor": 1.0, "phase_margin": phase, "phase_margin_reset": phase_reset}
    excess = {name: value / scales[name] for name, value in distance.items() if name != "charge_gain"}
    excess["charge_gain"] = gap(figures["charge_low"], lo) / lo + gap(figures["charge_high"], hi, False) / hi
    excess = {name: excess[name] for name in distance}
    return Verdict(cf_side, cc_side, segments, figures, feasible, failing, shortfall, distance, excess)


# The output branch leaves saturation gradually: the swing model of
# umbis.blocks.csa.model gives 110 to 150 mV past the p cascode's vdsat on the
# first cut before the gain falls, so the vectorised stage allows 100 mV and
# the model settles the range of the chosen points.
SWING_ALLOWANCE = 0.1


# ----------------------------------------------------------------------------
# Sizing files and area
# ----------------------------------------------------------------------------

def from_sizing(sizing):
    """The candidate of one sizing that to_sizing wrote."""
    devices = sizing["devices"]
    source = {"n_unit": "nbias", "p_unit": "pbias"}
    length, fingers = {}, {}
    for name in GROUPS:
        device = devices[source.get(name, name)]
        length[name] = np.array([float(device["l"])])
        fingers[name] = np.array([int(device["nf"])])
    return Candidates(length, fingers, np.array([devices["tail"]["count"]]), np.array([devices["fold_sink"]["count"]]),
                      np.array([devices["follower_sink"]["count"]]), np.array([float(sizing["vref_v"])]))


def unit(name, length, fingers, count):
    return {"model": GROUPS[name][0], "w": finger_width(name), "l": float(length),
            "nf": int(fingers), "count": int(count)}


def to_sizing(candidates, verdict, index, spec, command=None):
    """The sizing file of one candidate, in the committed format."""
    length, fingers = candidates.length, candidates.fingers

    def group(name, count=1):
        return unit(name, length[name][index], fingers[name][index], count)

    n, p = group("n_unit"), group("p_unit")
    devices = {
        "nbias":         dict(n, count=NBIAS_UNITS),
        "pbias":         dict(p, count=1),
        "vbp1_sink":     dict(n, count=1),
        "vbp2_sink":     dict(n, count=1),
        "vbn2_source":   dict(p, count=1),
        "pcasc_bias":    group("pcasc_bias"),
        "ncasc_bias":    group("ncasc_bias"),
        "tail":          dict(p, count=int(candidates.tail[index])),
        "pair":          group("pair"),
        "fold_sink":     dict(n, count=int(candidates.sink[index])),
        "ncasc":         group("ncasc"),
        "pcasc":         group("pcasc"),
        "pmirror":       group("pmirror"),
        "follower":      group("follower"),
        "follower_sink": dict(n, count=int(candidates.follower[index])),
        "reset_switch":  dict(SWITCH),
    }
    segments = int(verdict.segments[index])
    sizing = {
        "block": "csa",
        "vref_v": float(candidates.vref[index]),
        "ibias_ua": round(spec.ibias_a * 1e6, 6),
        "devices": devices,
        "caps": {"cf": {"w": float(verdict.cf_side[index]), "l": float(verdict.cf_side[index])},
                 "cc": {"w": float(verdict.cc_side[index]), "l": float(verdict.cc_side[index])}},
        "reset_resistor": {"model": RESISTOR["model"], "w": RESISTOR["w"], "l": segments * SEGMENT_UM,
                           "segments": segments},
    }
    if command:
        sizing = {"generated_by": command, **sizing}
    return sizing


def area_features(candidates, verdict):
    """Drawn areas that the layout's bounding box grows with, in um2, one column each."""
    units = {
        "n_unit":     NBIAS_UNITS + 2 + 2 * candidates.sink + candidates.follower,
        "p_unit":     2 + candidates.tail,
        "pair":       2,
        "ncasc":      2,
        "pcasc":      2,
        "pmirror":    2,
        "follower":   1,
        "ncasc_bias": 1,
        "pcasc_bias": 1,
    }
    devices = np.zeros(len(candidates))
    for name in GROUPS:
        width = finger_width(name)
        devices = devices + units[name] * candidates.fingers[name] * (width + 0.6) * (candidates.length[name] + 0.5)
    capacitors = 2 * (verdict.cf_side + 1.4) ** 2 + (verdict.cc_side + 1.4) ** 2
    resistor = np.nan_to_num(verdict.segments) * SEGMENT_UM
    return np.stack([np.ones(len(candidates)), devices, np.nan_to_num(capacitors), resistor], axis=1)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

_SHARED = {}


def _predict_shared(number, sizing, folder):
    return _predict_shared_with(_SHARED["context"], number, sizing, folder)


def predict_all(sizing, context, folder):
    """The scalar model at every corner of the context, on its workers if it has them: {corner: (prediction, error)}."""
    names = [corner.name for corner in context.corners]
    folders = [Path(folder) / name for name in names]
    if context.pool is None:
        found = [_predict_shared_with(context, number, sizing, folders[number]) for number in range(len(names))]
    else:
        found = list(context.pool.map(_predict_shared, range(len(names)), [sizing] * len(names), folders))
    return dict(zip(names, found))


def _predict_shared_with(context, number, sizing, folder):
    from umbis.blocks.csa import model as scalar

    corner = context.corners[number]
    try:
        return scalar.predict(sizing, corner, context.tables[corner.name], folder, context.spec.wiring_f(),
                              conditions=context.spec.conditions), None
    except scalar.ModelError as error:
        return None, str(error)


def _at_shared(number, candidates):
    context = _SHARED["context"]
    corner = context.corners[number]
    return at_corner(candidates, corner, context.tables[corner.name], context.spec)


def evaluate(candidates, context):
    """Every candidate at every corner, the corners on the context's worker processes if it has them."""
    if context.pool is None:
        results = [at_corner(candidates, corner, context.tables[corner.name], context.spec)
                   for corner in context.corners]
    else:
        results = list(context.pool.map(_at_shared, range(len(context.corners)),
                                        [candidates] * len(context.corners)))
    verdict = judge(candidates, results, context.spec, context.passives, context.bounds)
    context.evaluated += len(candidates)
    context.record.add(candidates, verdict, context.spec, context.bounds)
    return verdict, results


# ----------------------------------------------------------------------------
# Record of the evaluations
# ----------------------------------------------------------------------------

DESIGN_UNITS = {"saturation_mv": "mV", "window_mv": "mV", "pedestal_mv": "mV", "residue_mv": "mV",
                "branch_floor": "of nominal"}
DESIGN_SIDES = {"saturation_mv": "least", "window_mv": "least", "pedestal_mv": "most", "residue_mv": "most",
                "branch_floor": "least"}


def check_unit(name, spec):
    if name in DESIGN_UNITS:
        return DESIGN_UNITS[name]
    return spec.rows[name].unit if name in spec.rows else ""


def check_bounds(name, spec, bounds):
    """(least, most) that a check of judge holds its figure to."""
    if name in DESIGN_SIDES:
        bound = spec.design[name]
        return (bound, math.inf) if DESIGN_SIDES[name] == "least" else (-math.inf, bound)
    return bounds(name)


def check_bound_text(name, spec, bounds):
    if name == "bias":
        return "a bias solution at every corner"
    return bound_text(*check_bounds(name, spec, bounds), check_unit(name, spec))


def bound_text(least, most, unit=""):
    unit = f" {unit}" if unit else ""
    if math.isfinite(least) and math.isfinite(most):
        return f"{least:.4g} to {most:.4g}{unit}"
    return f">= {least:.4g}{unit}" if math.isfinite(least) else f"<= {most:.4g}{unit}"


def figure_text(name, verdict, index, spec):
    """The figure that a check of judge compares, at the candidate's worst corner, in the check's unit."""
    figures = {key: float(value[index]) for key, value in verdict.figures.items()}
    unit = check_unit(name, spec)
    if name == "bias":
        return "biased at every corner" if verdict.distance["bias"][index] == 0 else \
            "no bias solution at one corner or more"
    if name == "charge_gain":
        return f"{figures['charge_low']:.4g} to {figures['charge_high']:.4g} {unit}"
    if name == "phase_margin":
        value = figures["phase_margin_best"]
        return f"{value:.4g} {unit}" if math.isfinite(value) else "no unity crossing of the loop gain"
    if name == "phase_margin_reset":
        value = figures["phase_margin_reset_best"]
        if math.isfinite(value):
            return f"{value:.4g} {unit}"
        return (f"no reset resistor holds the residue (at least {figures['residue_least_mv']:.3g} mV "
                f"against {spec.design['residue_mv']:g} mV)")
    value = figures[name]
    return f"{value:.4g} {unit}".strip() if math.isfinite(value) else "no figure"


@dataclass
class Record:
    """Over every evaluation of a search: each check's least shortfall with that point's figure,
    and the point of least unclipped shortfall."""
    best:    dict = field(default_factory=dict)
    closest: tuple = None

    def add(self, candidates, verdict, spec, bounds):
        for name, distance in verdict.distance.items():
            index = int(np.argmin(distance))
            if name not in self.best or distance[index] < self.best[name][0]:
                self.best[name] = (float(distance[index]), figure_text(name, verdict, index, spec))
        infinite, total = verdict.nearness()
        index = int(np.lexsort((verdict.violation, total, infinite))[0])
        key = (int(infinite[index]), float(total[index]), float(verdict.violation[index]))
        if self.closest is None or key < self.closest[0]:
            self.closest = (key, candidates.take(index), _taken(verdict, index))

    def never_met(self):
        """{check: (least shortfall, best figure)} of every check that no point met."""
        return {name: best for name, best in self.best.items() if best[0] > 0}


@dataclass
class Context:
    """What every evaluation needs: the spec, its corners, their tables and passives, and the area fit."""
    spec:      object
    corners:   list
    tables:    dict
    passives:  list
    area_fit:  np.ndarray = None
    overrides: dict = field(default_factory=dict)
    areas:     dict = field(default_factory=dict)
    pool:      object = None
    evaluated: int = 0
    record:    Record = field(default_factory=Record)
    options:   Options = None
    log:       object = None

    def bounds(self, name):
        return self.overrides.get(name) or self.spec.bounds(name)

    def start(self, workers):
        """Worker processes, forked with the tables, that take the corners of each evaluation."""
        if workers > 1 and self.pool is None:
            import multiprocessing
            from concurrent.futures import ProcessPoolExecutor

            _SHARED["context"] = self
            self.pool = ProcessPoolExecutor(min(workers, len(self.corners)),
                                            mp_context=multiprocessing.get_context("fork"))
        return self

    def stop(self):
        if self.pool is not None:
            self.pool.shutdown()
            self.pool = None


def moves(point, options):
    """(variable, step, change) of every move of one option in one variable of a single point."""
    found = []
    for name in GROUPS:
        for listed, store in ((options.lengths[name], "length"), (options.fingers[name], "fingers")):
            value = getattr(point, store)[name][0]
            position = int(np.argmin(np.abs(np.array(listed) - value)))
            for step in (-1, 1):
                if 0 <= position + step < len(listed):
                    found.append((f"{store}.{name}", step,
                                  lambda copy, name=name, store=store, new=listed[position + step]:
                                  getattr(copy, store)[name].__setitem__(0, new)))
    for key in ("tail", "follower"):
        listed = options.currents[key]
        value = getattr(point, key)[0]
        position = int(np.argmin(np.abs(np.array(listed) - value)))
        for step in (-1, 1):
            if 0 <= position + step < len(listed):
                found.append((key, step, lambda copy, key=key, new=listed[position + step]:
                              getattr(copy, key).__setitem__(0, new)))
    for step in (-1, 1):
        found.append(("sink", step, lambda copy, step=step: copy.sink.__setitem__(0, copy.sink[0] + step)))
    return found


def allowed(point, options):
    """Whether the fold sinks carry more than half the tail, inside the unit budget."""
    return (point.tail[0] + 1) // 2 < point.sink[0] <= options.sink_most


def neighbours(candidates, index, options, pairs=False):
    """Candidates one move away from candidate index, or with pairs two moves of different variables."""
    base = candidates.take(index)
    changes = moves(base, options)
    if pairs:
        chosen = [(first, second) for first in range(len(changes)) for second in range(first + 1, len(changes))
                  if changes[first][0] != changes[second][0]]
    else:
        chosen = [(number,) for number in range(len(changes))]
    found = []
    for group in chosen:
        copy = candidates.take(index)
        for number in group:
            changes[number][2](copy)
        if allowed(copy, options):
            found.append(copy)
    return Candidates.join(found)


def proxy_area(candidates, verdict, fit):
    return area_features(candidates, verdict) @ fit


def _drawn_area(key):
    from umbis.blocks.csa import devices, layout

    try:
        return layout.floorplan_area(devices.parse_sizing(json.loads(key)))[0]
    except UmbisError:
        return math.inf


def floorplan_areas(candidates, verdict, indices, context):
    """Area in um2 of the floorplan that the layout writer draws for each candidate of indices;
    infinite where it cannot draw one. Areas are kept in the context by sizing, and new ones
    are drawn on the context's workers if it has them."""
    keys = [json.dumps(to_sizing(candidates, verdict, index, context.spec), sort_keys=True) for index in indices]
    new = sorted({key for key in keys if key not in context.areas})
    if new:
        found = list(context.pool.map(_drawn_area, new)) if context.pool is not None else map(_drawn_area, new)
        context.areas.update(zip(new, found))
    return [context.areas[key] for key in keys]


def floorplan_area(candidates, verdict, index, context):
    return floorplan_areas(candidates, verdict, [index], context)[0]


@dataclass
class Step:
    """One move of a climb: the violation and area after it."""
    violation: float
    area:      float


@dataclass
class Climb:
    """A point that moves one option at a time."""
    point:   Candidates
    verdict: Verdict
    area:    float
    steps:   list
    done:    bool = False
    paired:  bool = False


def climb(candidates, starts, context, rounds=ROUNDS, shortlist=6):
    """Moves each start one option at a time, all starts in one batch per round.

    While a point misses a check it moves to the neighbour of least
    violation (with a pull towards small area); once it meets every check,
    to the feasible neighbour of least floorplan area among the shortlist of
    least proxy area. A point that no single move improves tries every pair
    of moves of two variables once; if no pair improves it either, it stops.
    So does every point after rounds moves.
    """
    points = candidates.take(np.asarray(starts))
    verdict, _ = evaluate(points, context)
    climbs = []
    for index in range(len(points)):
        one = _taken(verdict, index)
        area = floorplan_area(points.take(index), one, 0, context) if one.feasible[0] else math.inf
        climbs.append(Climb(points.take(index), one, area, [Step(float(one.violation[0]), area)]))
    for _ in range(rounds):
        active = [item for item in climbs if not item.done]
        if not active:
            break
        built = [neighbours(item.point, 0, context.options, item.paired) for item in active]
        near = Candidates.join(built)
        near_verdict, _ = evaluate(near, context)
        offset = 0
        for item, group in zip(active, built):
            index = np.arange(offset, offset + len(group))
            offset += len(group)
            moved = _move(item, near, near_verdict, index, context, shortlist)
            item.done = not moved and item.paired
            item.paired = not moved
    return climbs


# While a point misses a check, it moves by its violation plus this much per
# 1000 um2 of proxy area, so that it nears the feasible region where it is small.
AREA_PULL = 0.002


def _pull(points, verdict, context):
    return verdict.violation + AREA_PULL * proxy_area(points, verdict, context.area_fit) / 1000.0


def _move(item, near, verdict, index, context, shortlist):
    """Moves item to its best neighbour among near[index]; False where none improves it."""
    if not item.verdict.feasible[0]:
        score = _pull(near.take(index), _taken(verdict, index), context)
        best = index[int(np.argmin(score))]
        if not np.min(score) < _pull(item.point, item.verdict, context)[0] - 1e-9:
            return False
        item.point, item.verdict = near.take(best), _taken(verdict, best)
        item.area = floorplan_area(item.point, item.verdict, 0, context) if item.verdict.feasible[0] else math.inf
    else:
        proxy = np.where(verdict.feasible[index], proxy_area(near.take(index), _taken(verdict, index),
                                                             context.area_fit), np.inf)
        order = [index[position] for position in np.argsort(proxy, kind="stable")[:shortlist]
                 if np.isfinite(proxy[position])]
        areas = floorplan_areas(near, verdict, order, context)
        if not areas or not min(areas) < item.area - 1e-6:
            return False
        best = order[int(np.argmin(areas))]
        item.point, item.verdict, item.area = near.take(best), _taken(verdict, best), min(areas)
    item.steps.append(Step(float(item.verdict.violation[0]), item.area))
    return True


def _taken(verdict, index):
    index = np.atleast_1d(index)
    def part(values):
        return None if values is None else {name: value[index] for name, value in values.items()}

    return Verdict(verdict.cf_side[index], verdict.cc_side[index], verdict.segments[index], part(verdict.figures),
                   verdict.feasible[index], part(verdict.failing), part(verdict.shortfall),
                   part(verdict.distance), part(verdict.excess))


# ----------------------------------------------------------------------------
# The search
# ----------------------------------------------------------------------------



def context_for(spec, full_folder, narrow_folder, kit_name=kit.DEFAULT_KIT, folder=None):
    """The spec's corners with their tables and passives."""
    corners = kit.corners(spec.limits)
    tables = {corner.name: load_search_tables(corner, full_folder, narrow_folder, kit_name) for corner in corners}
    corner_passives = [passives(corner, None if folder is None else Path(folder) / f"resistor_{corner.name}")
                       for corner in corners]
    return Context(spec, corners, tables, corner_passives, options=options(spec, least_gate_f(tables)))


def fit_area(candidates, verdict, context, count=FIT_POINTS):
    """Least-squares weights of area_features against the floorplan area of count candidates."""
    filled = _taken(verdict, np.arange(len(candidates)))
    filled.cc_side = np.where(np.isnan(filled.cc_side), max(CC_SIDES), filled.cc_side)
    filled.segments = np.where(np.isnan(filled.segments), RESET_SEGMENTS[len(RESET_SEGMENTS) // 2],
                               filled.segments)
    picked = np.argsort(verdict.violation, kind="stable")[:count]
    areas = np.array(floorplan_areas(candidates, filled, picked, context))
    usable = np.isfinite(areas)
    if usable.sum() < 8:
        raise SearchError(f"only {usable.sum()} of {len(picked)} points of the pool could be laid out, "
                          "too few to fit the area proxy")
    features = area_features(candidates.take(picked[usable]), _taken(filled, picked[usable]))
    weights, *_ = np.linalg.lstsq(features, areas[usable], rcond=None)
    return weights


@dataclass
class Outcome:
    """The search's end points, best first, what it took to find them, and the record of its evaluations."""
    climbs:     list
    pool:       int
    pool_feasible: int
    record:     Record = None

    @property
    def feasible(self):
        return [item for item in self.climbs if item.verdict.feasible[0] and math.isfinite(item.area)]

    @property
    def closest(self):
        """(point, verdict) of least unclipped shortfall over every evaluation of the search."""
        return self.record.closest[1:]


def run_search(context, pool=POOL, starts=STARTS, rounds=ROUNDS, seed=SEED, extra=None):
    """Draws a pool from the seed, climbs from its starts points of least violation (and from extra)."""
    context.record = Record()
    candidates = draw(pool, seed, context.spec.vref_v, context.options)
    if extra is not None:
        candidates = Candidates.join([candidates, extra])
    verdict, _ = evaluate(candidates, context)
    if context.area_fit is None:
        context.area_fit = fit_area(candidates, verdict, context)
    if context.log:
        context.log(f"pool of {len(candidates)} evaluated")
    order = list(np.argsort(verdict.violation, kind="stable")[:starts])
    if extra is not None:
        order += [index for index in range(pool, pool + len(extra)) if index not in order]
    climbs = climb(candidates, order, context, rounds)
    climbs.sort(key=lambda item: (not (item.verdict.feasible[0] and math.isfinite(item.area)),
                                  item.area if item.verdict.feasible[0] else item.verdict.violation[0]))
    return Outcome(climbs, pool, int(verdict.feasible.sum()), context.record)
