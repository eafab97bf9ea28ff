# ----------------------------------------------------------------------------
# spec.py : the CSA sizing specification
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from umbis import PROJECT_ROOT, UmbisError


class SpecError(UmbisError):
    pass


CONDITIONS = ("detector_f", "load_f", "shaper_order", "peaking_s", "vdd_v", "ibias_a", "vref_v", "reset_high_s")
DESIGN = ("saturation_mv", "window_mv", "pedestal_mv", "residue_mv", "mismatch_sigma", "branch_floor")
WIRED_NETS = ("IN", "OUT", "core_out", "fold_out", "fold_ref", "mir", "IN_OUT")


@dataclass(frozen=True)
class Row:
    """A row of the locked specification."""
    name:      str
    figure:    str
    least:     float
    most:      float
    unit:      str
    stretch:   bool
    samples:   int
    statistic: str = ""


@dataclass(frozen=True)
class Margin:
    relative: float = 0.0
    absolute: float = 0.0

    def apply(self, row):
        """The row's bounds moved inward by the margin."""
        least, most = row.least, row.most
        if math.isfinite(least):
            least += self.absolute + self.relative * abs(least)
        if math.isfinite(most):
            most -= self.absolute + self.relative * abs(most)
        return least, most


@dataclass(frozen=True)
class Spec:
    path:         Path
    limits:       Path
    detector_f:   float
    load_f:       float
    shaper_order: int
    peaking_s:    float
    vdd_v:        tuple
    ibias_a:      float
    vref_v:       float
    reset_high_s: float
    rows:         dict
    margins:      dict
    design:       dict
    wiring:       dict = None

    def wiring_f(self):
        """Wiring capacitance of each net in farads."""
        return {net: value * 1e-15 for net, value in (self.wiring or {}).items()}

    def binding(self):
        """The binding rows that hold at every corner."""
        return {name: row for name, row in self.rows.items() if not row.stretch and not row.samples}

    def bounds(self, name):
        """The search's bounds for a binding row, margin included."""
        if name not in self.margins:
            raise SpecError(f"{self.path}: no margin for row {name}")
        return self.margins[name].apply(self.rows[name])


def _exact(table, keys, where):
    """The table, refused unless it holds exactly the given keys."""
    missing = [key for key in keys if key not in table]
    unknown = sorted(set(table) - set(keys))
    if missing or unknown:
        raise SpecError(f"{where} " + (f"misses {', '.join(missing)}" if missing
                                       else f"has unknown {', '.join(unknown)}"))
    return table


def _table(value, where):
    if not isinstance(value, dict):
        raise SpecError(f"{where} must be a table")
    return value


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{where} must be positive, not {value!r}")
    return float(value)


def _read(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path} cannot be read ({error})") from None


def _rows(path):
    rows = {}
    entries = _read(path).get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path} lists no [[spec]] rows")
    for index, entry in enumerate(entries, start=1):
        where = f"{path}, row {index}"
        entry = _table(entry, where)
        for key in ("name", "figure"):
            if not isinstance(entry.get(key), str):
                raise SpecError(f"{where}: {key} missing")
        if "min" not in entry and "max" not in entry:
            raise SpecError(f"{where}: neither min nor max")
        least = _number(entry["min"], f"{where}: min", positive=False) if "min" in entry else -math.inf
        most = _number(entry["max"], f"{where}: max", positive=False) if "max" in entry else math.inf
        if least > most:
            raise SpecError(f"{where}: min {least:g} is above max {most:g}")
        if entry["name"] in rows:
            raise SpecError(f"{where}: row {entry['name']} is named twice")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecError(f"{where}: samples must be a whole number, not {samples!r}")
        rows[entry["name"]] = Row(entry["name"], entry["figure"], least, most, str(entry.get("unit", "")),
                                  bool(entry.get("stretch", False)), samples, str(entry.get("statistic", "")))
    return rows


