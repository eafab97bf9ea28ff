# ----------------------------------------------------------------------------
# layout.py : CSA floorplan written as Magic Tcl
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

from umbis import UmbisError
from umbis.blocks.csa.devices import TOPOLOGY, CsaSizing, Transistor, load_sizing
from umbis.magic import (
    RING_WIDTH, Box, Canvas, MimCap, Mos, PolyResistor, area_um2, centred, rotate,
    script, tap_ring,
)

CELL = "csa"
PINS = ("IN", "OUT", "VREF", "IBIAS", "RST", "VDD", "VSS")
PROBED = ("core_out",)

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"

ROLE_MODELS = {
    "nbias": NFET, "pbias": PFET, "vbp1_sink": NFET, "vbp2_sink": NFET,
    "vbn2_source": PFET, "pcasc_bias": PFET, "ncasc_bias": NFET, "tail": PFET,
    "pair": PFET, "fold_sink": NFET, "ncasc": NFET, "pcasc": PFET,
    "pmirror": PFET, "follower": NATIVE, "follower_sink": NFET, "reset_switch": NFET,
}

# Spacing used throughout the floorplan (um)
PART_GAP = 1.0
GROUP_GAP = 1.6
RING_CLEARANCE = 0.4
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.4
CHANNEL_MARGIN = 0.2
SPINE_PITCH = 0.7
SPINE_WIDTH = 0.4
STUB_WIDTH = 0.2
FINGER_VIA_L = 0.45
GATE_ASIDE = 0.8
SHIELD = "VSS"
STUB_CLEARANCE = 0.62
CAP_GAP = 3.4
CAP_STRIP = 0.4
LEG_WIDTH = 0.3
EMPTY_CHANNEL = 1.4
OUTER_RING = 0.5
OUTER_INSET = 0.15


class LayoutError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Devices the floorplan can draw
# ----------------------------------------------------------------------------

def floorplan_devices(sizing: CsaSizing) -> dict[str, Transistor]:
    """Transistors by role, refused where the floorplan has no drawing for the sizing's choice."""
    devices = {device.role: device for device in sizing.transistors}
    for role, device in devices.items():
        if device.model != ROLE_MODELS[role]:
            raise LayoutError(f"devices.{role}: the floorplan draws {role} as {ROLE_MODELS[role]}, not {device.model}")
    resistor = sizing.reset_resistor
    if resistor is None:
        raise LayoutError("the floorplan needs a reset resistor, and the sizing chose none")
    if resistor.model != XHIGH:
        raise LayoutError(f"reset_resistor: model {resistor.model} has no floorplan, only {XHIGH}")
    return devices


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


class MosPart:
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
            left = min(fingers[gate.first] - mos.gate_pad_half, via_x - 0.16)
            right = max(fingers[gate.last] + mos.gate_pad_half, via_x + 0.16)
            if outward > 0:
                canvas.paint("m1", Box(left, gy - 0.115, right, gy + 0.215))
            else:
                canvas.paint("m1", Box(left, gy - 0.215, right, gy + 0.115))
            # The via pad lines up with the inner edge of the strip to leave no notch in m1
            centre = gy + 0.045 * outward
            canvas.via("via1", via_x, centre, lower=(0.32, 0.32))
            if kind != "join":
                pins.append(Pin(gate.net, via_x, centre, outward > 0))
        return pins


class FollowerPart:
    """The native follower with the generator's own thick-oxide guard ring."""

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


