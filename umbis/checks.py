# ----------------------------------------------------------------------------
# checks.py : the project's own checks on bench results
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from umbis import PROJECT_ROOT, UmbisError
from umbis import kit as kit_module


class CheckError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Input operating point of the RST-low benches
# ----------------------------------------------------------------------------

INPUT_OFFSET_LIMIT_MV = 10.0


def input_offset(figures, where, limit_mv=INPUT_OFFSET_LIMIT_MV):
    """Holds |V(IN) - VREF| of one bench run to the limit; returns the value in mV.

    A bench whose DC path failed lands IN on a rail, so a missing or
    non-numeric figure fails like a value past the limit.
    """
    if "vin_offset_mv" not in figures:
        raise CheckError(f"{where}: the bench printed no vin_offset_mv")
    value = figures["vin_offset_mv"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: vin_offset_mv is not a number: {value!r}")
    if abs(value) >= limit_mv:
        raise CheckError(f"{where}: |V(IN) - VREF| = {abs(value):.3f} mV, at or past the {limit_mv:g} mV limit")
    return value


def worst_input_offset(results):
    """The largest |V(IN) - VREF| over {where: figures}; every run must pass."""
    if not results:
        raise CheckError("no bench runs to judge")
    offsets = {where: input_offset(figures, where) for where, figures in results.items()}
    where = max(offsets, key=lambda key: abs(offsets[key]))
    return where, offsets[where]


# ----------------------------------------------------------------------------
# Charge gain without the shielded MIM overlap
# ----------------------------------------------------------------------------
#
# Magic's sky130 extraction puts the MIM layers last in its plane order, so
# metal4 over a MIM's top plate couples to the bottom plate's metal3 through
# the top plate, which shields it in the device. The check removes that
# coupling from a copy of the extracted netlist and runs the charge bench on
# both.

CAPM   = (89, 44)
METAL3 = (70, 20)
METAL4 = (71, 20)

MIM_DEVICE = re.compile(rf"^(X\S*)\s+(\S+)\s+(\S+)\s+{re.escape(kit_module.MIM_CAP)}\b(.*)$", re.I)
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


@dataclass(frozen=True)
class Outline:
    """One MIM's top-plate outline and the metal4 over its bottom plate inside it."""
    width:     float
    length:    float
    area_um2:  float
    edges_um:  float

    def shielded(self, terms):
        area, side = terms
        return (area * self.area_um2 + side * self.edges_um) * 1e-18


def overlap_terms(tech=None):
    """Magic's metal4-over-metal3 area (aF/um2) and side (aF/um) terms from the kit's technology file."""
    tech = Path(tech) if tech else kit_module.kit().magic_tech
    try:
        text = tech.read_text()
    except OSError as error:
        raise CheckError(f"technology file {tech} cannot be read ({error})") from None
    terms = []
    for keyword in ("defaultoverlap", "defaultsideoverlap"):
        found = re.search(rf"^\s*{keyword}\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)\s*$", text, re.M)
        if not found:
            raise CheckError(f"{tech} has no {keyword} of metal4 over metal3")
        try:
            terms.append(float(found[1]))
        except ValueError:
            raise CheckError(f"{tech}: {keyword} of metal4 over metal3 is not a number: {found[1]!r}") from None
    return tuple(terms)


def read_gds(gds):
    """The layout of a GDS file, refused when the file is missing or unreadable."""
    try:
        import klayout.db as db
    except ImportError:
        raise CheckError("the klayout module is missing, so no layout can be read") from None

    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"layout {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"layout {gds} is not a readable GDS ({error})") from None
    return layout


def one_top_cell(layout, gds):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"layout {gds} has {len(tops)} top cells, not one")
    return tops[0]


def mim_outlines(gds):
    """Every MIM outline of the GDS's one top cell, with its metal4 inside."""
    import klayout.db as db

    layout = read_gds(gds)
    top = one_top_cell(layout, gds)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    unit = layout.dbu
    capm, metal3, metal4 = region(CAPM), region(METAL3), region(METAL4)
    outlines = []
    for polygon in capm.each():
        outline = db.Region(polygon)
        box = polygon.bbox()
        inside = metal4 & outline & metal3
        edges = metal4.edges().inside_part(outline & metal3)
        outlines.append(Outline(round(box.width() * unit, 3), round(box.height() * unit, 3),
                                inside.area() * unit * unit, edges.length() * unit))
    return outlines


