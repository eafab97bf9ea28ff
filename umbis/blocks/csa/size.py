# ----------------------------------------------------------------------------
# size.py : umbis size, from a specification to a sizing file and its report
# ----------------------------------------------------------------------------
#
# The vectorised search of umbis.blocks.csa.search finds points of least
# floorplan area; the scalar model of umbis.blocks.csa.model then takes the
# best of them at every corner, and the first that holds every binding row
# with its margin is the answer.

import json
import math
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from umbis import PROJECT_ROOT, UmbisError
from umbis.blocks.csa import devices, layout, model, search, wiring
from umbis.blocks.csa.spec import load_spec

FIRST_CUT   = PROJECT_ROOT / "blocks" / "csa" / "first_cut.json"
OWN_SPEC    = PROJECT_ROOT / "blocks" / "csa" / "spec.toml"
REPORT      = PROJECT_ROOT / "blocks" / "csa" / "sizing_report.md"
BUILD       = PROJECT_ROOT / "build" / "size"
FULL_TABLES = PROJECT_ROOT / "build" / "lut"

# ENC limits of the front, in e-, below the specification's own; each is held
# with the enc row's margin, and the front stops at the first that no point meets.
FRONT_STEP   = 25.0
FRONT_STARTS = 4

DESIGN_CHECKS = {
    "saturation_mv": ("model.saturation_mv", "least", "least VDS above vdsat at rest (mV)"),
    "window_mv":     (None,                  "least", "core_out inside its window (mV)"),
    "pedestal_mv":   ("charge.pedestal_mv",  "most",  "reset pedestal (mV)"),
    "residue_mv":    (None,                  "most",  "residue after the least RST high time (mV)"),
    "branch_floor":  (None,                  "least", "folded branch current left at the mismatch sigmas, of nominal"),
}


class SizeError(UmbisError):
    pass


@dataclass
class Check:
    """One row or design constraint of the scalar model at one corner."""
    name:   str
    corner: str
    value:  float
    least:  float
    most:   float
    unit:   str = ""

    @property
    def met(self):
        return math.isfinite(self.value) and self.least <= self.value <= self.most

    @property
    def margin(self):
        """Distance to the nearer bound, in the row's unit; negative when missed."""
        if not math.isfinite(self.value):
            return -math.inf
        return min(self.value - self.least, self.most - self.value)


@dataclass
class Confirmed:
    """A search point taken through the scalar model at every corner."""
    sizing:      dict
    area:        float
    predictions: dict
    checks:      list
    errors:      dict = field(default_factory=dict)
    verdict:     object = None

    @property
    def met(self):
        return not self.errors and all(check.met for check in self.checks)

    def missed(self):
        return [check for check in self.checks if not check.met]


def own_spec(spec):
    """Whether the specification is the CSA's own, the one the first cut was made for."""
    return Path(spec.path).resolve() == OWN_SPEC.resolve()


def shown(path):
    """A path as the report names it: from the project's root where it lies inside, else in full."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(PROJECT_ROOT.resolve()))
    except ValueError:
        return str(path)


def residue_mv(spec, prediction, sizing, corner):
    """OUT's residue after the least RST high time, from the largest charge of the input range row."""
    feedback = model.mim_capacitance(corner, sizing.cf.w, sizing.cf.l) / 2 + spec.wiring_f().get("IN_OUT", 0.0)
    resistance = prediction.figures["model.reset_resistance_mohm"].value * 1e6
    charge = spec.rows["input_range"].least * 1e-15
    return charge / feedback * math.exp(-spec.reset_high_s / (resistance * feedback)) * 1e3


def branch_floor(spec, prediction):
    """Fraction of the folded branch current left at mismatch_sigma standard deviations below nominal."""
    branch = prediction.figures["model.branch_ua"].value
    sigma = prediction.figures["model.branch_sigma_ua"].value
    return (branch - spec.design["mismatch_sigma"] * sigma) / branch if branch > 0 else -math.inf


