# ----------------------------------------------------------------------------
# floorplan.py : banded analog floorplans drawn through Magic
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable, Protocol

from umbis import UmbisError
from umbis.kit import kit
from umbis.magic import (
    RING_WIDTH, Box, Canvas, Mos, PolyResistor, area_um2, centred, rotate, script, tap_ring,
)

# Spacing used throughout the floorplan (um). Groups, empty channels and
# channels between bands keep 1.3 um because two n-ring groups face each other
# with their n-wells at the group edges, and n-well spacing is 1.27 um.
PART_GAP       = 0.4
GROUP_GAP      = 1.3
RING_CLEARANCE = 0.4
TRACK_PITCH    = 0.7
TRACK_WIDTH    = 0.4
CHANNEL_MARGIN = 0.05
SPINE_PITCH    = 0.7
SPINE_WIDTH    = 0.4
STUB_WIDTH     = 0.2
FINGER_VIA_L   = 0.45
GATE_ASIDE     = 0.8
TIE_OFFSET     = 0.27
TIE_WIDTH      = 0.23
STUB_CLEARANCE = 0.62
M3_SPACE       = 0.3
EMPTY_CHANNEL  = 1.3
OUTER_RING     = 0.5
OUTER_INSET    = 0.15
OUTER_GAP      = 0.3
SPINE_GAP      = 0.3

RING_OVERHEAD = 2 * (RING_CLEARANCE + RING_WIDTH + 0.2)

AREA_PARTS = ("devices", "capacitors", "resistor", "rings", "routing")


class LayoutError(UmbisError):
    pass


class Sized(Protocol):
    model: str
    w: float
    l: float
    nf: int
    count: int


@dataclass(frozen=True)
class Nets:
    """Nets of a block that the floorplan treats apart from its local nets."""

    pins:        tuple[str, ...]
    probed:      tuple[str, ...] = ()
    ground:      str = "VSS"
    power:       str = "VDD"
    outputs:     tuple[str, ...] = ()
    shielded:    str | None = None
    low_tracks:  tuple[str, ...] = ()
    spine_first: tuple[str, ...] = ()
    spine_last:  tuple[str, ...] = ()

    def spine_rank(self, net: str) -> tuple:
        if net in self.spine_first:
            return (0, self.spine_first.index(net), net)
        if net in self.spine_last:
            return (2, self.spine_last.index(net), net)
        return (1, 0, net)


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

@dataclass
class Pin:
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Gate:
    first: int
    last: int
    net: str
    side: str = "top"
    via: tuple[str, int] = ("column", 1)


class Part:
    """Something drawn at an origin that hands back its pins, counted in one area part."""

    area_part = "devices"
    extent: Box

    def held_area(self) -> float:
        return self.extent.width * self.extent.height


