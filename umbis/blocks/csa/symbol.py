# ----------------------------------------------------------------------------
# symbol.py : xschem symbol of the CSA
# ----------------------------------------------------------------------------

from pathlib import Path

from umbis import UmbisError, write_text_atomically
from umbis.blocks.csa.devices import PORTS
from umbis.blocks.csa.schematic import CELL


class SymbolError(UmbisError):
    pass


# The version is written as a constant, not read from the installed xschem,
# so the symbol stays byte for byte the same on every machine.
XSCHEM_VERSION = "3.4.7"
COMMAND = "umbis symbol"

# ----------------------------------------------------------------------------
# Pin table
# ----------------------------------------------------------------------------

# Rows are in the order of the .subckt line, which sets @pinlist.
PINS = (
    # name     direction  side
    ("IN",     "input",   "left"),
    ("OUT",    "output",  "right"),
    ("VREF",   "input",   "left"),
    ("IBIAS",  "input",   "left"),
    ("RST",    "input",   "left"),
    ("VDD",    "supply",  "top"),
    ("VSS",    "supply",  "bottom"),
)

SIDES = {"input": ("left",), "output": ("right",), "supply": ("top", "bottom")}
XSCHEM_DIRECTIONS = {"input": "in", "output": "out", "supply": "inout"}

# Drawing, in xschem units
PITCH     = 20
LEAD      = 20
HALF_WIDE = 80
MARGIN    = 20
PIN_BOX   = 2.5


def check_pins(pins, ports=PORTS):
    """The pin table as a list of rows, or SymbolError naming the first fault."""
    rows = []
    for index, row in enumerate(pins, start=1):
        if not (isinstance(row, tuple) and len(row) == 3 and all(isinstance(field, str) for field in row)):
            raise SymbolError(f"pin table row {index} must be (name, direction, side), not {row!r}")
        rows.append(row)

    names = [name for name, _, _ in rows]
    for name in names:
        if names.count(name) > 1:
            raise SymbolError(f"pin table lists {name} {names.count(name)} times")
    extra = [name for name in names if name not in ports]
    if extra:
        raise SymbolError(f"pin table has {', '.join(extra)}, which the {CELL} subcircuit does not have")
    missing = [name for name in ports if name not in names]
    if missing:
        raise SymbolError(f"pin table lacks {', '.join(missing)} of the {CELL} subcircuit")
    if names != list(ports):
        raise SymbolError(f"pin table lists {' '.join(names)}, and the {CELL} subcircuit's order is "
                          f"{' '.join(ports)}")

    for name, direction, side in rows:
        if direction not in SIDES:
            raise SymbolError(f"pin {name} has direction {direction!r}; the directions are "
                              f"{', '.join(SIDES)}")
        if side not in SIDES[direction]:
            raise SymbolError(f"pin {name} ({direction}) is placed on side {side!r}, which must be "
                              f"{' or '.join(SIDES[direction])}")
    return rows


# ----------------------------------------------------------------------------
# Symbol text
# ----------------------------------------------------------------------------

def _number(value):
    return f"{value:g}"


def _spread(count):
    """Offsets of count pins along one side, centred on zero."""
    return [PITCH * index - PITCH * (count - 1) / 2 for index in range(count)]


def symbol_text(pins=PINS):
    rows = check_pins(pins)
    by_side = {side: [row for row in rows if row[2] == side] for side in ("left", "right", "top", "bottom")}
    half_high = max(len(by_side["left"]), len(by_side["right"]), 1) * PITCH / 2 + MARGIN

    left, right, top, bottom = (_number(value) for value in (-HALF_WIDE, HALF_WIDE, -half_high, half_high))
    lines = [f"L 4 {left} {top} {right} {top} {{}}",
             f"L 4 {left} {bottom} {right} {bottom} {{}}",
             f"L 4 {left} {top} {left} {bottom} {{}}",
             f"L 4 {right} {top} {right} {bottom} {{}}"]
    # Pin leads. xschem stores a line with its smaller coordinates first, so
    # every line is written that way and a load and save in xschem changes nothing.
    places = {}
    labels = []
    for side, members in by_side.items():
        for (name, _, _), offset in zip(members, _spread(len(members))):
            if side in ("left", "right"):
                sign = -1 if side == "left" else 1
                edge, end = sign * HALF_WIDE, sign * (HALF_WIDE + LEAD)
                lines.append(f"L 4 {_number(min(end, edge))} {_number(offset)} {_number(max(end, edge))} "
                             f"{_number(offset)} {{}}")
                places[name] = (end, offset)
                flip = 0 if side == "left" else 1
                labels.append(f"T {{{name}}} {_number(edge - sign * 5)} {_number(offset - 4)} 0 {flip} "
                              f"0.2 0.2 {{}}")
            else:
                sign = -1 if side == "top" else 1
                edge, end = sign * half_high, sign * (half_high + LEAD)
                lines.append(f"L 4 {_number(offset)} {_number(min(end, edge))} {_number(offset)} "
                             f"{_number(max(end, edge))} {{}}")
                places[name] = (offset, end)
                label_y = edge + 4 if side == "top" else edge - 16
                labels.append(f"T {{{name}}} {_number(offset)} {_number(label_y)} 0 0 0.2 0.2 {{hcenter=true}}")

    # Pin boxes in the table's order, which xschem keeps as the @pinlist order
    boxes = []
    for name, direction, _ in rows:
        x, y = places[name]
        boxes.append(f"B 5 {_number(x - PIN_BOX)} {_number(y - PIN_BOX)} {_number(x + PIN_BOX)} "
                     f"{_number(y + PIN_BOX)} {{name={name} dir={XSCHEM_DIRECTIONS[direction]}}}")

    texts = [f"T {{@symname}} 0 -6 0 0 0.3 0.3 {{hcenter=true}}",
             f"T {{@name}} {HALF_WIDE + 5} {_number(-half_high - 16)} 0 0 0.2 0.2 {{}}",
             *labels]

    # spice_primitive keeps xschem from writing an empty .subckt csa for the
    # missing csa.sch. ngspice keeps the first of two definitions without a
    # warning, so that empty one could stand in for the included netlist.
    header = [f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
              f"* Generated by `{COMMAND}` (umbis/blocks/csa/symbol.py); do not edit.",
              "}",
              "G {}",
              "K {type=subcircuit",
              'format="@name @pinlist @symname"',
              'template="name=x1"',
              "spice_primitive=true",
              "}",
              "V {}",
              "S {}",
              "E {}"]
    return "\n".join(header + lines + boxes + texts) + "\n"


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def write_symbol(out_path, pins=PINS):
    """A bad table leaves no symbol behind, not even an older one."""
    out_path = Path(out_path)
    try:
        text = symbol_text(pins)
    except SymbolError:
        if out_path.is_file():
            out_path.unlink()
        raise
    write_text_atomically(out_path, text)
    return out_path