def confirm(sizing_data, context, folder, verdict=None):
    """The scalar model's figures of one sizing at every corner, set against the bounds; verdict is
    the search's own, kept for the comparison of the two models."""
    spec = context.spec
    sizing = devices.parse_sizing(sizing_data, "search point")
    area = layout.floorplan_area(sizing)[0]
    lo, hi = context.bounds("area")
    checks = [Check("area", "layout", area, lo, hi, "um2")]

    # The model's wiring budget must cover the floorplan's routing
    routed = wiring.estimate(sizing)
    for net, budget in spec.wiring.items():
        # The coupling across Cf has no floorplan estimate; the extraction holds it
        if net == "IN_OUT":
            continue
        checks.append(Check(f"wiring_{net}", "layout", routed.get(net, 0.0), -math.inf, budget, "fF"))
    predictions, errors = {}, {}
    found = search.predict_all(sizing, context, folder)
    for corner in context.corners:
        prediction, error = found[corner.name]
        if error is not None:
            errors[corner.name] = error
            continue
        predictions[corner.name] = prediction
        figures = prediction.figures
        for name, row in spec.binding().items():
            if name == "area":
                continue
            if row.figure not in figures:
                raise SizeError(f"the model gives no {row.figure} for row {name}")
            least, most = context.bounds(name)
            checks.append(Check(name, corner.name, figures[row.figure].value, least, most, row.unit))
        window = min(figures["model.window_floor_mv"].value, figures["model.window_ceiling_mv"].value)
        values = {"saturation_mv": figures["model.saturation_mv"].value, "window_mv": window,
                  "pedestal_mv": figures["charge.pedestal_mv"].value,
                  "residue_mv": residue_mv(spec, prediction, sizing, corner),
                  "branch_floor": branch_floor(spec, prediction)}
        for name, (_, side, _) in DESIGN_CHECKS.items():
            bound = spec.design[name]
            least, most = (bound, math.inf) if side == "least" else (-math.inf, bound)
            checks.append(Check(name, corner.name, values[name], least, most, "" if name == "branch_floor" else "mV"))
    return Confirmed(sizing_data, area, predictions, checks, errors, verdict)


# ----------------------------------------------------------------------------
# The run
# ----------------------------------------------------------------------------

@dataclass
class Sized:
    """What umbis size found: the point, its checks, the front and the search's record."""
    spec:      object
    command:   str
    settings:  dict
    outcome:   object
    chosen:    Confirmed
    tried:     list
    front:     list
    bindings:  dict
    first_cut: float
    options:   object = None


def choose(outcome, context, folder):
    """The first feasible end point, in area order, that the scalar model confirms; and all tried."""
    tried = []
    for item in outcome.feasible:
        sizing = search.to_sizing(item.point, item.verdict, 0, context.spec)
        confirmed = confirm(sizing, context, Path(folder) / f"confirm_{len(tried)}", item.verdict)
        tried.append(confirmed)
        if confirmed.met:
            return confirmed, tried
    return None, tried


def search_figure(name, verdict, unit=""):
    """The search's worst-corner figure of a check of the model, as text, or why it has none."""
    unit = f" {unit}" if unit else ""
    if verdict is None:
        return "not kept"
    if name == "charge_gain":
        return f"{verdict.figures['charge_low'][0]:.4g} to {verdict.figures['charge_high'][0]:.4g}{unit}"
    if name in verdict.figures and (name in verdict.distance or name == "residue_mv"):
        value = float(verdict.figures[name][0])
        return f"{value:.4g}{unit}" if math.isfinite(value) else "no figure"
    return "not checked"


def disagreement(confirmed):
    """Text of a point that the search took as feasible and the model refused: each missed check
    with the search's worst-corner figure beside the model's worst figure and its corner."""
    by_name = {}
    for check in confirmed.missed():
        by_name.setdefault(check.name, []).append(check)
    parts = []
    for name, missed in by_name.items():
        worst = min(missed, key=lambda check: check.margin)
        unit = f" {worst.unit}" if worst.unit else ""
        more = f" (missed at {len(missed)} corners)" if len(missed) > 1 else ""
        parts.append(f"{name} ({worst.corner}): model {worst.value:.4g}{unit}, search "
                     f"{search_figure(name, confirmed.verdict, worst.unit)}, bound "
                     f"{search.bound_text(worst.least, worst.most, worst.unit)}{more}")
    parts += [f"no model figures at {corner}: {error}" for corner, error in confirmed.errors.items()]
    return (f"a point of {confirmed.area:.0f} um2 that the search took as feasible missed in the model: "
            + "; ".join(parts))