def load_spec(path=None):
    """Reads spec.toml and the limits file it names; refuses anything missing or inconsistent."""
    path = Path(path) if path else PROJECT_ROOT / "blocks" / "csa" / "spec.toml"
    data = _read(path)
    unknown = sorted(set(data) - {"block", "limits", "conditions", "margins", "design", "wiring"})
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)}")
    if data.get("block") != "csa":
        raise SpecError(f"{path}: block is {data.get('block')!r}, not 'csa'")
    if not isinstance(data.get("limits"), str):
        raise SpecError(f"{path}: limits must name the limits file")
    limits = Path(data["limits"])
    limits = limits if limits.is_absolute() else PROJECT_ROOT / limits
    rows = _rows(limits)

    conditions = _table(data.get("conditions"), f"{path}: [conditions]")
    missing = [key for key in CONDITIONS if key not in conditions]
    unknown = sorted(set(conditions) - set(CONDITIONS))
    if missing or unknown:
        raise SpecError(f"{path}: [conditions] " + (f"misses {', '.join(missing)}" if missing
                                                     else f"has unknown {', '.join(unknown)}"))
    vdd = conditions["vdd_v"]
    if not isinstance(vdd, list) or len(vdd) != 2:
        raise SpecError(f"{path}: vdd_v must be [least, most]")
    vdd = tuple(_number(value, f"{path}: vdd_v") for value in vdd)
    if vdd[0] > vdd[1]:
        raise SpecError(f"{path}: vdd_v runs from {vdd[0]:g} down to {vdd[1]:g}")
    order = conditions["shaper_order"]
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise SpecError(f"{path}: shaper_order must be a whole number of at least 1, not {order!r}")

    margins = {}
    for name, entry in _table(data.get("margins"), f"{path}: [margins]").items():
        where = f"{path}: margin of {name}"
        if name not in rows:
            raise SpecError(f"{where}: the limits file has no row {name}")
        entry = _table(entry, where)
        unknown = sorted(set(entry) - {"relative", "absolute"})
        if unknown or len(entry) != 1:
            raise SpecError(f"{where} must be one of relative or absolute")
        kind, value = next(iter(entry.items()))
        margins[name] = Margin(**{kind: _number(value, where, positive=False)})
        if value < 0:
            raise SpecError(f"{where} must not be negative")
        least, most = margins[name].apply(rows[name])
        if least > most:
            raise SpecError(f"{where} leaves no room: the bounds become {least:g} to {most:g}")
    binding = [name for name, row in rows.items() if not row.stretch and not row.samples]
    bare = [name for name in binding if name not in margins]
    if bare:
        raise SpecError(f"{path}: binding row {', '.join(bare)} has no margin")

    design = _exact(_table(data.get("design"), f"{path}: [design]"), DESIGN, f"{path}: [design]")
    if _number(design["branch_floor"], f"{path}: branch_floor") >= 1.0:
        raise SpecError(f"{path}: branch_floor must lie between 0 and 1, not {design['branch_floor']!r}")

    wiring = _exact(_table(data.get("wiring"), f"{path}: [wiring]"), WIRED_NETS, f"{path}: [wiring]")
    for net in WIRED_NETS:
        if _number(wiring[net], f"{path}: wiring of {net}", positive=False) < 0:
            raise SpecError(f"{path}: wiring of {net} must not be negative")

    return Spec(
        path=path,
        limits=limits,
        detector_f=_number(conditions["detector_f"], f"{path}: detector_f"),
        load_f=_number(conditions["load_f"], f"{path}: load_f"),
        shaper_order=order,
        peaking_s=_number(conditions["peaking_s"], f"{path}: peaking_s"),
        vdd_v=vdd,
        ibias_a=_number(conditions["ibias_a"], f"{path}: ibias_a"),
        vref_v=_number(conditions["vref_v"], f"{path}: vref_v"),
        reset_high_s=_number(conditions["reset_high_s"], f"{path}: reset_high_s"),
        rows=rows,
        margins=margins,
        design={key: _number(design[key], f"{path}: {key}") for key in DESIGN},
        wiring={net: float(wiring[net]) for net in WIRED_NETS},
    )