class ResistorPart:
    """The reset resistor: segments turned to run in x and joined in series on m1."""

    def __init__(self, name: str, resistor: PolyResistor, start: str, end: str, body: str):
        self.name, self.resistor = name, resistor
        self.start, self.end, self.body = start, end, body
        self.extent = rotate(resistor.extent, 90)

    def draw(self, canvas: Canvas, x: float, y: float, ring: Box | None) -> list[Pin]:
        resistor = self.resistor
        canvas.device(self.name, resistor.generator, resistor.params() | {"viagl": 100}, x, y, orient=90)
        canvas.grow_extent(self.extent.shift(x, y))
        centres = resistor.centres
        count = len(centres)

        def pad(index: int, end: int) -> Box:
            return rotate(resistor.end_pad(centres[index], end), 90).shift(x, y)

        for index in range(count - 1):
            end = 1 if index % 2 == 0 else -1
            canvas.paint("m1", pad(index, end).union(pad(index + 1, end)))

        pins = []
        first = pad(0, -1)
        start_x = first.x0 + 0.2
        canvas.paint("m1", centred(start_x, (first.y0 + first.y1) / 2, 0.32, 0.32))
        canvas.via("via1", start_x, (first.y0 + first.y1) / 2)
        pins.append(Pin(self.start, start_x, (first.y0 + first.y1) / 2, True))

        last_end = -1 if count % 2 == 0 else 1
        last = pad(count - 1, last_end)
        end_x = last.x1 - 0.2 if last_end < 0 else last.x0 + 0.2
        canvas.paint("m1", centred(end_x, (last.y0 + last.y1) / 2, 0.32, 0.32))
        canvas.via("via1", end_x, (last.y0 + last.y1) / 2)
        pins.append(Pin(self.end, end_x, (last.y0 + last.y1) / 2, True))

        lines = rotate(resistor.guard_centre_lines(), 90).shift(x, y)
        tap_x = lines.x1 - 1.0
        canvas.paint("m1", centred(tap_x, lines.y1, 0.32, 0.26))
        canvas.via("via1", tap_x, lines.y1)
        pins.append(Pin(self.body, tap_x, lines.y1, True))
        return pins


class CapRow:
    """Cc, Cf1 and Cf2 in a row, every terminal taken down to the channel below on m2."""

    def __init__(self, cf: MimCap, cc: MimCap, nets: dict[str, str]):
        self.nets = nets
        # Each top plate's metal4 is a strip on the edge where its wire lands.
        self.order = [("xcf2", replace(cf, strip=CAP_STRIP, side="east")),
                      ("xcc", replace(cc, strip=CAP_STRIP, side="east")),
                      ("xcf1", replace(cf, strip=CAP_STRIP, side="west"))]
        self.origins = []
        cursor = 0.0
        for _, cap in self.order:
            origin = cursor - cap.capm.x0
            self.origins.append(origin)
            cursor = origin + cap.capm.x1 + CAP_GAP
        low = min(-cap.l / 2 for _, cap in self.order) - 2.9
        high = max(cap.l / 2 for _, cap in self.order) + 1.3
        left = self.order[0][1].extent.x0 + self.origins[0]
        right = self.order[-1][1].extent.x1 + self.origins[-1]
        self.extent = Box(left, low, right, high)

    def draw(self, canvas: Canvas, x: float, y: float, ring: Box | None) -> list[Pin]:
        pins = []
        capms, strips = [], []
        for (name, cap), origin in zip(self.order, self.origins):
            canvas.device(name, cap.generator, cap.params(), x + origin, y, extent=cap.extent)
            capms.append(cap.capm.shift(x + origin, y))
            contact = cap.contact.shift(x + origin, y)
            strips.append((contact.x0 + contact.x1) / 2)

        def bottom_tab(capm: Box, net: str, tab_x: float):
            base = capm.y0
            canvas.paint("m3", Box(tab_x - 0.3, base - 1.15, tab_x + 0.3, base - 0.1))
            canvas.via("via2", tab_x, base - 0.9)
            pins.append(Pin(net, tab_x, base - 0.9, False))

        def top_tab(capm: Box, net: str, tab_x: float):
            base = capm.y0
            canvas.paint("m4", Box(tab_x - 0.2, base - 1.9, tab_x + 0.2, capm.y0 + 0.6))
            canvas.paint("m3", Box(tab_x - 0.25, base - 2.6, tab_x + 0.25, base - 1.45))
            canvas.via("via3", tab_x, base - 1.7)
            canvas.via("via2", tab_x, base - 2.3)
            pins.append(Pin(net, tab_x, base - 2.3, False))

        cf2, cc, cf1 = capms
        strip_cf2, strip_cc, strip_cf1 = strips
        bottom_tab(cf2, self.nets["cf2_bottom"], cf2.x0 + 1.0)
        bottom_tab(cc, self.nets["cc_bottom"], cc.x0 + 1.0)
        top_tab(cc, self.nets["cc_top"], strip_cc)
        bottom_tab(cf1, self.nets["cf1_bottom"], cf1.x1 - 2.0)

        # Cc sits between the two halves of Cf as a shield between IN and OUT, so the
        # top plates of Cf2 and Cf1 are joined on m4 above the whole row
        bridge_y = max(cap.y1 for cap in capms) + 0.6
        half = LEG_WIDTH / 2
        canvas.paint("m4", Box(strip_cf2 - half, cf2.y1 - 1.0, strip_cf2 + half, bridge_y + 0.6))
        canvas.paint("m4", Box(strip_cf2 - half, bridge_y, strip_cf1 + half, bridge_y + 0.6))
        canvas.paint("m4", Box(strip_cf1 - half, cf1.y1 - 1.0, strip_cf1 + half, bridge_y + 0.6))
        return pins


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
# Devices from the sizing
# ----------------------------------------------------------------------------