def shortfalls(verdict, spec, bounds):
    """(check, figure, bound, shortfall) text of each check that one verdict misses."""
    rows = []
    for name, distance in verdict.distance.items():
        value = float(distance[0])
        if value <= 0:
            continue
        unit = search.check_unit(name, spec)
        bound = search.check_bound_text(name, spec, bounds)
        if not math.isfinite(value) or name == "bias":
            short = "no figure to measure by"
        else:
            short = f"short by {value:.4g} {unit}".rstrip() + f" ({float(verdict.excess[name][0]):.1%} of its bound)"
        rows.append((name, search.figure_text(name, verdict, 0, spec), bound, short))
    return rows


def end_rows(point, options):
    """(variable, value, reason) of every variable of one point that sits on an end of its options."""
    return [(search.variable_label(name), f"{value:g}", search.end_reason(name, side, options))
            for name, value, side in search.ends(point, options)]


def infeasible_text(outcome, context, tried):
    """The error of a search that found no point: the checks that no point met with the best figure
    reached, the points that the model refused, and the closest point's shortfalls."""
    lines = ["no point meets the specification"]
    gone = outcome.record.never_met()
    if gone:
        lines.append("checks that no evaluated point met, with the best figure that any point reached "
                     "at its worst corner:")
        for name, (distance, figure) in gone.items():
            unit = search.check_unit(name, context.spec)
            bound = search.check_bound_text(name, context.spec, context.bounds)
            short = f", short by {distance:.4g} {unit}".rstrip() if math.isfinite(distance) and name != "bias" else ""
            lines.append(f"  {name}: {figure}, bound {bound}{short}")
    else:
        lines.append("every check was met by some evaluated point, but no point met all of them together")
    lines += ["  " + disagreement(confirmed) for confirmed in tried]
    point, verdict = outcome.closest
    infinite, total = verdict.nearness()
    lines.append(f"closest point of the search ({int(infinite[0])} checks without a figure to measure by, "
                 f"the other shortfalls summing to {float(total[0]):.1%} of their bounds):")
    missed = shortfalls(verdict, context.spec, context.bounds)
    lines += [f"  {name}: {figure}, bound {bound}, {short}" for name, figure, bound, short in missed]
    if not missed:
        lines.append("  it meets every check of the search")
    ends = end_rows(point, context.options)
    if ends:
        lines.append("  on an end of its options: "
                     + "; ".join(f"{name} {value}, {reason}" for name, value, reason in ends))
    return lines


def front(context, ends, limits, folder, pool, starts, rounds, seed):
    """Least area for each ENC limit of the list, until the first that no point meets.

    Each limit's climbs start from the distinct end points of the limit
    before (the main search's for the first) and from the pool's points of
    least violation under the new bound. A level that no point meets keeps
    what its closest point misses, the ends of the options it sits on and
    the points that the model refused.
    """
    rows = []
    margin = context.spec.margins["enc"]
    for limit in limits:
        bound = margin.apply(search_row(context.spec.rows["enc"], limit))[1]
        context.overrides["enc"] = (-math.inf, bound)
        outcome = search.run_search(context, pool, starts, rounds, seed, extra=ends)
        chosen, tried = choose(outcome, context, Path(folder) / f"front_{limit:g}")
        if chosen is None:
            point, verdict = outcome.closest
            rows.append({"limit": limit, "bound": bound, "chosen": None,
                         "closest": float(verdict.figures["enc"][0]),
                         "misses": shortfalls(verdict, context.spec, context.bounds),
                         "ends": end_rows(point, context.options),
                         "refused": [disagreement(confirmed) for confirmed in tried]})
            break
        rows.append({"limit": limit, "bound": bound, "chosen": chosen})
        ends = search.distinct(search.Candidates.join([item.point for item in outcome.climbs]))
    context.overrides.pop("enc", None)
    return rows