class MosPart(Part):
    """One generator transistor with its columns and gates taken to m2 stubs or to the ring."""

    def __init__(self, name: str, mos: Mos, nets: list[str], modes: list[str], gates: list[Gate],
                 extra: dict | None = None):
        if len(nets) != mos.nf + 1 or len(modes) != mos.nf + 1:
            raise LayoutError(f"{name}: {mos.nf} fingers need {mos.nf + 1} column nets")
        self.name, self.mos, self.nets, self.modes, self.gates = name, mos, nets, modes, gates
        self.extra = extra or {}
        self.extent = mos.extent
        if any(gate.via[0] == "aside" for gate in gates):
            self.extent = self.extent.union(Box(mos.columns[0] - GATE_ASIDE - 0.16, mos.core.y0,
                                                mos.core.x0, mos.core.y1))
        if mos.interleaved:
            self._check_interleaved()
            self.extent = self.extent.union(Box(self.tie_x - TIE_WIDTH / 2, mos.core.y0, mos.core.x0, mos.core.y1))

    def _check_interleaved(self):
        mos, where = self.mos, f"{self.name}: L = {self.mos.l:g} um with {self.mos.nf} fingers"
        if any(mode.startswith("strap") for mode in self.modes):
            raise LayoutError(f"{where} has gate rails on both sides, so no column can be strapped to the ring")
        if len(self.gates) != 1 or (self.gates[0].first, self.gates[0].last) != (0, mos.nf - 1):
            raise LayoutError(f"{where} takes one gate net over every finger")
        if self.gates[0].via[0] == "aside":
            raise LayoutError(f"{where} keeps the place beside the first column for the rail tie")

    @property
    def tie_x(self) -> float:
        """Centre of the m1 tie that joins the two gate rails, clear of the first column's via pad."""
        return self.mos.columns[0] - TIE_OFFSET - TIE_WIDTH / 2

    def _rail(self, canvas: Canvas, gy: float, side: str, left: float, right: float):
        if side == "top":
            canvas.paint("m1", Box(left, gy - 0.115, right, gy + 0.215))
        else:
            canvas.paint("m1", Box(left, gy - 0.215, right, gy + 0.115))

    def draw(self, canvas: Canvas, x: float, y: float, ring: Box | None) -> list[Pin]:
        mos = self.mos
        canvas.device(self.name, mos.generator, mos.params(**self.extra), x, y, extent=mos.extent)
        pins = []
        diff = mos.diffusion.shift(x, y)
        columns = [x + c for c in mos.columns]

        for column, net, mode in zip(columns, self.nets, self.modes):
            if mode == "up":
                centre = diff.y1 - 0.16
                canvas.via("via1", column, centre)
                pins.append(Pin(net, column, centre, True))
            elif mode == "down":
                centre = diff.y0 + 0.16
                canvas.via("via1", column, centre)
                pins.append(Pin(net, column, centre, False))
            elif mode == "strap_down":
                canvas.paint("m1", Box(column - 0.115, ring.y0 + RING_WIDTH / 2, column + 0.115, diff.y0 + 0.1))
            elif mode == "strap_up":
                canvas.paint("m1", Box(column - 0.115, diff.y1 - 0.1, column + 0.115, ring.y1 - RING_WIDTH / 2))
            elif mode != "open":
                raise LayoutError(f"{self.name}: unknown column mode {mode}")

        fingers = [x + f for f in mos.fingers]
        for gate in self.gates:
            gy = y + mos.gate_y(gate.side)
            outward = 1 if gate.side == "top" else -1
            kind, index = gate.via
            if kind not in ("column", "finger", "join", "aside"):
                raise LayoutError(f"{self.name}: unknown gate via {kind}")
            if kind == "finger":
                via_x = fingers[index]
            elif kind == "aside":
                via_x = columns[index] - GATE_ASIDE
            else:
                via_x = columns[index]
            if mos.interleaved:
                self._tie(canvas, x, y, fingers, gate.side)
                contacted = [index for index in range(mos.nf) if gate.side in mos.contact_sides(index)]
                first, last = contacted[0], contacted[-1]
            else:
                first, last = gate.first, gate.last
            left = min(fingers[first] - mos.gate_pad_half, via_x - 0.16)
            right = max(fingers[last] + mos.gate_pad_half, via_x + 0.16)
            if mos.interleaved:
                left = x + self.tie_x - TIE_WIDTH / 2
            self._rail(canvas, gy, gate.side, left, right)
            # The via pad lines up with the inner edge of the strip to leave no notch in m1
            centre = gy + 0.045 * outward
            canvas.via("via1", via_x, centre, lower=(0.32, 0.32))
            if kind != "join":
                pins.append(Pin(gate.net, via_x, centre, outward > 0))
        return pins

    def _tie(self, canvas: Canvas, x: float, y: float, fingers: list[float], side: str):
        """The rail of the fingers contacted away from the gate via, and the tie from it to the via's rail."""
        mos = self.mos
        other = "bottom" if side == "top" else "top"
        contacted = [index for index in range(mos.nf) if other in mos.contact_sides(index)]
        left = x + self.tie_x - TIE_WIDTH / 2
        self._rail(canvas, y + mos.gate_y(other), other, left, fingers[contacted[-1]] + mos.gate_pad_half)
        low, high = y + mos.gate_y("bottom") - 0.215, y + mos.gate_y("top") + 0.215
        canvas.paint("m1", Box(left, low, left + TIE_WIDTH, high))


class FollowerPart(Part):
    """A one-finger source follower with the generator's own guard ring."""

    def __init__(self, name: str, mos: Mos, drain: str, source: str, gate: str, body: str):
        self.name, self.mos = name, mos
        self.drain, self.source, self.gate, self.body = drain, source, gate, body
        self.extent = mos.extent

    def draw(self, canvas: Canvas, x: float, y: float, ring: Box | None) -> list[Pin]:
        inner = MosPart(self.name, self.mos, [self.drain] + [self.source] * self.mos.nf,
                        ["up"] + ["down"] * self.mos.nf, [], extra={"viagb": 100})
        if self.mos.nf != 1:
            raise LayoutError(f"{self.name}: the follower floorplan takes one finger")
        inner.gates = [Gate(0, 0, self.gate, "top", ("column", 1))]
        pins = inner.draw(canvas, x, y, None)
        lines = self.mos.guard_centre_lines().shift(x, y)
        tap_x = lines.x0 + 0.4
        canvas.paint("m1", centred(tap_x, lines.y0, 0.32, 0.26))
        canvas.via("via1", tap_x, lines.y0)
        pins.append(Pin(self.body, tap_x, lines.y0, False))
        return pins


