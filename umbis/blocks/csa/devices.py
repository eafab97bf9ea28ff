# ----------------------------------------------------------------------------
# devices.py : CSA sizing file read into devices
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

from umbis import UmbisError
from umbis import kit


class SizingError(UmbisError):
    pass


PORTS = ("IN", "OUT", "VREF", "IBIAS", "RST", "VDD", "VSS")

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------

# Each role lists its sides as (side, drain, gate, source, bulk). Roles with
# two sides repeat their count on each, "out" on the branch that ends at
# core_out and "ref" on the branch that ends at mir.
TOPOLOGY = {
    "nbias":         (("",    "IBIAS",    "IBIAS",    "VSS",      "VSS"),),
    "vbp1_sink":     (("",    "vbp1",     "IBIAS",    "VSS",      "VSS"),),
    "pbias":         (("",    "vbp1",     "vbp1",     "VDD",      "VDD"),),
    "vbp2_sink":     (("",    "vbp2",     "IBIAS",    "VSS",      "VSS"),),
    "pcasc_bias":    (("",    "vbp2",     "vbp2",     "VDD",      "VDD"),),
    "vbn2_source":   (("",    "vbn2",     "vbp1",     "VDD",      "VDD"),),
    "ncasc_bias":    (("",    "vbn2",     "vbn2",     "VSS",      "VSS"),),
    "tail":          (("",    "tail",     "vbp1",     "VDD",      "VDD"),),
    "pair":          (("out", "fold_out", "IN",       "tail",     "tail"),
                      ("ref", "fold_ref", "VREF",     "tail",     "tail")),
    "fold_sink":     (("out", "fold_out", "IBIAS",    "VSS",      "VSS"),
                      ("ref", "fold_ref", "IBIAS",    "VSS",      "VSS")),
    "ncasc":         (("out", "core_out", "vbn2",     "fold_out", "VSS"),
                      ("ref", "mir",      "vbn2",     "fold_ref", "VSS")),
    "pcasc":         (("out", "core_out", "vbp2",     "pm_out",   "VDD"),
                      ("ref", "mir",      "vbp2",     "pm_ref",   "VDD")),
    "pmirror":       (("out", "pm_out",   "mir",      "VDD",      "VDD"),
                      ("ref", "pm_ref",   "mir",      "VDD",      "VDD")),
    "follower":      (("",    "VDD",      "core_out", "OUT",      "VSS"),),
    "follower_sink": (("",    "OUT",      "IBIAS",    "VSS",      "VSS"),),
    "reset_switch":  (("",    "IN",       "RST",      "rst_mid",  "VSS"),),
}

CAPACITORS = ("cf", "cc")

# Keys of each table of the sizing file
TOP_KEYS        = ("block", "vref_v", "ibias_ua", "devices", "caps", "reset_resistor", "generated_by")
TRANSISTOR_KEYS = ("model", "w", "l", "nf", "count")
CAPACITOR_KEYS  = ("w", "l")
RESISTOR_KEYS   = ("model", "w", "l", "segments")


def polarity(role):
    return "n" if TOPOLOGY[role][0][4] == "VSS" else "p"


# ----------------------------------------------------------------------------
# Sized devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    role:  str
    model: str
    w:     float
    l:     float
    nf:    int
    count: int

    @property
    def total_width(self):
        return round(self.w * self.nf, 4)


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float


@dataclass(frozen=True)
class ResetResistor:
    model:    str
    w:        float
    l:        float
    segments: int

    @property
    def segment_length(self):
        return round(self.l / self.segments, 4)


@dataclass(frozen=True)
class CsaSizing:
    vref_v:         float
    ibias_ua:       float
    transistors:    tuple
    cf:             Capacitor
    cc:             Capacitor
    reset_resistor: Optional[ResetResistor]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load_sizing(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} does not exist") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"sizing file {path} is not valid JSON: {error}") from None
    return parse_sizing(data, str(path))