def worst_enc(confirmed):
    return max(check.value for check in confirmed.checks if check.name == "enc")


def least_areas(levels):
    """Each level's least area over every confirmed point that holds its bound, the tighter levels'
    points included, so that the front never rises as the bound loosens."""
    found = [level["chosen"] for level in levels if level.get("chosen") is not None]
    rows = []
    for level in levels:
        if level.get("chosen") is None:
            rows.append({**level, "area": None})
            continue
        best = min((item for item in found if worst_enc(item) <= level["bound"]), key=lambda item: item.area)
        rows.append({"limit": level["limit"], "bound": level["bound"], "area": best.area, "enc": worst_enc(best),
                     "chosen": best})
    return rows


def search_row(row, limit):
    from dataclasses import replace

    return replace(row, most=limit)


def front_limits(spec, step=FRONT_STEP):
    """ENC limits below the specification's, down by step while they stay above zero."""
    top = spec.rows["enc"].most
    return [top - step * number for number in range(1, math.ceil(top / step - 1e-9))]


def bindings(context, chosen):
    """For each variable, what stops the move of one option down and up from the chosen point."""
    point = search.from_sizing(chosen.sizing)
    found = {}
    singles, keys = [], []
    for name, step, change in search.moves(point, context.options):
        copy = point.take(0)
        change(copy)
        direction = "down" if step < 0 else "up"
        if not search.allowed(copy, context.options):
            found.setdefault(name, {})[direction] = (
                f"no option ({search.end_reason('sink', 'most', context.options)})"
                if copy.sink[0] > context.options.sink_most else "the fold sinks must carry more than half the tail")
            continue
        singles.append(copy)
        keys.append((name, direction))
    near = search.Candidates.join(singles)
    verdict, _ = search.evaluate(near, context)
    for index, (name, direction) in enumerate(keys):
        failing = [check for check, value in verdict.failing.items() if value[index]]
        if failing:
            text = "misses " + ", ".join(failing)
        else:
            area = search.floorplan_area(near, verdict, index, context)
            text = "layout cannot be drawn" if not math.isfinite(area) else f"area {area - chosen.area:+.0f} um2"
        found.setdefault(name, {})[direction] = text
    sides = {name: side for name, _, side in search.ends(point, context.options)}
    for name in found:
        for direction, side in (("down", "least"), ("up", "most")):
            if direction not in found[name]:
                reason = search.end_reason(name, sides.get(name, side), context.options)
                found[name][direction] = f"no option ({reason})"
        found[name] = {direction: found[name][direction] for direction in ("down", "up")}
    return found