class ResistorPart(Part):
    """A poly resistor joined in series on m1, its segments running in x (orient 90) or in y (orient 0)."""

    area_part = "resistor"

    def __init__(self, name: str, resistor: PolyResistor, start: str, end: str, body: str, orient: int = 90):
        self.name, self.resistor, self.orient = name, resistor, orient
        self.start, self.end, self.body = start, end, body
        self.extent = rotate(resistor.extent, orient)

    def draw(self, canvas: Canvas, x: float, y: float, ring: Box | None) -> list[Pin]:
        resistor, orient = self.resistor, self.orient
        canvas.device(self.name, resistor.generator, resistor.params() | {"viagl": 100}, x, y, orient=orient)
        canvas.grow_extent(self.extent.shift(x, y))
        centres = resistor.centres
        count = len(centres)

        def pad(index: int, end: int) -> Box:
            return resistor.end_pad(centres[index], end)

        def place(box: Box) -> Box:
            return rotate(box, orient).shift(x, y)

        for index in range(count - 1):
            end = 1 if index % 2 == 0 else -1
            canvas.paint("m1", place(pad(index, end).union(pad(index + 1, end))))

        # The start pin sits at the outer end of its pad, the end pin at the inner end
        last_end = -1 if count % 2 == 0 else 1
        first, last = pad(0, -1), pad(count - 1, last_end)
        ends = [(self.start, centres[0], first.y0 + 0.2),
                (self.end, centres[-1], last.y1 - 0.2 if last_end < 0 else last.y0 + 0.2)]
        pins = []
        for net, along, across in ends:
            spot = place(centred(along, across, 0.32, 0.32))
            canvas.paint("m1", spot)
            px, py = (spot.x0 + spot.x1) / 2, (spot.y0 + spot.y1) / 2
            canvas.via("via1", px, py)
            pins.append(Pin(net, px, py, True))

        # Body tap on the guard ring's side next to the first segment, 1 um from the end pin's end
        lines = resistor.guard_centre_lines()
        tap = place(centred(lines.x0, lines.y1 - 1.0, 0.26, 0.32))
        canvas.paint("m1", tap)
        tap_x, tap_y = (tap.x0 + tap.x1) / 2, (tap.y0 + tap.y1) / 2
        canvas.via("via1", tap_x, tap_y)
        pins.append(Pin(self.body, tap_x, tap_y, True))
        return pins


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

class RingGroup:
    """Parts in a row inside one tap ring, with one via from the ring to its channel."""

    def __init__(self, parts: list, kind: str, net: str, tap_up: bool):
        self.parts, self.kind, self.net, self.tap_up = parts, kind, net, tap_up
        width = sum(part.extent.width for part in parts) + PART_GAP * (len(parts) - 1)
        height = max(part.extent.height for part in parts)
        self.inner = Box(0.0, 0.0, width + 2 * RING_CLEARANCE, height + 2 * RING_CLEARANCE)
        self.ring = self.inner.grow(RING_WIDTH)
        self.extent = self.ring.grow(0.2)

    def draw(self, canvas: Canvas, x: float, y: float, _ring: Box | None = None) -> list[Pin]:
        dx, dy = x - self.extent.x0, y - self.extent.y0
        ring = self.ring.shift(dx, dy)
        tap_ring(canvas, ring, self.kind)
        pins = []
        cursor = self.inner.x0 + dx + RING_CLEARANCE
        base = self.inner.y0 + dy + RING_CLEARANCE
        for part in self.parts:
            pins += part.draw(canvas, cursor - part.extent.x0, base - part.extent.y0, ring)
            cursor += part.extent.width + PART_GAP
        tap_x = ring.x0 + 0.13
        tap_y = ring.y1 - 0.115 if self.tap_up else ring.y0 + 0.115
        canvas.paint("m1", centred(tap_x, tap_y, 0.26, 0.32))
        canvas.via("via1", tap_x, tap_y)
        pins.append(Pin(self.net, tap_x, tap_y, self.tap_up))
        return pins


class Loose:
    """A part placed on its own, without a ring of ours."""

    def __init__(self, part):
        self.part = part
        self.extent = part.extent

    def draw(self, canvas: Canvas, x: float, y: float, _ring: Box | None = None) -> list[Pin]:
        return self.part.draw(canvas, x - self.extent.x0, y - self.extent.y0, None)


# ----------------------------------------------------------------------------
# Mirrors and pairs
# ----------------------------------------------------------------------------

def mirror(name: str, size: Sized, drain: str, gate: str, source: str, strap: str) -> MosPart:
    """A unit-device role drawn as one multi-finger transistor with its source strapped to the ring.

    With strap_down the drains and the gate leave upwards, with strap_up downwards.
    """
    fingers = size.nf * size.count
    upward = strap == "strap_down"
    mos = Mos(size.model, size.w, size.l, fingers, topc=upward, botc=not upward)
    nets, modes = [], []
    for k in range(fingers + 1):
        if k % 2 == 0:
            nets.append(drain)
            modes.append("up" if upward else "down")
        else:
            nets.append(source)
            modes.append(strap)
    side = "top" if upward else "bottom"
    return MosPart(name, mos, nets, modes, [Gate(0, fingers - 1, gate, side, ("column", 1))])