def _capacitance(text, where):
    number = text.lower()
    factor = 1.0
    if number and number[-1] in SCALE:
        number, factor = number[:-1], SCALE[number[-1]]
    try:
        value = float(number) * factor
    except ValueError:
        raise CheckError(f"{where}: capacitance {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CheckError(f"{where}: capacitance {text!r} is not a positive number")
    return value


def shielded_copy(netlist, outlines, terms):
    """The netlist with the shielded overlap removed, and what was removed from each MIM.

    A MIM is matched to its outlines by width and length. Outlines of one size
    must shield within 5 % of each other, because the netlist does not say
    which is which. From the capacitance between a MIM's plates, the geometry's
    shielded overlap is removed, or all of it where Magic put less there.
    """
    lines = netlist.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CheckError("the netlist holds no .subckt")
    devices = []
    for line in lines:
        found = MIM_DEVICE.match(line)
        if found:
            sizes = dict(re.findall(r"(\w+)=(\S+)", found[4]))
            try:
                devices.append((found[1], found[2], found[3], round(float(sizes["w"]), 3), round(float(sizes["l"]), 3)))
            except (KeyError, ValueError):
                raise CheckError(f"MIM {found[1]} has no numeric w and l") from None
    if not devices:
        raise CheckError(f"the netlist holds no {kit_module.MIM_CAP}")

    classes = {}
    for outline in outlines:
        classes.setdefault((outline.width, outline.length), []).append(outline.shielded(terms))
    removal = {}
    for name, top, bottom, width, length in devices:
        values = classes.get((width, length), [])
        count = sum(1 for device in devices if device[3:] == (width, length))
        if len(values) != count:
            raise CheckError(f"{count} MIMs of {width} x {length} um in the netlist, {len(values)} in the layout")
        if max(values) > 1.05 * min(values):
            raise CheckError(f"the {width} x {length} um MIMs shield {min(values):.3g} to {max(values):.3g} F, "
                             f"so they cannot be told apart")
        removal[frozenset((top, bottom))] = removal.get(frozenset((top, bottom)), 0.0) + values[0]

    between = {pair: [] for pair in removal}
    for index, line in enumerate(lines):
        found = CAPACITOR.match(line)
        if found and frozenset((found[2], found[3])) in between:
            between[frozenset((found[2], found[3]))].append((index, _capacitance(found[4], found[1])))

    removed = {}
    for pair, shielded in removal.items():
        total = sum(value for _, value in between[pair])
        cut = min(total, shielded)
        scale = (total - cut) / total if total else 1.0
        for index, value in between[pair]:
            found = CAPACITOR.match(lines[index])
            lines[index] = f"{found[1]} {found[2]} {found[3]} {value * scale:.6g}{found[5]}"
        removed[tuple(sorted(pair))] = (total, cut)
    return "\n".join(lines) + "\n", removed


def charge_limits(path=None):
    """Least and greatest charge gain of the specification's charge_gain row, in mV/fC."""
    path = Path(path) if path else kit_module.limits_path()
    try:
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"limits file {path} cannot be read ({error})") from None
    for row in rows:
        if isinstance(row, dict) and row.get("name") == "charge_gain":
            try:
                return float(row["min"]), float(row["max"])
            except (KeyError, TypeError, ValueError):
                raise CheckError(f"{path}: the charge_gain row has no numeric min and max") from None
    raise CheckError(f"{path} has no charge_gain row")


def gain_runs(netlists, runs, folder, workers=1):
    """Charge gain of each netlist in each run (label, corner, seed), in mV/fC, under the CSA's bench conditions."""
    from umbis.blocks.csa.spec import csa_conditions
    from umbis.spice import run_deck

    deck = PROJECT_ROOT / "benches" / "csa" / "charge.sp"
    conditions = csa_conditions().spice()
    jobs = [(name, path, label, corner, seed) for name, path in netlists.items() for label, corner, seed in runs]

    def one(job):
        name, path, label, corner, seed = job
        figures = run_deck(deck, corner, path, Path(folder) / name / label, seed=seed, conditions=conditions)
        if "gain_mv_fc" not in figures:
            raise CheckError(f"the charge bench printed no gain_mv_fc for {name} at {label}")
        return figures["gain_mv_fc"]

    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(one, jobs))
    table = {}
    for (name, _, label, _, _), value in zip(jobs, values):
        table.setdefault(label, {})[name] = value
    return table