def _mirror(name: str, size: Transistor, drain: str, gate: str, source: str, strap: str) -> MosPart:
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


def _two_sided(name: str, size: Transistor, drain: str, gate: str, source: str,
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


def _switch(size: Transistor) -> MosPart:
    """Reset switch with IN leaving upwards and RST and rst_mid downwards.

    RST is kept out of the channel that carries IN, because every 0.1 fF from RST to IN
    puts about 1 mV of pedestal on OUT. The gate via sits beside the IN column rather
    than on the next column, so that RST does not run next to rst_mid either.
    """
    if size.nf * size.count != 1:
        raise LayoutError(f"reset_switch: the floorplan draws one finger, not {size.nf * size.count}")
    mos = Mos(size.model, size.w, size.l, 1, topc=False, botc=True)
    return MosPart("xreset_switch", mos, ["IN", "rst_mid"], ["up", "down"],
                   [Gate(0, 0, "RST", "bottom", ("aside", 0))])


def _pair(size: Transistor) -> MosPart:
    """Input pair interdigitated as ABBA pairs of fingers, with a dummy finger at each end.

    Only the IN gates leave upwards. Sources, drains and VREF all go down, so no other
    net of the pair runs beside IN on its way to the channel above.
    """
    per_side = size.nf * size.count
    if per_side % 2:
        raise LayoutError(f"pair: {per_side} fingers a side cannot share drains; the floorplan needs an even number")
    groups = per_side // 2
    pattern = [("A", "B", "B", "A")[i % 4] for i in range(2 * groups)]
    fingers = 2 * per_side + 2
    mos = Mos(size.model, size.w, size.l, fingers)
    nets, modes = [], []
    for k in range(fingers + 1):
        if k % 2 == 1 or k in (0, fingers):
            nets.append("tail")
            modes.append("down")
        else:
            side = pattern[k // 2 - 1]
            nets.append("fold_out" if side == "A" else "fold_ref")
            modes.append("down")
    if size.l < FINGER_VIA_L:
        raise LayoutError(f"pair: L = {size.l} um leaves no room for gate vias between the finger stubs")

    # Dummies have gate, source and drain on tail, so LVS drops them as shorted devices
    gates = [Gate(0, 0, "tail", "bottom", ("join", 0)),
             Gate(fingers - 1, fingers - 1, "tail", "bottom", ("join", fingers))]
    for index, side in enumerate(pattern):
        first = 2 * index + 1
        net, where = ("IN", "top") if side == "A" else ("VREF", "bottom")
        gates.append(Gate(first, first + 1, net, where, ("finger", first)))
    return MosPart("xpair", mos, nets, modes, gates)


def _chunks(total: int, most: int) -> list[int]:
    """Finger counts of the pieces a long device is cut into, as even as possible."""
    pieces = max(1, -(-total // max(most, 1)))
    base, extra = divmod(total, pieces)
    return [base + (1 if i < extra else 0) for i in range(pieces)]


RING_OVERHEAD = 2 * (RING_CLEARANCE + RING_WIDTH + 0.2)


@dataclass
class Unit:
    """A piece of a mirror role, drawn later with its pins up or down."""

    name: str
    size: Transistor
    drain: str
    gate: str
    supply: str

    @property
    def width(self) -> float:
        return Mos(self.size.model, self.size.w, self.size.l, self.size.nf).core_width

    def part(self, up: bool) -> MosPart:
        return _mirror(self.name, self.size, self.drain, self.gate, self.supply,
                       "strap_down" if up else "strap_up")


def _units(devices: dict[str, Transistor], roles, supply: str) -> list[Unit]:
    return [Unit(f"x{tag}", replace(devices[role], nf=devices[role].nf * devices[role].count, count=1),
                 drain, gate, supply) for tag, role, drain, gate in roles]


def _fill(units: list[Unit], capacities) -> list[list[Unit]]:
    """Units packed in order into rows, a unit cut at a finger where a row runs out of room."""
    rows, row, used = [], [], 0.0
    room = next(capacities)
    pieces = {}
    for unit in units:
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


def _capacities(first: float, rest: float):
    yield first
    while True:
        yield rest


class Memo(dict):
    """Results of one sizing that do not depend on the band width, kept over a scan."""

    def once(self, key, build):
        if key not in self:
            self[key] = build()
        return self[key]


def plan(sizing: CsaSizing, width: float, memo: Memo | None = None) -> list[list]:
    """Bands from the bottom up, each a list of groups placed left to right.

    Mirror bands alternate between pins up and pins down, so two bands share one channel.
    """
    memo = Memo() if memo is None else memo
    devices = memo.once("devices", lambda: floorplan_devices(sizing))

    def ring(parts: list, kind: str, up: bool) -> RingGroup:
        return RingGroup(parts, kind, "VSS" if kind == "p" else "VDD", up)

    # Equal rows give equal rings, so one object serves every width
    def mirror_ring(row: list[Unit], kind: str, up: bool) -> RingGroup:
        key = ("ring", kind, up, tuple((unit.name, unit.size, unit.drain, unit.gate, unit.supply) for unit in row))
        return memo.once(key, lambda: ring([unit.part(up) for unit in row], kind, up))

    # Resistor and NMOS mirrors, sources on their rings
    def resistor_part() -> Loose:
        resistor = sizing.reset_resistor
        return Loose(ResistorPart(
            "xreset_resistor",
            PolyResistor(resistor.model, resistor.w, resistor.segment_length, resistor.segments),
            "rst_mid", "OUT", "VSS"))

    low = memo.once("low", resistor_part)
    bias = [("nbias", "nbias", "IBIAS", "IBIAS"), ("vbp1_sink", "vbp1_sink", "vbp1", "IBIAS"),
            ("vbp2_sink", "vbp2_sink", "vbp2", "IBIAS"), ("ncasc_bias", "ncasc_bias", "vbn2", "vbn2")]
    nmos = memo.once("nmos", lambda: _units(devices, bias + [("fold_sink_out", "fold_sink", "fold_out", "IBIAS"),
                                                             ("fold_sink_ref", "fold_sink", "fold_ref", "IBIAS"),
                                                             ("follower_sink", "follower_sink", "OUT", "IBIAS")],
                                            "VSS"))
    first = width - low.extent.width - GROUP_GAP - RING_OVERHEAD
    bands = []
    if first > 8.0:
        rows = _fill(nmos, _capacities(first, width - RING_OVERHEAD))
        bands.append([low, mirror_ring(rows[0], "p", True)])
        rows = rows[1:]
    else:
        rows = _fill(nmos, _capacities(width - RING_OVERHEAD, width - RING_OVERHEAD))
        bands.append([low])
    for index, row in enumerate(rows):
        up = index % 2 == 1
        bands.append([mirror_ring(row, "p", up)])

    # Cascodes and follower, then the input pair with the reset switch
    def middle_groups() -> list:
        follower = devices["follower"]
        return [
            RingGroup([_pair(devices["pair"])], "n", TOPOLOGY["pair"][0][4], False),
            ring([_switch(devices["reset_switch"])], "p", False),
            ring([_two_sided("xncasc_out", devices["ncasc"], "core_out", "vbn2", "fold_out", True, False, "top"),
                  _two_sided("xncasc_ref", devices["ncasc"], "mir", "vbn2", "fold_ref", True, False, "top")],
                 "p", False),
            Loose(FollowerPart("xfollower", Mos(follower.model, follower.w, follower.l,
                                                follower.nf * follower.count, guard=True),
                               "VDD", "OUT", "core_out", "VSS")),
            ring([_two_sided("xpcasc_out", devices["pcasc"], "core_out", "vbp2", "pm_out", True, True, "bottom"),
                  _two_sided("xpcasc_ref", devices["pcasc"], "mir", "vbp2", "pm_ref", True, True, "bottom")],
                 "n", False),
        ]

    middle = memo.once("middle", middle_groups)
    for tier in (middle,):
        band, used = [], 0.0
        for group in tier:
            need = group.extent.width + (GROUP_GAP if band else 0.0)
            if band and used + need > width:
                bands.append(band)
                band, used = [], 0.0
                need = group.extent.width
            band.append(group)
            used += need
        bands.append(band)

    # Capacitors above the pair, PMOS mirrors beside and above them
    cap_row = memo.once("cap_row", lambda: Loose(CapRow(
        MimCap(sizing.cf.w, sizing.cf.l), MimCap(sizing.cc.w, sizing.cc.l),
        {"cc_bottom": "VSS", "cc_top": "core_out", "cf1_bottom": "OUT", "cf2_bottom": "IN"})))
    pmos = memo.once("pmos", lambda: _units(
        devices, [("pbias", "pbias", "vbp1", "vbp1"), ("vbn2_source", "vbn2_source", "vbn2", "vbp1"),
                  ("pcasc_bias", "pcasc_bias", "vbp2", "vbp2"),
                  ("pmirror_out", "pmirror", "pm_out", "mir"), ("pmirror_ref", "pmirror", "pm_ref", "mir"),
                  ("tail", "tail", "tail", "vbp1")], "VDD"))
    first = width - cap_row.extent.width - GROUP_GAP - RING_OVERHEAD
    if first > 8.0:
        rows = _fill(pmos, _capacities(first, width - RING_OVERHEAD))
        bands.append([cap_row, mirror_ring(rows[0], "n", False)])
        rows = rows[1:]
    else:
        rows = _fill(pmos, _capacities(width - RING_OVERHEAD, width - RING_OVERHEAD))
        bands.append([cap_row])
    for index, row in enumerate(rows):
        up = (len(rows) - 1 - index) % 2 == 1
        bands.append([mirror_ring(row, "n", up)])
    return bands


# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------

def order_tracks(below: list[Pin], above: list[Pin]) -> list[str]:
    """Track order from the bottom up so that stubs from the two sides never meet."""
    nets = {pin.net for pin in below + above}
    if "IN" in nets:
        nets.add(SHIELD)
    nets = sorted(nets)
    lower_than = {net: set() for net in nets}
    for low in below:
        for high in above:
            if low.net != high.net and abs(low.x - high.x) < STUB_CLEARANCE:
                lower_than[low.net].add(high.net)
    order, placed = [], set()
    # OUT takes low tracks and IN the top one, with the VSS shield right below it
    preference = {"OUT": 0, SHIELD: 2, "IN": 3} if "IN" in nets else {"OUT": 0}
    while len(order) < len(nets):
        ready = [net for net in nets if net not in placed
                 and not any(net in lower_than[other] for other in nets if other not in placed)]
        if not ready:
            stuck = sorted(net for net in nets if net not in placed)
            raise LayoutError(f"channel routing: stubs of {', '.join(stuck)} cross whatever the track order")
        ready.sort(key=lambda net: (preference.get(net, 1), net))
        order.append(ready[0])
        placed.add(ready[0])
    return order


@dataclass
class Channel:
    below: list[Pin] = field(default_factory=list)
    above: list[Pin] = field(default_factory=list)
    order: list[str] = field(default_factory=list)
    y0: float = 0.0

    @property
    def height(self) -> float:
        if not self.order:
            return EMPTY_CHANNEL
        return 2 * CHANNEL_MARGIN + TRACK_PITCH * len(self.order)

    def track_y(self, net: str) -> float:
        return self.y0 + CHANNEL_MARGIN + TRACK_PITCH * (self.order.index(net) + 0.5)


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


def arrange(sizing: CsaSizing, width: float, memo: Memo | None = None) -> Arrangement:
    """Places bands, channels and spine for the given band width without drawing them."""
    memo = Memo() if memo is None else memo
    bands = plan(sizing, width, memo)

    # The placement depends on the groups alone, and plan() hands out the same group
    # objects for equal contents, so a plan seen at an earlier width is not placed again.
    # The key holds the groups themselves rather than their ids, which could be reused.
    key = ("placed", tuple(tuple(band) for band in bands))
    if key not in memo:
        try:
            memo[key] = place_bands(bands, width, memo)
        except LayoutError as error:
            memo[key] = error
    found = memo[key]
    if isinstance(found, LayoutError):
        raise found
    return replace(found, width=width)


def place_bands(bands: list[list], width: float, memo: Memo | None = None) -> Arrangement:
    """Channels, spine and outline for bands planned at the given width."""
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
    for index in range(len(bands) - 1):
        below = [pin for pin in band_pins[index] if pin.up]
        above = [pin for pin in band_pins[index + 1] if not pin.up]
        channel = Channel(below, above)
        channel.order = order_tracks(below, above)
        channels.append(channel)
    for index, pins in enumerate(band_pins):
        stray = [pin.net for pin in pins if (pin.up and index == len(bands) - 1) or (not pin.up and index == 0)]
        if stray:
            raise LayoutError(f"band {index} has pins with no channel: {', '.join(stray)}")

    # Nets on more than one channel, and VSS for the outer ring, go on the spine
    seen = {}
    for index, channel in enumerate(channels):
        for net in channel.order:
            seen.setdefault(net, set()).add(index)
    spine_nets = [net for net in seen if len(seen[net]) > 1 or net == "VSS"]
    preference = {"VSS": 0, "IN": 1, "VDD": 8, "OUT": 9}
    spine_nets.sort(key=lambda net: (preference.get(net, 5), net))

    margin = OUTER_RING + 0.8
    spine_x = {net: margin + SPINE_WIDTH / 2 + i * SPINE_PITCH for i, net in enumerate(spine_nets)}
    left = margin + len(spine_nets) * SPINE_PITCH + 0.8

    y = margin
    band_y = []
    for index, (items, height) in enumerate(placed):
        band_y.append(y)
        y += height
        if index < len(channels):
            channels[index].y0 = y
            y += channels[index].height
    top = y + margin
    width = max(left + sum(group.extent.width for group in band) + GROUP_GAP * (len(band) - 1) for band in bands)
    outline = Box(0.0, 0.0, width + margin, top)

    # Every pin and probed net needs a spine or a trunk for its label
    trunks = {net for channel in channels for net in channel.order}
    for net in PINS + PROBED:
        if net not in spine_x and net not in trunks:
            raise LayoutError(f"net {net} has no wire to label")
    return Arrangement(asked, bands, placed, band_y, channels, spine_x, left, outline)


def render(arrangement: Arrangement, canvas: Canvas) -> Canvas:
    """Draws an arrangement onto the canvas."""
    placed, band_y, channels = arrangement.placed, arrangement.band_y, arrangement.channels
    spine_x, left, outline = arrangement.spine_x, arrangement.left, arrangement.outline

    # Bands
    all_pins = []
    for (items, _), base in zip(placed, band_y):
        pins = []
        for group, x in items:
            pins += group.draw(canvas, left + x, base)
        all_pins.append(pins)

    # Channels: m2 stubs, via2 and m3 trunks
    for index, channel in enumerate(channels):
        pins = [pin for pin in all_pins[index] if pin.up] + [pin for pin in all_pins[index + 1] if not pin.up]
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
            # Shield under the whole IN trunk
            if net == SHIELD and "IN" in channel.order:
                xs += [pin.x for pin in pins if pin.net == "IN"]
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
    spans.setdefault("VSS", []).append(ring_tap_y + 0.3)
    for net, ys in spans.items():
        x = spine_x[net]
        canvas.paint("m2", Box(x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3))

    # Outer substrate ring tied to VSS at the bottom of its spine line
    tap_ring(canvas, outer, "p", width=OUTER_RING, inset=OUTER_INSET)
    vss_x = spine_x["VSS"]
    canvas.paint("m1", Box(outer.x0, ring_tap_y - 0.115, vss_x + 0.2, ring_tap_y + 0.4))
    canvas.via("via1", vss_x, ring_tap_y + 0.3)

    # Labels: pins as ports in pin order, core_out as a plain label
    trunk_of = {}
    for index, channel in enumerate(channels):
        for net in channel.order:
            trunk_of.setdefault(net, channel.track_y(net))
    for number, net in enumerate(PINS + PROBED, start=1):
        if net in spine_x:
            x, yl = spine_x[net], min(spans[net])
            box, layer = centred(x, yl, SPINE_WIDTH, SPINE_WIDTH), "m2"
        else:
            pins = [pin.x for band in all_pins for pin in band if pin.net == net]
            box, layer = centred(min(pins), trunk_of[net], TRACK_WIDTH, TRACK_WIDTH), "m3"
        if net in PINS:
            use = "power" if net == "VDD" else "ground" if net == "VSS" else "signal"
            direction = "output" if net == "OUT" else "inout" if net in ("VDD", "VSS") else "input"
            canvas.label(net, layer, box, port=number, use=use, direction=direction)
        else:
            canvas.label(net, layer, box)

    return canvas


def draw(sizing: CsaSizing, width: float) -> tuple[Canvas, Box]:
    """The whole cell with bands packed to the given width."""
    arrangement = arrange(sizing, width)
    return render(arrangement, Canvas()), arrangement.outline


def best_arrangement(sizing: CsaSizing) -> Arrangement:
    """Band width with the least bounding box, tried in 1 um steps."""
    narrowest = 20.0
    best = None
    memo = Memo()
    for step in range(0, 200):
        try:
            arrangement = arrange(sizing, narrowest + step, memo)
        except LayoutError:
            continue
        if best is None or area_um2(arrangement.outline) < area_um2(best.outline) - 1e-6:
            best = arrangement
    if best is None:
        raise LayoutError("no band width gives a routable floorplan")
    return best


def smallest(sizing: CsaSizing) -> tuple[Canvas, Box]:
    """Drawing and outline at the band width with the least bounding box."""
    arrangement = best_arrangement(sizing)
    return render(arrangement, Canvas()), arrangement.outline


def check_spill(canvas: Canvas, outline: Box):
    extent = canvas.extent
    if extent is None or (extent.x0 < outline.x0 - 1e-6 or extent.y0 < outline.y0 - 1e-6
                          or extent.x1 > outline.x1 + 1e-6 or extent.y1 > outline.y1 + 1e-6):
        raise LayoutError(f"drawing {extent} spills out of the outline {outline}")


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def chosen_arrangement(sizing: CsaSizing) -> Arrangement:
    """The arrangement that write_layout draws, held to the same checks but drawn without Tcl text."""
    floorplan_devices(sizing)
    arrangement = best_arrangement(sizing)
    check_spill(render(arrangement, ExtentCanvas()), arrangement.outline)
    return arrangement


def floorplan_area(sizing: CsaSizing) -> tuple[float, float]:
    """Bounding box area in um2 that write_layout reports, and the band width chosen for it."""
    arrangement = chosen_arrangement(sizing)
    return area_um2(arrangement.outline), arrangement.width


AREA_PARTS = ("devices", "capacitors", "resistor", "rings", "routing")


def area_breakdown(sizing: CsaSizing) -> dict[str, float]:
    """The bounding box area in um2 split into the parts of AREA_PARTS.

    Every transistor counts with its part's extent, the follower with the guard ring that its
    generator draws. A tap ring counts as its group's extent less the transistors inside,
    so the clearance and gaps within the ring go with it. Routing is whatever is left of
    the box, so the five parts add up to the floorplan area.
    """
    arrangement = chosen_arrangement(sizing)
    parts = dict.fromkeys(AREA_PARTS, 0.0)

    def area(box: Box) -> float:
        return box.width * box.height

    for band in arrangement.bands:
        for group in band:
            if isinstance(group, RingGroup):
                held = sum(area(part.extent) for part in group.parts)
                parts["devices"] += held
                parts["rings"] += area(group.extent) - held
            elif isinstance(group.part, CapRow):
                parts["capacitors"] += sum(area(cap.extent) for _, cap in group.part.order)
            elif isinstance(group.part, ResistorPart):
                parts["resistor"] += area(group.extent)
            elif isinstance(group.part, FollowerPart):
                parts["devices"] += area(group.extent)
            else:
                raise LayoutError(f"no area part for {type(group.part).__name__}")
    parts["routing"] = area_um2(arrangement.outline) - sum(parts.values())
    return parts


def write_layout(sizing_path: str | Path, out_dir: str | Path) -> float:
    """Write csa.tcl, run Magic, and leave csa.mag, csa.gds and csa.lef; returns the area in um2."""
    out_dir = Path(out_dir)
    place = next(path for path in (out_dir, *out_dir.parents) if path.exists())
    if not place.is_dir():
        raise LayoutError(f"cannot write the views into {out_dir}, because {place} is a file, not a folder")

    def clear():
        try:
            if out_dir.is_dir():
                for item in [*out_dir.glob("*.mag"), *(out_dir / name for name in (
                        f"{CELL}.gds", f"{CELL}.lef", f"{CELL}.tcl", "magic.log"))]:
                    item.unlink(missing_ok=True)
        except OSError as error:
            raise LayoutError(f"cannot remove the views in {out_dir} ({error.strerror})") from None

    # The views of an earlier run are removed before anything else, so a
    # failed run leaves none that sign-off could take for this sizing's.
    clear()

    sizing = load_sizing(sizing_path)
    floorplan_devices(sizing)
    canvas, outline = smallest(sizing)
    check_spill(canvas, outline)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"Magic startup file {rcfile} does not exist")
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")

    try:
        out_dir.parent.mkdir(parents=True, exist_ok=True)
        stage = Path(tempfile.mkdtemp(prefix=f".{CELL}-", dir=out_dir.parent))
    except OSError as error:
        raise LayoutError(f"cannot stage the views beside {out_dir} ({error.strerror})") from None
    try:
        tcl = stage / f"{CELL}.tcl"
        tcl.write_text(script(CELL, canvas.lines, {"gds": f"{CELL}.gds", "lef": f"{CELL}.lef"}))
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name],
                             cwd=stage, capture_output=True, text=True, timeout=600)
        (stage / "magic.log").write_text(run.stdout + run.stderr)
        if "UMBIS-ERROR" in run.stderr or "UMBIS-DONE" not in run.stdout:
            raise LayoutError(f"Magic failed, see the log:\n{(run.stdout + run.stderr)[-3000:]}")
        for suffix in ("mag", "gds", "lef"):
            if not (stage / f"{CELL}.{suffix}").is_file():
                raise LayoutError(f"Magic wrote no {CELL}.{suffix}")

        # csa.gds is moved last, so a move stopped part way never leaves it
        # beside an incomplete set. A failed move removes the views again.
        items = sorted(stage.iterdir(), key=lambda item: (item.stem == CELL, item.suffix == ".gds"))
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
                clear()
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return area_um2(outline)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m umbis.blocks.csa.layout SIZING_JSON OUT_DIR", file=sys.stderr)
        return 2
    try:
        area = write_layout(argv[0], argv[1])
    except UmbisError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"csa layout written to {argv[1]}, bounding box {area:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