def two_sided(name: str, size: Sized, drain: str, gate: str, source: str,
              drain_up: bool, source_up: bool, gate_side: str) -> MosPart:
    fingers = size.nf * size.count
    mos = Mos(size.model, size.w, size.l, fingers, topc=gate_side == "top", botc=gate_side == "bottom")
    nets, modes = [], []
    for k in range(fingers + 1):
        if k % 2 == 0:
            nets.append(drain)
            modes.append("up" if drain_up else "down")
        else:
            nets.append(source)
            modes.append("up" if source_up else "down")
    gate_up = gate_side == "top"
    free = [k for k in range(fingers + 1) if (modes[k] == "up") != gate_up]
    if free:
        via = ("column", free[len(free) // 2])
    elif size.l >= FINGER_VIA_L:
        via = ("finger", fingers // 2)
    else:
        raise LayoutError(f"{name}: no free place for the gate via with both columns on the {gate_side}")
    return MosPart(name, mos, nets, modes, [Gate(0, fingers - 1, gate, gate_side, via)])


# ----------------------------------------------------------------------------
# Mirror rows
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    """A piece of a mirror role, drawn later with its pins up or down."""

    name: str
    size: Sized
    drain: str
    gate: str
    supply: str

    @property
    def width(self) -> float:
        return Mos(self.size.model, self.size.w, self.size.l, self.size.nf).core_width

    def part(self, up: bool) -> MosPart:
        return mirror(self.name, self.size, self.drain, self.gate, self.supply,
                      "strap_down" if up else "strap_up")


def units(devices: dict, roles, supply: str) -> list[Unit]:
    """Mirror units from (tag, role, drain, gate) rows, each role's fingers in one unit."""
    return [Unit(f"x{tag}", replace(devices[role], nf=devices[role].nf * devices[role].count, count=1),
                 drain, gate, supply) for tag, role, drain, gate in roles]


def fill(pieces_of: list[Unit], capacities) -> list[list[Unit]]:
    """Units packed in order into rows, a unit cut at a finger where a row runs out of room."""
    rows, row, used = [], [], 0.0
    room = next(capacities)
    pieces = {}
    for unit in pieces_of:
        left = unit.size.nf
        while left:
            mos = Mos(unit.size.model, unit.size.w, unit.size.l, 2)
            gap = PART_GAP if row else 0.0
            fit = math.floor((room - used - gap - 2 * (mos.half_gate + 0.29)) / mos.pitch + 1e-9) + 1
            if fit < 1:
                if not row:
                    raise LayoutError(f"{unit.name}: one finger is wider than the band")
                rows.append(row)
                row, used, room = [], 0.0, next(capacities)
                continue
            take = min(fit, left)
            index = pieces.setdefault(unit.name, 0)
            pieces[unit.name] += 1
            piece = Unit(f"{unit.name}_{index}", replace(unit.size, nf=take), unit.drain, unit.gate, unit.supply)
            row.append(piece)
            used += gap + piece.width
            left -= take
    if row:
        rows.append(row)
    return rows


def capacities(first: float, rest: float):
    yield first
    while True:
        yield rest


class Memo(dict):
    """Results of one sizing that do not depend on the band width, kept over a scan."""

    def once(self, key, build):
        if key not in self:
            self[key] = build()
        return self[key]


# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------

def _lower_than(below: list[Pin], above: list[Pin], names) -> dict[str, set[str]]:
    """For each net, the nets whose tracks must lie above its own."""
    lower_than = {net: set() for net in names}
    for low in below:
        for high in above:
            if low.net != high.net and abs(low.x - high.x) < STUB_CLEARANCE:
                lower_than[low.net].add(high.net)
    return lower_than


def order_tracks(below: list[Pin], above: list[Pin], nets: Nets) -> list[str]:
    """Track order from the bottom up so that stubs from the two sides never meet."""
    names = {pin.net for pin in below + above}
    shielded = nets.shielded is not None and nets.shielded in names
    if shielded:
        names.add(nets.ground)
    names = sorted(names)
    lower_than = _lower_than(below, above, names)
    order, placed = [], set()

    # Low-track nets first, the shielded net on top with the ground shield right below it
    preference = {net: 0 for net in nets.low_tracks}
    if shielded:
        preference |= {nets.ground: 2, nets.shielded: 3}
    while len(order) < len(names):
        ready = [net for net in names if net not in placed
                 and not any(net in lower_than[other] for other in names if other not in placed)]
        if not ready:
            stuck = sorted(net for net in names if net not in placed)
            raise LayoutError(f"channel routing: stubs of {', '.join(stuck)} cross whatever the track order")
        ready.sort(key=lambda net: (preference.get(net, 1), net))
        order.append(ready[0])
        placed.add(ready[0])
    return order


def trunk_span(net: str, xs: list[float], spine_x: dict[str, float]) -> tuple[float, float]:
    """Left and right end of a net's m3 trunk in a channel, as render draws it."""
    start = spine_x[net] if net in spine_x else min(xs) - 0.3
    return start - 0.2, max(xs) + 0.3


@dataclass
class Channel:
    """Tracks below a band; the channel below the first band takes only that band's pins."""

    below: list[Pin] = field(default_factory=list)
    above: list[Pin] = field(default_factory=list)
    order: list[str] = field(default_factory=list)
    y0: float = 0.0
    band: int = 1
    tracks: dict[str, int] = field(default_factory=dict)

    @property
    def count(self) -> int:
        return max(self.tracks.values()) + 1 if self.tracks else len(self.order)

    @property
    def height(self) -> float:
        if not self.order:
            return EMPTY_CHANNEL
        return max(EMPTY_CHANNEL, 2 * CHANNEL_MARGIN + TRACK_PITCH * self.count)

    def track_y(self, net: str) -> float:
        index = self.tracks[net] if self.tracks else self.order.index(net)
        return self.y0 + CHANNEL_MARGIN + TRACK_PITCH * (index + 0.5)

    def pack(self, nets: Nets, spine_x: dict[str, float], open_right: set[str]):
        """Puts nets whose trunks lie apart in x on one track, keeping every net above those it must clear.

        Nets in open_right may still get a column pin at the right edge, so their trunks are
        taken to run to the right edge. From the shield up every net keeps a track of its own.
        """
        xs = {}
        for pin in self.below + self.above:
            xs.setdefault(pin.net, []).append(pin.x)
        lower_than = _lower_than(self.below, self.above, self.order)
        alone = len(self.order)
        if nets.shielded in self.order:
            alone = self.order.index(nets.ground)

        spans, tracks = {}, {}
        for position, net in enumerate(self.order):
            floor = max((tracks[other] + 1 for other in tracks if net in lower_than[other]), default=0)
            if position >= alone:
                tracks[net] = max([floor, *(track + 1 for track in tracks.values())])
                continue
            start, end = trunk_span(net, xs.get(net, [spine_x.get(net, 0.0)]), spine_x)
            if net in open_right:
                end = math.inf
            track = floor
            while any(tracks[other] == track and not (end + M3_SPACE <= spans[other][0]
                                                      or spans[other][1] + M3_SPACE <= start)
                      for other in tracks):
                track += 1
            tracks[net], spans[net] = track, (start, end)
        self.tracks = tracks


# ----------------------------------------------------------------------------
# Canvases without Tcl text
# ----------------------------------------------------------------------------

class PinCanvas(Canvas):
    """Takes the drawing calls of a pin pass and keeps nothing."""

    def paint(self, layer: str, box: Box):
        pass

    def via(self, cut: str, x: float, y: float, lower=None, upper=None):
        pass

    def device(self, *args, **kwargs):
        pass

    def label(self, *args, **kwargs):
        pass

    def grow_extent(self, box: Box):
        pass


class ExtentCanvas(Canvas):
    """Keeps the extent of a drawing without its Tcl text."""

    def paint(self, layer: str, box: Box):
        self.grow_extent(box)

    def device(self, name: str, generator: str, params: dict, x: float, y: float,
               orient: int = 0, extent: Box | None = None):
        if extent is not None:
            self.grow_extent(extent.shift(x, y))

    def label(self, *args, **kwargs):
        pass


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """Bands from the bottom up, each a list of groups, and a group standing at the right edge."""

    bands:  tuple[tuple, ...]
    column: object | None = None


Planner = Callable[[float, Memo], list[Plan]]


@dataclass
class Arrangement:
    """Bands, channels and spine placed for one band width, before anything is drawn."""

    width: float
    bands: list[list]
    placed: list[tuple[list, float]]
    band_y: list[float]
    channels: list[Channel]
    spine_x: dict[str, float]
    left: float
    outline: Box
    nets: Nets
    column: object | None = None
    column_at: tuple[float, float] = (0.0, 0.0)
    column_links: list[int] = field(default_factory=list)

    def groups(self) -> list:
        return [group for band in self.bands for group in band] + ([self.column] if self.column else [])


def arrange(plan: Planner, width: float, nets: Nets, memo: Memo | None = None) -> Arrangement:
    """Places bands, channels and spine for the given band width without drawing them."""
    memo = Memo() if memo is None else memo

    # The placement depends on the groups alone, and the planner must hand out the same
    # group objects for equal contents, so a plan seen at an earlier width is not placed
    # again. The key holds the groups themselves rather than their ids, which could be reused.
    best, failure = None, None
    for candidate in plan(width, memo):
        key = ("placed", candidate)
        if key not in memo:
            try:
                memo[key] = place_bands(candidate.bands, width, nets, memo, candidate.column)
            except LayoutError as error:
                memo[key] = error
        found = memo[key]
        if isinstance(found, LayoutError):
            failure = failure or found
        elif best is None or area_um2(found.outline) < area_um2(best.outline) - 1e-6:
            best = found
    if best is None:
        raise failure or LayoutError(f"no plan at band width {width:g} um")
    return replace(best, width=width)


def place_bands(bands: list[list], width: float, nets: Nets, memo: Memo | None = None,
                column=None) -> Arrangement:
    """Channels, spine and outline for bands planned at the given width, and the column beside them."""
    memo = Memo() if memo is None else memo
    asked = width

    # Band contents placed left to right, relative to the band's lower-left corner
    placed = []
    for band in bands:
        cursor, items = 0.0, []
        for group in band:
            items.append((group, cursor))
            cursor += group.extent.width + GROUP_GAP
        placed.append((items, max(group.extent.height for group in band)))

    # Pins are found by drawing each band once at a trial height
    trial = PinCanvas()
    band_pins = []
    for items, _ in placed:
        pins = []
        for group, x in items:
            pins += memo.once(("pins", group, x), lambda: group.draw(trial, x, 0.0))
        band_pins.append(pins)

    channels = []
    for index in range(len(bands)):
        below = [pin for pin in band_pins[index - 1] if pin.up] if index else []
        above = [pin for pin in band_pins[index] if not pin.up]
        if index == 0 and not above:
            continue
        channel = Channel(below, above, band=index)
        channel.order = order_tracks(below, above, nets)
        channels.append(channel)
    stray = [pin.net for pin in band_pins[-1] if pin.up]
    if stray:
        raise LayoutError(f"band {len(bands) - 1} has pins with no channel: {', '.join(stray)}")

    # Nets on more than one channel, and ground for the outer ring, go on the spine
    seen = {}
    for index, channel in enumerate(channels):
        for net in channel.order:
            seen.setdefault(net, set()).add(index)
    spine_nets = [net for net in seen if len(seen[net]) > 1 or net == nets.ground]
    spine_nets.sort(key=nets.spine_rank)

    margin = OUTER_RING + OUTER_GAP
    spine_x = {net: margin + SPINE_WIDTH / 2 + i * SPINE_PITCH for i, net in enumerate(spine_nets)}
    left = margin + len(spine_nets) * SPINE_PITCH + SPINE_GAP

    # Pins are at band-relative x until here, so they are shifted to absolute x for packing
    open_right = set()
    if column is not None:
        open_right = {pin.net for pin in memo.once(("pins", column), lambda: column.draw(trial, 0.0, 0.0))}
    for channel in channels:
        shifted = replace(channel, below=[replace(pin, x=pin.x + left) for pin in channel.below],
                          above=[replace(pin, x=pin.x + left) for pin in channel.above])
        shifted.pack(nets, spine_x, open_right)
        channel.tracks = shifted.tracks

    y = margin
    band_y = []
    below_band = {channel.band: channel for channel in channels}
    for index, (items, height) in enumerate(placed):
        if index in below_band:
            below_band[index].y0 = y
            y += below_band[index].height
        band_y.append(y)
        y += height
    top = y + margin
    width = max(left + sum(group.extent.width for group in band) + GROUP_GAP * (len(band) - 1) for band in bands)
    right = width + margin

    # The column stands on the bottom margin, and each of its pins joins the nearest
    # channel that already has a trunk of its net. The m2 stubs run over the column.
    column_at, links = (0.0, 0.0), []
    if column is not None:
        column_at = (width + GROUP_GAP, margin)
        pins = memo.once(("pins", column, column_at), lambda: column.draw(trial, *column_at))
        spans = []
        for pin in pins:
            near = sorted((abs(channel.track_y(pin.net) - pin.y), index)
                          for index, channel in enumerate(channels) if pin.net in channel.order)
            if not near:
                raise LayoutError(f"column pin {pin.net} has no channel with its net")
            index = near[0][1]
            links.append(index)
            spans.append((pin.x, *sorted((pin.y, channels[index].track_y(pin.net)))))
        for first, (x, low, high) in enumerate(spans):
            for other_x, other_low, other_high in spans[first + 1:]:
                if abs(x - other_x) < STUB_CLEARANCE and low < other_high + 0.5 and other_low < high + 0.5:
                    raise LayoutError("stubs of the column's pins overlap")
        right = column_at[0] + column.extent.width + margin
        top = max(top, column_at[1] + column.extent.height + margin)
    outline = Box(0.0, 0.0, right, top)

    # Every pin and probed net needs a spine or a trunk for its label
    trunks = {net for channel in channels for net in channel.order}
    for net in nets.pins + nets.probed:
        if net not in spine_x and net not in trunks:
            raise LayoutError(f"net {net} has no wire to label")
    return Arrangement(asked, bands, placed, band_y, channels, spine_x, left, outline, nets,
                       column, column_at, links)


def render(arrangement: Arrangement, canvas: Canvas) -> Canvas:
    """Draws an arrangement onto the canvas."""
    placed, band_y, channels = arrangement.placed, arrangement.band_y, arrangement.channels
    spine_x, left, outline = arrangement.spine_x, arrangement.left, arrangement.outline
    nets = arrangement.nets

    # Bands and column
    all_pins = []
    for (items, _), base in zip(placed, band_y):
        pins = []
        for group, x in items:
            pins += group.draw(canvas, left + x, base)
        all_pins.append(pins)
    column_pins = []
    if arrangement.column is not None:
        x, y = arrangement.column_at
        column_pins = list(zip(arrangement.column.draw(canvas, x, y), arrangement.column_links))

    # Channels: m2 stubs, via2 and m3 trunks
    for index, channel in enumerate(channels):
        pins = [pin for pin in all_pins[channel.band - 1] if pin.up] if channel.band else []
        pins += [pin for pin in all_pins[channel.band] if not pin.up]
        pins += [pin for pin, link in column_pins if link == index]
        for net in channel.order:
            track = channel.track_y(net)
            xs = []
            for pin in pins:
                if pin.net != net:
                    continue
                low, high = sorted((pin.y, track))
                canvas.paint("m2", Box(pin.x - STUB_WIDTH / 2, low, pin.x + STUB_WIDTH / 2, high))
                canvas.via("via2", pin.x, track)
                xs.append(pin.x)
            # Shield under the whole trunk of the shielded net
            if net == nets.ground and nets.shielded in channel.order:
                xs += [pin.x for pin in pins if pin.net == nets.shielded]
            start = spine_x[net] if net in spine_x else min(xs) - 0.3
            end = max(xs) + 0.3
            canvas.paint("m3", Box(start - 0.2, track - TRACK_WIDTH / 2, end, track + TRACK_WIDTH / 2))
            if net in spine_x:
                canvas.via("via2", spine_x[net], track)

    # Spine lines
    spans = {}
    for index, channel in enumerate(channels):
        for net in channel.order:
            if net in spine_x:
                spans.setdefault(net, []).append(channel.track_y(net))
    outer = outline
    ring_tap_y = outer.y0 + OUTER_RING / 2
    spans.setdefault(nets.ground, []).append(ring_tap_y + 0.3)
    for net, ys in spans.items():
        x = spine_x[net]
        canvas.paint("m2", Box(x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3))

    # Outer substrate ring tied to ground at the bottom of its spine line
    tap_ring(canvas, outer, "p", width=OUTER_RING, inset=OUTER_INSET)
    ground_x = spine_x[nets.ground]
    canvas.paint("m1", Box(outer.x0, ring_tap_y - 0.115, ground_x + 0.2, ring_tap_y + 0.4))
    canvas.via("via1", ground_x, ring_tap_y + 0.3)

    # Labels: pins as ports in pin order, probed nets as plain labels
    trunk_of = {}
    for index, channel in enumerate(channels):
        for net in channel.order:
            trunk_of.setdefault(net, channel.track_y(net))
    for number, net in enumerate(nets.pins + nets.probed, start=1):
        if net in spine_x:
            x, yl = spine_x[net], min(spans[net])
            box, layer = centred(x, yl, SPINE_WIDTH, SPINE_WIDTH), "m2"
        else:
            pins = [pin.x for band in all_pins for pin in band if pin.net == net]
            box, layer = centred(min(pins), trunk_of[net], TRACK_WIDTH, TRACK_WIDTH), "m3"
        if net in nets.pins:
            supply = net in (nets.power, nets.ground)
            use = "power" if net == nets.power else "ground" if net == nets.ground else "signal"
            direction = "output" if net in nets.outputs else "inout" if supply else "input"
            canvas.label(net, layer, box, port=number, use=use, direction=direction)
        else:
            canvas.label(net, layer, box)

    return canvas


def best_arrangement(plan: Planner, nets: Nets, narrowest: float = 20.0, steps: int = 200) -> Arrangement:
    """Band width with the least bounding box, tried in 1 um steps."""
    best = None
    memo = Memo()
    for step in range(0, steps):
        try:
            arrangement = arrange(plan, narrowest + step, nets, memo)
        except LayoutError:
            continue
        if best is None or area_um2(arrangement.outline) < area_um2(best.outline) - 1e-6:
            best = arrangement
    if best is None:
        raise LayoutError("no band width gives a routable floorplan")
    return best


def check_spill(canvas: Canvas, outline: Box):
    extent = canvas.extent
    if extent is None or (extent.x0 < outline.x0 - 1e-6 or extent.y0 < outline.y0 - 1e-6
                          or extent.x1 > outline.x1 + 1e-6 or extent.y1 > outline.y1 + 1e-6):
        raise LayoutError(f"drawing {extent} spills out of the outline {outline}")


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def area_breakdown(arrangement: Arrangement) -> dict[str, float]:
    """The bounding box area in um2 split into the parts of AREA_PARTS.

    Every transistor counts with its part's extent. A tap ring counts as its group's extent
    less the transistors inside, so the clearance and gaps within the ring go with it.
    A loose part counts what its held_area gives. Routing is whatever is left of the box,
    so the five parts add up to the floorplan area.
    """
    parts = dict.fromkeys(AREA_PARTS, 0.0)

    def area(box: Box) -> float:
        return box.width * box.height

    for group in arrangement.groups():
        if isinstance(group, RingGroup):
            held = sum(area(part.extent) for part in group.parts)
            parts["devices"] += held
            parts["rings"] += area(group.extent) - held
        elif isinstance(group.part, Part) and group.part.area_part in parts:
            parts[group.part.area_part] += group.part.held_area()
        else:
            raise LayoutError(f"no area part for {type(group.part).__name__}")
    parts["routing"] = area_um2(arrangement.outline) - sum(parts.values())
    return parts


# ----------------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------------

def _remove_views(cell: str, out_dir: Path):
    try:
        if out_dir.is_dir():
            for item in [*out_dir.glob("*.mag"), *(out_dir / name for name in (
                    f"{cell}.gds", f"{cell}.lef", f"{cell}.tcl", "magic.log"))]:
                item.unlink(missing_ok=True)
    except OSError as error:
        raise LayoutError(f"cannot remove the views in {out_dir} ({error.strerror})") from None


def clear_views(cell: str, out_dir: str | Path):
    """Removes the views of an earlier run, so a failed run leaves none that sign-off could take."""
    out_dir = Path(out_dir)
    place = next(path for path in (out_dir, *out_dir.parents) if path.exists())
    if not place.is_dir():
        raise LayoutError(f"cannot write the views into {out_dir}, because {place} is a file, not a folder")
    _remove_views(cell, out_dir)


def write_views(cell: str, canvas: Canvas, out_dir: str | Path):
    """Runs the drawing through Magic in a staging folder and moves the .tcl, .mag, GDS and LEF into out_dir."""
    out_dir = Path(out_dir)
    rcfile = kit().magicrc
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")

    try:
        out_dir.parent.mkdir(parents=True, exist_ok=True)
        stage = Path(tempfile.mkdtemp(prefix=f".{cell}-", dir=out_dir.parent))
    except OSError as error:
        raise LayoutError(f"cannot stage the views beside {out_dir} ({error.strerror})") from None
    try:
        tcl = stage / f"{cell}.tcl"
        tcl.write_text(script(cell, canvas.lines, {"gds": f"{cell}.gds", "lef": f"{cell}.lef"}))
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name],
                             cwd=stage, capture_output=True, text=True, timeout=600)
        (stage / "magic.log").write_text(run.stdout + run.stderr)
        if "UMBIS-ERROR" in run.stderr or "UMBIS-DONE" not in run.stdout:
            raise LayoutError(f"Magic failed, see the log:\n{(run.stdout + run.stderr)[-3000:]}")
        for suffix in ("mag", "gds", "lef"):
            if not (stage / f"{cell}.{suffix}").is_file():
                raise LayoutError(f"Magic wrote no {cell}.{suffix}")

        # Note on the LEF
        lef = stage / f"{cell}.lef"
        lef.write_text("# Generated by `umbis layout` with Magic's lef write; do not edit.\n" + lef.read_text())

        # The GDS is moved last, so a move stopped part way never leaves it
        # beside an incomplete set. A failed move removes the views again.
        items = sorted(stage.iterdir(), key=lambda item: (item.stem == cell, item.suffix == ".gds"))
        moved = False
        try:
            out_dir.mkdir(parents=True, exist_ok=True)
            for item in items:
                shutil.move(str(item), out_dir / item.name)
            moved = True
        except OSError as error:
            raise LayoutError(f"cannot move the views into {out_dir} ({error.strerror})") from None
        finally:
            if not moved:
                _remove_views(cell, out_dir)
    finally:
        shutil.rmtree(stage, ignore_errors=True)