def gain_misses(table, limits):
    """(run, netlist, gain) of every gain outside the limits."""
    least, greatest = limits
    return [(label, name, value) for label, row in table.items() for name, value in row.items()
            if not least <= value <= greatest]


def widest_difference(table, first, second):
    """(run, relative difference) where the second netlist's gain departs most from the first's."""
    if not table:
        raise CheckError("no gain runs to compare")
    differences = {label: row[second] / row[first] - 1 for label, row in table.items()}
    label = max(differences, key=lambda key: abs(differences[key]))
    return label, differences[label]


# ----------------------------------------------------------------------------
# Predictions against ngspice
# ----------------------------------------------------------------------------

PREDICTION_MISS = 0.20


@dataclass(frozen=True)
class Comparison:
    """One predicted figure beside its simulated counterpart."""
    kind:      str
    item:      str
    corner:    str
    predicted: float
    simulated: float
    unit:      str

    @property
    def error(self):
        """Relative error; a figure in dB is compared as the ratio of the two gains."""
        if self.unit == "dB":
            return 10 ** ((self.predicted - self.simulated) / 20) - 1
        return self.predicted / self.simulated - 1

    @property
    def missed(self):
        return not abs(self.error) <= PREDICTION_MISS


def compare_predictions(corner, predicted, simulated):
    """Comparisons of one corner from {(kind, item): (value, unit)} of each side.

    Every simulated figure must have its prediction and the other way round,
    and each must be a finite number; a simulated zero cannot be compared.
    """
    if set(predicted) != set(simulated):
        missing = sorted(set(predicted) ^ set(simulated))
        raise CheckError(f"{corner}: {missing[0]} is on one side of the comparison only")
    if not predicted:
        raise CheckError(f"{corner}: nothing to compare")
    found = []
    for key in sorted(predicted):
        (value, unit), (reference, reference_unit) = predicted[key], simulated[key]
        if unit != reference_unit:
            raise CheckError(f"{corner}: {key} is in {unit} on one side and {reference_unit} on the other")
        for side, number in (("predicted", value), ("simulated", reference)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise CheckError(f"{corner}: {side} {key} is not a number: {number!r}")
        if unit != "dB" and reference == 0:
            raise CheckError(f"{corner}: simulated {key} is zero")
        found.append(Comparison(key[0], key[1], corner, float(value), float(reference), unit))
    return found


def error_summary(comparisons):
    """{kind: (median |error|, worst comparison)} over the comparisons."""
    if not comparisons:
        raise CheckError("no comparisons to sum up")
    kinds = {}
    for comparison in comparisons:
        kinds.setdefault(comparison.kind, []).append(comparison)
    summary = {}
    for kind, items in kinds.items():
        errors = [abs(item.error) for item in items]
        worst = max(items, key=lambda item: abs(item.error))
        summary[kind] = (float(np.median(errors)), worst)
    return summary


# ----------------------------------------------------------------------------
# Reported area against the drawn one
# ----------------------------------------------------------------------------

# The kit's manufacturing grid, in um
GRID_UM = 0.005


@dataclass(frozen=True)
class AreaCheck:
    reported_um2: float
    width_um:     float
    height_um:    float

    @property
    def drawn_um2(self):
        return self.width_um * self.height_um


def gds_box(gds):
    """Width and height in um of the bounding box of the GDS's one top cell."""
    # The cell lives only as long as its layout, so the layout is kept by name
    layout = read_gds(gds)
    top = one_top_cell(layout, gds)
    box = top.dbbox()
    if box.empty():
        raise CheckError(f"layout {gds}: top cell {top.name} draws nothing")
    return box.width(), box.height()


def area_check(reported, gds, grid=GRID_UM):
    """Holds the area that the tool reports to the GDS bounding box.

    reported is (width, height) in um of the tool's outline. Each side must
    match the drawn one to within half a grid step, so a box one step
    larger fails.
    """
    width, height = gds_box(gds)
    for name, value in (("width", reported[0]), ("height", reported[1])):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"the reported {name} is not a positive number: {value!r}")
    for name, tool, drawn in (("width", reported[0], width), ("height", reported[1], height)):
        if abs(tool - drawn) >= grid / 2:
            raise CheckError(f"the tool's outline is {tool:.3f} um in {name} and the GDS {drawn:.3f} um, "
                             f"more than half a grid step of {grid:g} um apart")
    return AreaCheck(reported[0] * reported[1], width, height)