def run(spec_path=None, out=None, report=REPORT, workers=1, pool=search.POOL, starts=search.STARTS,
        rounds=search.ROUNDS, seed=search.SEED, front_list=None, full_tables=FULL_TABLES, folder=BUILD,
        square_law=True, command="umbis size", log=None):
    """The whole of umbis size. Writes nothing unless a point is found and every file can be written."""
    import time

    began = time.monotonic()

    def say(message):
        if log:
            log(f"umbis size: {message} ({time.monotonic() - began:.0f} s)")

    spec = load_spec(spec_path)
    limits = front_list if front_list is not None else front_limits(spec)
    top = spec.rows["enc"].most
    if any(not limit < top for limit in limits):
        raise SizeError(f"the front's ENC limits must lie below the enc row's {top:g} e-")
    folder = Path(folder)
    narrow = folder / "tables"
    missing = [corner.name for corner in search.kit.corners(spec.limits)
               if not all(search.lut.table_path(full_tables, device, corner.name).is_file()
                          for device in search.lut.DEVICES)]
    if missing:
        raise SizeError(f"no full gm/ID tables under {full_tables} for {', '.join(missing)}; run `make lut` first")
    search.search_tables(search.kit.corners(spec.limits), narrow, workers)
    context = search.context_for(spec, full_tables, narrow, folder=folder / "resistor").start(workers)
    context.log = say
    say("tables loaded")
    try:
        outcome = search.run_search(context, pool, starts, rounds, seed)
        say(f"search done, {len(outcome.feasible)} of {len(outcome.climbs)} climbs feasible")
        chosen, tried = choose(outcome, context, folder / "confirm")
        say(f"model took {len(tried)} points")
        if chosen is None:
            raise SizeError("\n".join(infeasible_text(outcome, context, tried)))
        first_cut = layout.floorplan_area(devices.load_sizing(FIRST_CUT))[0] if own_spec(spec) else None
        ends = search.distinct(search.Candidates.join([item.point for item in outcome.climbs]))
        levels = [{"limit": top, "bound": spec.bounds("enc")[1], "chosen": chosen}]
        levels += front(context, ends, sorted(limits, reverse=True), folder, pool, FRONT_STARTS, rounds,
                        seed) if limits else []
        front_rows = least_areas(levels)
        main_area = chosen.area
        # A point found for a tighter ENC bound holds every bound of the
        # specification too, so the least area of all is the answer.
        if front_rows[0]["chosen"] is not chosen:
            # Its checks were taken against a tighter ENC bound; take them again against the spec's
            chosen = confirm(front_rows[0]["chosen"].sizing, context, folder / "final",
                             front_rows[0]["chosen"].verdict)
            if not chosen.met:
                raise SizeError("a point of the front misses the specification's own bounds: "
                                + ", ".join(f"{check.name} ({check.corner})" for check in chosen.missed()))
        binding = bindings(context, chosen)
        say("bindings found")
        say("front done")
    finally:
        context.stop()

    square = None
    if square_law:
        from umbis.blocks.csa import square_law as method
        square = method.run(spec=spec, folder=folder / "square_law")
        say("square law done")

    settings = {"pool": pool, "starts": starts, "rounds": rounds, "seed": seed,
                "evaluations": context.evaluated, "pool_feasible": outcome.pool_feasible,
                "feasible_ends": len(outcome.feasible), "tried": len(tried), "main_area": main_area,
                "front_given": front_list is not None}
    sized = Sized(spec, command, settings, outcome, chosen, tried, front_rows, binding, first_cut,
                  context.options)
    sizing = dict(chosen.sizing)
    sizing = {"generated_by": command, **sizing}
    texts = {}
    if out is not None:
        texts[Path(out)] = sizing_text(sizing)
    if report is not None:
        from umbis.blocks.csa.sizing_report import report_text
        texts[Path(report)] = report_text(sized, out, square)
    write_all(texts)
    return sized, square


def sizing_text(sizing):
    """The sizing file in the committed layout: one device a line."""
    lines = ["{"]
    lines.append(f'  "generated_by": {json.dumps(sizing["generated_by"])},')
    for key in ("block", "vref_v", "ibias_ua"):
        lines.append(f'  "{key}": {json.dumps(sizing[key])},')
    lines.append('  "devices": {')
    entries = list(sizing["devices"].items())
    for number, (role, device) in enumerate(entries):
        comma = "," if number < len(entries) - 1 else ""
        lines.append(f'    {json.dumps(role) + ":":<16} {json.dumps(device)}{comma}')
    lines.append("  },")
    lines.append(f'  "caps": {json.dumps(sizing["caps"])},')
    lines.append(f'  "reset_resistor": {json.dumps(sizing["reset_resistor"])}')
    lines.append("}")
    text = "\n".join(lines) + "\n"
    if json.loads(text) != sizing:
        raise SizeError("the sizing file does not read back as written")
    return text


def write_all(texts):
    """Writes every file through a temporary beside it, so that a failure leaves none half-written."""
    staged = []
    try:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            staged.append((temporary, path))
            # mkstemp makes the file private; a committed view is readable by all
            os.chmod(temporary, 0o644)
    except OSError as error:
        for temporary, _ in staged:
            Path(temporary).unlink(missing_ok=True)
        raise SizeError(f"cannot write {path}: {error.strerror}") from None
    for temporary, path in staged:
        os.replace(temporary, path)
