# ----------------------------------------------------------------------------
# magic.py : Magic Tcl writer for SKY130 layouts
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from umbis.kit import MIM_CAP, NFET_LVT, NFET_NATIVE, PFET_LVT

GRID = 0.005

GENERATOR_LIBRARY = "sky130"

# Smallest drawn contact squares and metal pads (um)
CUT = {"mcon": 0.17, "via1": 0.26, "via2": 0.28, "via3": 0.32}
PAD = {
    "mcon": (("li", 0.17, 0.17), ("m1", 0.23, 0.29)),
    "via1": (("m1", 0.26, 0.32), ("m2", 0.26, 0.32)),
    "via2": (("m2", 0.28, 0.37), ("m3", 0.33, 0.33)),
    "via3": (("m3", 0.38, 0.38), ("m4", 0.33, 0.33)),
}


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 4)


def um(value: float) -> str:
    return f"{snap(value):.3f}um"


# ----------------------------------------------------------------------------
# Boxes
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self) -> float:
        return self.x1 - self.x0

    @property
    def height(self) -> float:
        return self.y1 - self.y0

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def shift(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box | None") -> "Box":
        if other is None:
            return self
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def centred(x: float, y: float, width: float, height: float) -> Box:
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# ----------------------------------------------------------------------------
# Drawing commands
# ----------------------------------------------------------------------------

class Canvas:
    """Collects Tcl lines and keeps the extent of everything drawn."""

    def __init__(self):
        self.lines: list[str] = []
        self.extent: Box | None = None

    def grow_extent(self, box: Box):
        self.extent = box.union(self.extent) if self.extent else box

    def paint(self, layer: str, box: Box):
        self.lines.append(f"box values {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")
        self.lines.append(f"paint {layer}")
        self.grow_extent(box)

    def via(self, cut: str, x: float, y: float, lower: tuple[float, float] | None = None,
            upper: tuple[float, float] | None = None):
        """Cut of one kind at (x, y) with its two metal pads; lower and upper override the pad sizes."""
        # The centre is snapped first. Edges snapped one by one can round apart on a
        # half grid step and leave the cut short of its enclosure.
        x, y = snap(x), snap(y)
        (bottom, *bottom_size), (top, *top_size) = PAD[cut]
        self.paint(bottom, centred(x, y, *(lower or bottom_size)))
        self.paint(top, centred(x, y, *(upper or top_size)))
        size = CUT[cut]
        self.paint(cut, centred(x, y, size, size))

    def device(self, name: str, generator: str, params: dict, x: float, y: float,
               orient: int = 0, extent: Box | None = None):
        """One kit device from its generator, with its cell origin placed at (x, y)."""
        plist = " ".join(f"{key} {value}" for key, value in params.items())
        rotation = "" if orient == 0 else f" {orient}"
        self.lines += [
            f"set cell [magic::gencell_makecell {GENERATOR_LIBRARY}::{generator} {plist}]",
            f"getcell $cell{rotation} child 0 0 parent {um(x)} {um(y)}",
            f"identify {name}",
        ]
        if extent is not None:
            self.grow_extent(extent.shift(x, y))

    def label(self, text: str, layer: str, box: Box, port: int | None = None,
              use: str = "signal", direction: str = "inout"):
        self.lines.append(f"box values {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")
        self.lines.append(f"label {text} FreeSans 0.2um 0 0 0 c {layer}")
        if port is not None:
            self.lines += [
                f"port make {port}",
                f"port use {use}",
                f"port class {direction}",
            ]


# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------

RING_WIDTH = 0.23
RING_CONTACT_INSET = 0.5


def tap_ring(canvas: Canvas, outer: Box, kind: str, width: float = RING_WIDTH, inset: float = 0.0):
    """Tap ring with contacts, li and a continuous m1 ring; kind is 'p' or 'n'.

    inset pulls the tap diffusion in from the outer edge while li and m1 stay, which keeps
    the implant that Magic grows around the tap inside the ring's outer edge.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"tap ring kind must be 'p' or 'n', not {kind!r}")
    diffusion, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    inner = outer.grow(-width)
    tap = outer.grow(-inset)
    metal_sides = [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    tap_sides = [
        Box(tap.x0, tap.y0, tap.x1, inner.y0),
        Box(tap.x0, inner.y1, tap.x1, tap.y1),
        Box(tap.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, tap.x1, inner.y1),
    ]
    for side in tap_sides:
        canvas.paint(diffusion, side)
    for side in metal_sides:
        canvas.paint("li", side)
        canvas.paint("m1", side)

    # Contact strips stop short of the corners so the cut arrays stay legal
    mid = inset + (width - inset) / 2
    end = RING_CONTACT_INSET + inset
    strips = [
        Box(outer.x0 + end, outer.y0 + mid - 0.085, outer.x1 - end, outer.y0 + mid + 0.085),
        Box(outer.x0 + end, outer.y1 - mid - 0.085, outer.x1 - end, outer.y1 - mid + 0.085),
        Box(outer.x0 + mid - 0.085, outer.y0 + end, outer.x0 + mid + 0.085, outer.y1 - end),
        Box(outer.x1 - mid - 0.085, outer.y0 + end, outer.x1 - mid + 0.085, outer.y1 - end),
    ]
    for strip in strips:
        canvas.paint(contact, strip)
        canvas.paint("mcon", strip)
    if kind == "n":
        canvas.paint("nwell", outer.grow(0.2))


# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------

# Rule values of the kit's generator script (its ruleset and draw procedures)
GATE_TO_DIFFCONT = 0.145
DIFF_CONTACT_EDGE = 0.29
GATE_EXTENSION = 0.13
POLY_CONTACT_HALF = 0.165
GATE_TO_POLYCONT = {
    NFET_LVT:    0.275,
    PFET_LVT:    0.32,
    NFET_NATIVE: 0.275,
}
MIN_EFFECTIVE_L = {
    NFET_LVT:    0.185,
    PFET_LVT:    0.185,
    NFET_NATIVE: 0.0,
}
GUARD_SPACE = {NFET_NATIVE: (0.38, 0.38)}
MIN_INTERLEAVE_L = 0.26


@dataclass(frozen=True)
class Mos:
    """A multi-finger transistor as the generator draws it, in its cell coordinates."""

    model: str
    w: float
    l: float
    nf: int
    topc: bool = True
    botc: bool = True
    guard: bool = False

    def __post_init__(self):
        if self.model not in GATE_TO_POLYCONT:
            raise ValueError(f"no generator geometry for {self.model}")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise ValueError(f"{self.model}: {self.nf!r} fingers; the generator takes a whole number from 1")
        if self.w < 0.42 - 1e-9:
            raise ValueError(f"{self.model}: finger width {self.w} um is below 0.42 um")

    @property
    def generator(self) -> str:
        return self.model

    @property
    def interleaved(self) -> bool:
        """Below MIN_INTERLEAVE_L the generator contacts the fingers in turn at the bottom and the top."""
        return self.nf > 1 and self.l < MIN_INTERLEAVE_L

    @property
    def top_contact(self) -> bool:
        return self.topc or self.interleaved

    @property
    def bottom_contact(self) -> bool:
        return self.botc or self.interleaved

    def contact_sides(self, finger: int) -> tuple[str, ...]:
        """Sides on which one finger's gate has a poly contact; interleaving starts at the bottom."""
        if not 0 <= finger < self.nf:
            raise ValueError(f"{self.model}: no finger {finger} in {self.nf}")
        if self.interleaved:
            return ("bottom",) if finger % 2 == 0 else ("top",)
        return tuple(side for side, drawn in (("top", self.topc), ("bottom", self.botc)) if drawn)

    def params(self, **extra) -> dict:
        values = {
            "w": f"{self.w:g}", "l": f"{self.l:g}", "nf": self.nf, "m": 1,
            "guard": int(self.guard), "topc": int(self.top_contact), "botc": int(self.bottom_contact),
            "diffcov": 100, "polycov": 100, "viasrc": 100, "viadrn": 100, "viagate": 100,
            "full_metal": 1,
        }
        values.update(extra)
        return values

    @property
    def half_gate(self) -> float:
        half = self.l / 2
        if self.nf > 1:
            # Magic rounds the stretched half length of 0.0925 um up to 0.095 um
            stretched = math.ceil(MIN_EFFECTIVE_L[self.model] / 2 / GRID - 1e-6) * GRID
            half = max(half, stretched)
        return half

    @property
    def pitch(self) -> float:
        return 2 * self.half_gate + 2 * GATE_TO_DIFFCONT

    @property
    def core_width(self) -> float:
        return (self.nf - 1) * self.pitch + 2 * (self.half_gate + DIFF_CONTACT_EDGE)

    @property
    def gate_to_polycont(self) -> float:
        return GATE_TO_POLYCONT[self.model]

    def _top(self, contacted: bool) -> float:
        if contacted:
            return self.w / 2 + self.gate_to_polycont + POLY_CONTACT_HALF
        return self.w / 2 + GATE_EXTENSION

    @property
    def diff_y(self) -> float:
        """Centre of the diffusion in cell coordinates."""
        return -(self._top(self.top_contact) - self._top(self.bottom_contact)) / 2

    @property
    def columns(self) -> list[float]:
        first = -self.core_width / 2 + GATE_TO_DIFFCONT
        return [first + k * self.pitch for k in range(self.nf + 1)]

    @property
    def fingers(self) -> list[float]:
        cols = self.columns
        return [(cols[i] + cols[i + 1]) / 2 for i in range(self.nf)]

    def gate_y(self, side: str) -> float:
        offset = self.w / 2 + self.gate_to_polycont
        return self.diff_y + (offset if side == "top" else -offset)

    @property
    def gate_pad_half(self) -> float:
        return max(self.l - 0.16, 0.17) / 2 + 0.06

    @property
    def core(self) -> Box:
        half = self.core_width / 2
        return Box(-half, self.diff_y - self._top(self.bottom_contact), half,
                   self.diff_y + self._top(self.top_contact))

    @property
    def diffusion(self) -> Box:
        half = self.core_width / 2
        return Box(-half, self.diff_y - self.w / 2, half, self.diff_y + self.w / 2)

    def guard_centre_lines(self) -> Box:
        tap_space, gate_space = GUARD_SPACE.get(self.model, (0.28, 0.20))
        gx = self.core_width + 2 * (tap_space + 0.06) + 0.17
        gy = self.core.height + 2 * (gate_space + 0.06) + 0.17
        return centred(0.0, 0.0, gx, gy)

    @property
    def extent(self) -> Box:
        if self.guard:
            return self.guard_centre_lines().grow(0.33)
        return self.core


@dataclass(frozen=True)
class MimCap:
    """cap_mim_m3_1 as the generator draws it, with the bottom-plate contact strip on the right.

    The generator centres the whole drawing, so the capm square sits 0.73 um left of the cell origin.
    With strip set, the top plate's contact and its metal4 cover only a strip of that width along
    the east or west edge, because Magic counts metal4 over metal3 through the top plate, which
    shields it in the device.
    """

    w: float
    l: float
    generator: str = MIM_CAP
    offset: float = -0.73
    strip: float = 0.0
    side: str = "east"

    # The generator's margin from the capm edge to its contact
    SURROUND = 0.2

    def params(self) -> dict:
        values = {"w": f"{self.w:g}", "l": f"{self.l:g}", "nx": 1, "ny": 1}
        if self.strip:
            if self.side not in ("east", "west"):
                raise ValueError(f"a contact strip sits east or west, not {self.side}")
            widest = self.w - 2 * self.SURROUND
            if not 0.32 <= self.strip <= widest:
                raise ValueError(f"a contact strip of {self.strip} um does not fit 0.32 um to {widest:g} um")
            # The generator keeps a coverage of + on the west and - on the east.
            sign = "-" if self.side == "east" else "+"
            values["ccov"] = f"{sign}{100 * self.strip / widest:.6f}"
        return values

    @property
    def capm(self) -> Box:
        return centred(self.offset, 0.0, self.w, self.l)

    @property
    def contact(self) -> Box:
        """The top plate's contact, which its metal4 covers with 5 nm to spare."""
        inner = self.capm.grow(-self.SURROUND)
        if not self.strip:
            return inner
        if self.side == "east":
            return Box(inner.x1 - self.strip, inner.y0, inner.x1, inner.y1)
        return Box(inner.x0, inner.y0, inner.x0 + self.strip, inner.y1)

    @property
    def extent(self) -> Box:
        return Box(self.capm.x0 - 0.2, -self.l / 2 - 0.2, self.capm.x1 + 1.66, self.l / 2 + 0.2)


@dataclass(frozen=True)
class PolyResistor:
    """res_xhigh_po_0p35 segments side by side in x, each running in y, with its p-tap guard ring."""

    model: str
    w: float
    l: float
    segments: int

    def params(self) -> dict:
        return {"w": f"{self.w:g}", "l": f"{self.l:g}", "nx": self.segments, "m": 1,
                "guard": 1, "vias": 1, "snake": 0, "full_metal": 1}

    @property
    def generator(self) -> str:
        return self.model

    @property
    def pitch(self) -> float:
        return self.w + 0.48

    @property
    def centres(self) -> list[float]:
        first = -(self.segments - 1) * self.pitch / 2
        return [first + i * self.pitch for i in range(self.segments)]

    @property
    def contact_y(self) -> float:
        """End contact centre: the drawn length is l less 0.16 um, and the contact sits 1.985 um beyond it."""
        return (self.l - 0.16) / 2 + 1.985

    def end_pad(self, x: float, end: int) -> Box:
        """m1 over one end contact; end is +1 (top) or -1 (bottom)."""
        inner, outer = self.contact_y - 1.96, self.contact_y + 0.145
        half = max(self.w - 0.16, 0.17) / 2 + 0.03
        if end > 0:
            return Box(x - half, inner, x + half, outer)
        return Box(x - half, -outer, x + half, -inner)

    def guard_centre_lines(self) -> Box:
        core_x = (self.segments - 1) * self.pitch + self.w
        core_y = 2 * (self.contact_y + 0.175)
        return centred(0.0, 0.0, core_x + 2 * 0.48 + 0.17, core_y + 2 * 0.48 + 0.17)

    @property
    def extent(self) -> Box:
        return self.guard_centre_lines().grow(0.21)


def rotate(box: Box, orient: int) -> Box:
    """Box in a cell placed with Magic's clockwise orientation (0 or 90)."""
    if orient == 0:
        return box
    if orient == 90:
        return Box(box.y0, -box.x1, box.y1, -box.x0)
    raise ValueError(f"orientation {orient} is not used")


# ----------------------------------------------------------------------------
# Script frame
# ----------------------------------------------------------------------------

def script(cell: str, body: list[str], outputs: dict[str, str]) -> str:
    """Whole batch script: body inside a catch, then the .mag, GDS and LEF writes."""
    lines = [
        f"# {cell} layout, written by umbis",
        "drc off",
        "snap internal",
        f"load {cell} -silent",
        "catch {cellname delete (UNNAMED)}",
        "box values 0 0 0 0",
        "proc umbis_draw {} {",
    ]
    lines += ["    " + line for line in body]
    lines += [
        "}",
        "if {[catch {umbis_draw} message]} {",
        "    puts stderr \"UMBIS-ERROR: $message\"",
        "    quit -noprompt",
        "}",
        f"load {cell}",
        "select top cell",
        "writeall force",
        f"gds write {outputs['gds']}",
        f"lef write {outputs['lef']}",
        "puts stdout UMBIS-DONE",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def area_um2(box: Box) -> float:
    return round(box.width * box.height, 4)