# ----------------------------------------------------------------------------
# Guard ring of the input pair
# ----------------------------------------------------------------------------
#
# The pair and its ring are found in the GDS alone. The cell is flattened and
# extracted with KLayout, and net names come from the cell's text labels.

PAIR_GATES  = ("IN", "VREF")
BODY_LABEL  = "tail"
CONTACT_GAP = 1.2

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li1":     (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
}
LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}


@dataclass(frozen=True)
class GuardRingReport:
    cell:        str
    ring_um:     tuple
    gates:       dict
    dummies:     int
    body_net:    str
    licon_reach: float
    mcon_reach:  float

    def lines(self):
        x0, y0, x1, y1 = self.ring_um
        gates = ", ".join(f"{count} gated by {net}" for net, count in self.gates.items())
        return [
            f"cell {self.cell}: n-tap ring from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um "
            f"round the input pair ({gates}) and {self.dummies} dummies",
            f"tap, li1 and met1 closed all round, on the pair's body and source net ({self.body_net})",
            f"farthest point of the ring from a licon {self.licon_reach:.3f} um, from an mcon "
            f"{self.mcon_reach:.3f} um, limit {CONTACT_GAP / 2:g} um",
        ]


@dataclass
class Extraction:
    l2n:     object
    circuit: object
    layers:  dict
    labels:  dict

    def names(self, net):
        return self.labels.get(net.cluster_id, set()) if net is not None else set()

    def named(self, net):
        if net is None:
            return "no net"
        return ", ".join(sorted(self.names(net))) or f"unlabelled net {net.expanded_name()}"


def _derived(drawn):
    """Device and tap layers from the drawn ones, for deep and flat regions alike."""
    poly = drawn["poly"] - drawn["polyres"]
    gate = poly & drawn["diff"]
    return {
        "wire":  poly,
        "pgate": gate & drawn["nwell"] & drawn["psdm"],
        "ngate": gate - drawn["nwell"],
        "pdiff": (drawn["diff"] & drawn["nwell"] & drawn["psdm"]) - gate,
        "ndiff": (drawn["diff"] & drawn["nsdm"]) - drawn["nwell"] - gate,
        "ntap":  drawn["tap"] & drawn["nwell"] & drawn["nsdm"],
        "ptap":  (drawn["tap"] & drawn["psdm"]) - drawn["nwell"],
        "via3_m3": drawn["via3"] - drawn["capm"],
    }