def parse_sizing(data, where="sizing"):
    table = _known(_table(data, where), TOP_KEYS, where)
    if _field(table, "block", where) != "csa":
        raise SizingError(f"{where}: block is {table['block']!r}, not 'csa'")
    # A generated sizing names the command that wrote it; nothing reads it.
    if "generated_by" in table:
        _text(table["generated_by"], f"{where}: generated_by")

    devices = _table(_field(table, "devices", where), f"{where}: devices")
    unknown = sorted(set(devices) - set(TOPOLOGY))
    if unknown:
        raise SizingError(f"{where}: unknown device role {', '.join(unknown)}; the roles are {', '.join(TOPOLOGY)}")
    missing = [role for role in TOPOLOGY if role not in devices]
    if missing:
        raise SizingError(f"{where}: device role {', '.join(missing)} missing")

    caps = _table(_field(table, "caps", where), f"{where}: caps")
    unknown = sorted(set(caps) - set(CAPACITORS))
    if unknown:
        raise SizingError(f"{where}: unknown capacitor {', '.join(unknown)}")

    # A null resistor means the sizing chose none, but the key must be there.
    resistor = _field(table, "reset_resistor", where)

    return CsaSizing(
        vref_v=_number(_field(table, "vref_v", where), f"{where}: vref_v"),
        ibias_ua=_positive(_field(table, "ibias_ua", where), f"{where}: ibias_ua"),
        transistors=tuple(_transistor(role, devices[role], f"{where}: devices.{role}") for role in TOPOLOGY),
        cf=_capacitor(_field(caps, "cf", f"{where}: caps"), f"{where}: caps.cf"),
        cc=_capacitor(_field(caps, "cc", f"{where}: caps"), f"{where}: caps.cc"),
        reset_resistor=None if resistor is None else _resistor(resistor, f"{where}: reset_resistor"),
    )


def _transistor(role, entry, where):
    entry = _known(_table(entry, where), TRANSISTOR_KEYS, where)
    device = Transistor(
        role=role,
        model=_text(_field(entry, "model", where), f"{where}.model"),
        w=_positive(_field(entry, "w", where), f"{where}.w"),
        l=_positive(_field(entry, "l", where), f"{where}.l"),
        nf=_whole(_field(entry, "nf", where), f"{where}.nf"),
        count=_whole(_field(entry, "count", where), f"{where}.count"),
    )
    try:
        model = kit.check_transistor(device.model, device.w, device.l)
    except kit.KitError as error:
        raise SizingError(f"{where}: {error}") from None
    if model.polarity != polarity(role):
        raise SizingError(f"{where}: {role} must be a {polarity(role)}-channel device, not {device.model}")
    return device


def _capacitor(entry, where):
    entry = _known(_table(entry, where), CAPACITOR_KEYS, where)
    return Capacitor(
        w=_positive(_field(entry, "w", where), f"{where}.w"),
        l=_positive(_field(entry, "l", where), f"{where}.l"),
    )


def _resistor(entry, where):
    entry = _known(_table(entry, where), RESISTOR_KEYS, where)
    resistor = ResetResistor(
        model=_text(_field(entry, "model", where), f"{where}.model"),
        w=_positive(_field(entry, "w", where), f"{where}.w"),
        l=_positive(_field(entry, "l", where), f"{where}.l"),
        segments=_whole(_field(entry, "segments", where), f"{where}.segments"),
    )
    if resistor.model not in kit.XHIGH_RESISTORS:
        raise SizingError(f"{where}: {resistor.model!r} is not one of {', '.join(kit.XHIGH_RESISTORS)}")
    if not math.isclose(resistor.w, kit.XHIGH_RESISTORS[resistor.model]):
        raise SizingError(f"{where}: w = {resistor.w} um does not match {resistor.model}")
    return resistor


# ----------------------------------------------------------------------------
# Value checks
# ----------------------------------------------------------------------------

def _table(value, where):
    if not isinstance(value, dict):
        raise SizingError(f"{where}: expected an object, not {type(value).__name__}")
    return value


def _known(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SizingError(f"{where}: unknown key {', '.join(unknown)}")
    return table


def _field(table, key, where):
    if key not in table:
        raise SizingError(f"{where}: key {key} missing")
    return table[key]


def _text(value, where):
    if not isinstance(value, str):
        raise SizingError(f"{where} must be a string, not {value!r}")
    return value


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} must be a number, not {value!r}")
    return float(value)


def _positive(value, where):
    number = _number(value, where)
    if number <= 0:
        raise SizingError(f"{where} must be positive, not {value!r}")
    return number


def _whole(value, where):
    number = _positive(value, where)
    if number != int(number):
        raise SizingError(f"{where} must be a whole number, not {value!r}")
    return int(number)