def _extract(layout, top):
    """Devices and nets of a flat cell, with the label texts of each net."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*number), f"{name}_label") for name, number in LABELS.items()}
    derived = _derived(drawn)
    for name, region in derived.items():
        l2n.register(region, name)

    # The NMOS bulk is given the n-well layer, where it finds nothing, because
    # the substrate is one unlabelled net that the check never asks for.
    for name, gate, diffusion in (("PMOS", "pgate", "pdiff"), ("NMOS", "ngate", "ndiff")):
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(name),
                            {"SD": derived[diffusion], "G": derived[gate], "P": derived["wire"], "W": drawn["nwell"]})

    # Connectivity
    for layer in (derived["pdiff"], derived["ndiff"], derived["ntap"], derived["ptap"], derived["wire"]):
        l2n.connect(layer)
        l2n.connect(layer, drawn["licon"])
    chain = [drawn["licon"], drawn["li1"], drawn["mcon"], drawn["met1"], drawn["via"], drawn["met2"],
             drawn["via2"], drawn["met3"], derived["via3_m3"], drawn["met4"]]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(drawn["met4"])
    l2n.connect(drawn["nwell"])
    l2n.connect(drawn["nwell"], derived["ntap"])

    # A via3 over capm lands on the MIM's top plate, not on the met3 below it
    l2n.connect(drawn["capm"])
    l2n.connect(drawn["capm"], drawn["via3"])
    l2n.connect(drawn["via3"], drawn["met4"])

    for name, text in texts.items():
        l2n.connect(drawn[name], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"the extraction of cell {top.name} holds no circuit")
    labels = {}
    for name, number in LABELS.items():
        for shape in top.shapes(layout.layer(*number)).each():
            if shape.is_text():
                net = l2n.probe_net(drawn[name], shape.text_dpos)
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(shape.text_string)
    return Extraction(l2n, circuit, {**drawn, **derived}, labels)


def _holes(loop):
    import klayout.db as db

    return [db.Region(db.Polygon(list(loop.each_point_hole(index)))) for index in range(loop.holes())]


def _enclosing_hole(loop, region):
    """The hole of the polygon that holds every shape of the region, or None."""
    return next((hole for hole in _holes(loop) if (region - hole).is_empty()), None)


def _reach(ring, contacts, limit):
    """Farthest distance in dbu from a point of the ring to a contact, or None past the limit."""
    if not (ring - contacts.sized(limit)).is_empty():
        return None
    low, high = -1, limit
    while high - low > 1:
        middle = (low + high) // 2
        if (ring - contacts.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def guard_ring(gds, cell="csa"):
    """Holds the input pair's n-tap guard ring in a GDS to its rules; returns a GuardRingReport.

    Read from the GDS: the cell, flattened, on the layers of LAYERS and the text
    labels of LABELS. PMOS gates are poly over diff in nwell and psdm. The pair
    is every PMOS whose gate net carries the IN or VREF label, and both must
    be there. Nets run from diff and tap through licon, li1, mcon, met1 and the
    vias up to met4, and the n-well joins its n-taps.

    The ring is the smallest hole of an n-tap polygon (tap and nsdm in nwell)
    that holds every pair gate. Its li1 and met1 over the tap must each close
    round the same gates. Every point of the tap must lie within half of
    CONTACT_GAP (square measure) of a licon under li1 and of an mcon between
    li1 and met1, so a straight run has no gap wider than CONTACT_GAP between
    contacts. Inside the hole the only gates allowed are those of the pair and
    of dummies, whose gate, source and drain are on the ring's net. The ring's
    net must be the n-well of every pair device and their common source, and
    carry no label but tail, where tail is labelled.
    """
    import klayout.db as db

    layout = read_gds(gds)
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"layout {gds} has no cell {cell}")
    top.flatten(-1, True)
    unit = layout.dbu

    def corners(box):
        return tuple(round(value * unit, 3) for value in (box.left, box.bottom, box.right, box.top))

    def um(box):
        return "(" + ", ".join(f"{value:.3f}" for value in corners(box)) + ")"

    extraction = _extract(layout, top)
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*number))) for name, number in LAYERS.items()}
    flat.update(_derived(flat))
    every_gate = flat["pgate"] + flat["ngate"]

    def gate_of(device):
        centre = device.trans.disp
        x, y = round(centre.x / unit), round(centre.y / unit)
        return every_gate.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))

    def gated_by(device):
        return extraction.names(device.net_for_terminal("G")) & set(PAIR_GATES)

    # Input pair
    pair = [device for device in extraction.circuit.each_device()
            if device.device_class().name == "PMOS" and gated_by(device)]
    counts = {name: sum(1 for device in pair if name in gated_by(device)) for name in PAIR_GATES}
    missing = [name for name, count in counts.items() if not count]
    if missing:
        raise CheckError(f"cell {cell} has no PMOS gated by {' or '.join(missing)}, so no input pair was found")
    pair_gates = db.Region()
    for device in pair:
        pair_gates += gate_of(device)

    # Closed n-tap round every pair gate
    loops = list(flat["ntap"].merged().each())
    enclosing = [(loop, hole) for loop in loops for hole in [_enclosing_hole(loop, pair_gates)] if hole is not None]
    if not enclosing:
        holes = [(loop, hole) for loop in loops for hole in _holes(loop) if not (pair_gates & hole).is_empty()]
        if holes:
            loop, hole = max(holes, key=lambda item: (pair_gates & item[1]).area())
            outside = sorted({name for device in pair if not (gate_of(device) - hole).is_empty()
                              for name in gated_by(device)})
            raise CheckError(f"the n-tap ring at {um(loop.bbox())} um holds only part of the input pair, "
                             f"with gates on {' and '.join(outside)} outside it")
        raise CheckError(f"no closed n-tap ring (tap and nsdm in nwell) encloses the input pair's "
                         f"{pair_gates.count()} gates")
    loop, hole = min(enclosing, key=lambda item: item[1].area())
    ring = db.Region(loop)
    where = um(loop.bbox())

    # li1 and met1 closed over it
    for name in ("li1", "met1"):
        pieces = (flat[name] & ring).merged()
        if not any(_enclosing_hole(piece, pair_gates) is not None for piece in pieces.each()):
            bare = (ring - flat[name]).merged()
            at = f", bare at {um(bare.bbox())} um" if not bare.is_empty() else ""
            raise CheckError(f"the {name} of the pair's guard ring at {where} um does not close round the pair{at}")

    # Contacts along it
    limit = round(CONTACT_GAP / 2 / unit)
    landed = flat["li1"] & ring
    contacts = {"licon": flat["licon"] & landed, "mcon": flat["mcon"] & landed & flat["met1"]}
    reach = {}
    for name, cuts in contacts.items():
        found = _reach(ring, cuts, limit)
        if found is None:
            bare = (ring - cuts.sized(limit)).merged()
            raise CheckError(f"the pair's guard ring at {where} um has a stretch at {um(bare.bbox())} um farther "
                             f"than {CONTACT_GAP / 2:g} um from any {name}, so its contacts lie more than "
                             f"{CONTACT_GAP:g} um apart")
        reach[name] = found * unit

    # Ring net against the pair's body and source
    centre = next(contacts["licon"].each()).bbox().center()
    ring_net = extraction.l2n.probe_net(extraction.layers["licon"], db.DPoint(centre.x * unit, centre.y * unit))
    if ring_net is None:
        raise CheckError(f"the pair's guard ring at {where} um has no net in the extraction")
    bodies = {device.net_for_terminal("B").cluster_id for device in pair if device.net_for_terminal("B")}
    if bodies != {ring_net.cluster_id}:
        raise CheckError(f"the pair's guard ring at {where} um is on {extraction.named(ring_net)}, "
                         f"not on the n-well of the pair")
    sources = None
    for device in pair:
        sides = {device.net_for_terminal(terminal).cluster_id for terminal in ("S", "D")
                 if device.net_for_terminal(terminal) is not None}
        sources = sides if sources is None else sources & sides
    if ring_net.cluster_id not in sources:
        raise CheckError(f"the pair's guard ring at {where} um is on {extraction.named(ring_net)}, "
                         f"which is not the pair's common source")
    others = extraction.names(ring_net) - {BODY_LABEL}
    if others:
        raise CheckError(f"the pair's body net is shorted to {', '.join(sorted(others))}")
    tails = [key for key, names in extraction.labels.items() if BODY_LABEL in names]
    if tails and tails != [ring_net.cluster_id]:
        raise CheckError(f"the pair's guard ring at {where} um is not on the net labelled {BODY_LABEL}")

    # Only the pair and its dummies inside
    members = {device.id() for device in pair}
    dummies = 0
    for device in extraction.circuit.each_device():
        if device.id() in members or (gate_of(device) & hole).is_empty():
            continue
        nets = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
        if {net.cluster_id if net is not None else None for net in nets} == {ring_net.cluster_id}:
            dummies += 1
            continue
        box = gate_of(device).bbox()
        raise CheckError(f"the pair's guard ring at {where} um also holds a {device.device_class().name} gated by "
                         f"{extraction.named(device.net_for_terminal('G'))} at {um(box)} um")

    return GuardRingReport(cell, corners(loop.bbox()), counts, dummies, extraction.named(ring_net),
                           reach["licon"], reach["mcon"])
