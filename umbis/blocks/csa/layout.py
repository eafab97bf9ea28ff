# ----------------------------------------------------------------------------
# layout.py : CSA floorplan written as Magic Tcl
# ----------------------------------------------------------------------------

from __future__ import annotations

import sys
from dataclasses import replace
from pathlib import Path

from umbis import UmbisError, floorplan
from umbis.blocks.csa.devices import TOPOLOGY, CsaSizing, Transistor, load_sizing
from umbis.floorplan import (
    AREA_PARTS, FINGER_VIA_L, GROUP_GAP, RING_OVERHEAD, Arrangement, ExtentCanvas, FollowerPart,
    Gate, LayoutError, Loose, Memo, MosPart, Nets, Part, Pin, Plan, ResistorPart, RingGroup, Unit,
    capacities, check_spill, clear_views, fill, render, two_sided, units, write_views,
)
from umbis.kit import NFET_LVT, NFET_NATIVE, PFET_LVT, XHIGH_0P35
from umbis.magic import MIN_INTERLEAVE_L, Box, Canvas, MimCap, Mos, PolyResistor, area_um2, snap

CELL = "csa"
PINS = ("IN", "OUT", "VREF", "IBIAS", "RST", "VDD", "VSS")
PROBED = ("core_out",)

# OUT takes low tracks and IN the top one with a VSS shield below it. On the
# spine VSS and IN come first and OUT last, away from IN.
NETS = Nets(
    pins=PINS, probed=PROBED, ground="VSS", power="VDD", outputs=("OUT",), shielded="IN",
    low_tracks=("OUT",), spine_first=("VSS", "IN"), spine_last=("VDD", "OUT"),
)

ROLE_MODELS = {
    "nbias": NFET_LVT, "pbias": PFET_LVT, "vbp1_sink": NFET_LVT, "vbp2_sink": NFET_LVT,
    "vbn2_source": PFET_LVT, "pcasc_bias": PFET_LVT, "ncasc_bias": NFET_LVT, "tail": PFET_LVT,
    "pair": PFET_LVT, "fold_sink": NFET_LVT, "ncasc": NFET_LVT, "pcasc": PFET_LVT,
    "pmirror": PFET_LVT, "follower": NFET_NATIVE, "follower_sink": NFET_LVT, "reset_switch": NFET_LVT,
}
RESISTOR_MODEL = XHIGH_0P35

# Roles drawn without straps to the ring, so both gate rails fit
INTERLEAVED_ROLES = ("ncasc", "pcasc")

# Capacitor row spacing (um)
CAP_GAP   = 3.4
CAP_STRIP = 0.4
LEG_WIDTH = 0.3


# ----------------------------------------------------------------------------
# Devices the floorplan can draw
# ----------------------------------------------------------------------------

def floorplan_devices(sizing: CsaSizing) -> dict[str, Transistor]:
    """Transistors by role, refused where the floorplan has no drawing for the sizing's choice."""
    devices = {device.role: device for device in sizing.transistors}
    for role, device in devices.items():
        if device.model != ROLE_MODELS[role]:
            raise LayoutError(f"devices.{role}: the floorplan draws {role} as {ROLE_MODELS[role]}, not {device.model}")
        if role not in INTERLEAVED_ROLES and device.nf * device.count > 1 and device.l < MIN_INTERLEAVE_L:
            raise LayoutError(f"devices.{role}: L = {device.l:g} um needs interleaved gate contacts, which the "
                              f"floorplan draws only for {' and '.join(INTERLEAVED_ROLES)}")
    resistor = sizing.reset_resistor
    if resistor is None:
        raise LayoutError("the floorplan needs a reset resistor, and the sizing chose none")
    if resistor.model != RESISTOR_MODEL:
        raise LayoutError(f"reset_resistor: model {resistor.model} has no floorplan, only {RESISTOR_MODEL}")
    return devices


# ----------------------------------------------------------------------------
# CSA parts
# ----------------------------------------------------------------------------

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


class CapRow(Part):
    """Cc, Cf1 and Cf2 in a row, every terminal taken down to the channel below on m2."""

    area_part = "capacitors"

    def __init__(self, cf: MimCap, cc: MimCap, nets: dict[str, str]):
        self.nets = nets
        # Each top plate's metal4 is a strip on the edge where its wire lands.
        self.order = [("xcf2", replace(cf, strip=CAP_STRIP, side="east")),
                      ("xcc", replace(cc, strip=CAP_STRIP, side="east")),
                      ("xcf1", replace(cf, strip=CAP_STRIP, side="west"))]
        self.origins = []
        cursor = 0.0
        for _, cap in self.order:
            origin = snap(cursor - cap.capm.x0)
            self.origins.append(origin)
            cursor = origin + cap.capm.x1 + CAP_GAP
        low = min(-cap.l / 2 for _, cap in self.order) - 2.9
        high = max(cap.l / 2 for _, cap in self.order) + 1.3
        left = self.order[0][1].extent.x0 + self.origins[0]
        right = self.order[-1][1].extent.x1 + self.origins[-1]
        self.extent = Box(left, low, right, high)

    def held_area(self) -> float:
        return sum(cap.extent.width * cap.extent.height for _, cap in self.order)

    def draw(self, canvas: Canvas, x: float, y: float, ring: Box | None) -> list[Pin]:
        # Magic places each cell on the grid, so the origins and strip centres are snapped
        # here too, because half a side of a capacitor can fall between grid steps
        x, y = snap(x), snap(y)
        pins = []
        capms, strips = [], []
        for (name, cap), origin in zip(self.order, self.origins):
            canvas.device(name, cap.generator, cap.params(), x + origin, y, extent=cap.extent)
            capms.append(cap.capm.shift(x + origin, y))
            contact = cap.contact.shift(x + origin, y)
            strips.append(snap((contact.x0 + contact.x1) / 2))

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


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def plan(sizing: CsaSizing, width: float, memo: Memo | None = None) -> list[Plan]:
    """The reset resistor as a strip in the bottom band, or as a column at the right edge.

    Beside a column the first NMOS row can send its pins either way, and the better one is kept.
    """
    memo = Memo() if memo is None else memo
    column = memo.once("column", lambda: _resistor(sizing, 0))
    return [Plan(bands(sizing, width, memo, column=False)),
            Plan(bands(sizing, width, memo, column=True, first_up=False), column),
            Plan(bands(sizing, width, memo, column=True, first_up=True), column)]


def _resistor(sizing: CsaSizing, orient: int) -> Loose:
    resistor = sizing.reset_resistor
    return Loose(ResistorPart(
        "xreset_resistor",
        PolyResistor(resistor.model, resistor.w, resistor.segment_length, resistor.segments),
        "rst_mid", "OUT", "VSS", orient))


def bands(sizing: CsaSizing, width: float, memo: Memo, column: bool, first_up: bool = False) -> tuple[tuple, ...]:
    """Bands from the bottom up, each a list of groups placed left to right.

    Mirror bands alternate between pins up and pins down, so two bands share one channel.
    """
    devices = memo.once("devices", lambda: floorplan_devices(sizing))

    def ring(parts: list, kind: str, up: bool) -> RingGroup:
        return RingGroup(parts, kind, "VSS" if kind == "p" else "VDD", up)

    # Equal rows give equal rings, so one object serves every width
    def mirror_ring(row: list[Unit], kind: str, up: bool) -> RingGroup:
        key = ("ring", kind, up, tuple((unit.name, unit.size, unit.drain, unit.gate, unit.supply) for unit in row))
        return memo.once(key, lambda: ring([unit.part(up) for unit in row], kind, up))

    # Resistor and NMOS mirrors, sources on their rings
    low = memo.once("low", lambda: _resistor(sizing, 90))
    bias = [("nbias", "nbias", "IBIAS", "IBIAS"), ("vbp1_sink", "vbp1_sink", "vbp1", "IBIAS"),
            ("vbp2_sink", "vbp2_sink", "vbp2", "IBIAS"), ("ncasc_bias", "ncasc_bias", "vbn2", "vbn2")]
    nmos = memo.once("nmos", lambda: units(devices, bias + [("fold_sink_out", "fold_sink", "fold_out", "IBIAS"),
                                                             ("fold_sink_ref", "fold_sink", "fold_ref", "IBIAS"),
                                                             ("follower_sink", "follower_sink", "OUT", "IBIAS")],
                                            "VSS"))
    first = width - low.extent.width - GROUP_GAP - RING_OVERHEAD
    bands = []
    if column:
        rows = fill(nmos, capacities(width - RING_OVERHEAD, width - RING_OVERHEAD))
        for index, row in enumerate(rows):
            bands.append([mirror_ring(row, "p", (index % 2 == 0) == first_up)])
    else:
        if first > 8.0:
            rows = fill(nmos, capacities(first, width - RING_OVERHEAD))
            bands.append([low, mirror_ring(rows[0], "p", True)])
            rows = rows[1:]
        else:
            rows = fill(nmos, capacities(width - RING_OVERHEAD, width - RING_OVERHEAD))
            bands.append([low])
        for index, row in enumerate(rows):
            bands.append([mirror_ring(row, "p", index % 2 == 1)])

    # Cascodes and follower, then the input pair with the reset switch
    def middle_groups() -> list:
        follower = devices["follower"]
        return [
            RingGroup([_pair(devices["pair"])], "n", TOPOLOGY["pair"][0][4], False),
            ring([_switch(devices["reset_switch"])], "p", False),
            ring([two_sided("xncasc_out", devices["ncasc"], "core_out", "vbn2", "fold_out", True, False, "top"),
                  two_sided("xncasc_ref", devices["ncasc"], "mir", "vbn2", "fold_ref", True, False, "top")],
                 "p", False),
            Loose(FollowerPart("xfollower", Mos(follower.model, follower.w, follower.l,
                                                follower.nf * follower.count, guard=True),
                               "VDD", "OUT", "core_out", "VSS")),
            ring([two_sided("xpcasc_out", devices["pcasc"], "core_out", "vbp2", "pm_out", True, True, "bottom"),
                  two_sided("xpcasc_ref", devices["pcasc"], "mir", "vbp2", "pm_ref", True, True, "bottom")],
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
    pmos = memo.once("pmos", lambda: units(
        devices, [("pbias", "pbias", "vbp1", "vbp1"), ("vbn2_source", "vbn2_source", "vbn2", "vbp1"),
                  ("pcasc_bias", "pcasc_bias", "vbp2", "vbp2"),
                  ("pmirror_out", "pmirror", "pm_out", "mir"), ("pmirror_ref", "pmirror", "pm_ref", "mir"),
                  ("tail", "tail", "tail", "vbp1")], "VDD"))
    first = width - cap_row.extent.width - GROUP_GAP - RING_OVERHEAD
    if first > 8.0:
        rows = fill(pmos, capacities(first, width - RING_OVERHEAD))
        bands.append([cap_row, mirror_ring(rows[0], "n", False)])
        rows = rows[1:]
    else:
        rows = fill(pmos, capacities(width - RING_OVERHEAD, width - RING_OVERHEAD))
        bands.append([cap_row])
    for index, row in enumerate(rows):
        up = (len(rows) - 1 - index) % 2 == 1
        bands.append([mirror_ring(row, "n", up)])
    return tuple(tuple(band) for band in bands)


def order_tracks(below: list[Pin], above: list[Pin]) -> list[str]:
    """Track order of one channel with the CSA's shield and preferences."""
    return floorplan.order_tracks(below, above, NETS)


def _planner(sizing: CsaSizing):
    return lambda width, memo: plan(sizing, width, memo)


def arrange(sizing: CsaSizing, width: float, memo: Memo | None = None) -> Arrangement:
    """Places bands, channels and spine for the given band width without drawing them."""
    return floorplan.arrange(_planner(sizing), width, NETS, memo)


def draw(sizing: CsaSizing, width: float) -> tuple[Canvas, Box]:
    """The whole cell with bands packed to the given width."""
    arrangement = arrange(sizing, width)
    return render(arrangement, Canvas()), arrangement.outline


def best_arrangement(sizing: CsaSizing) -> Arrangement:
    return floorplan.best_arrangement(_planner(sizing), NETS)


def smallest(sizing: CsaSizing) -> tuple[Canvas, Box]:
    """Drawing and outline at the band width with the least bounding box."""
    arrangement = best_arrangement(sizing)
    return render(arrangement, Canvas()), arrangement.outline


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


def area_breakdown(sizing: CsaSizing) -> dict[str, float]:
    """The bounding box area in um2 split into the parts of AREA_PARTS.

    The follower counts as a device with the guard ring that its generator draws, and the
    capacitors with their cells' extents.
    """
    return floorplan.area_breakdown(chosen_arrangement(sizing))


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def write_layout(sizing_path: str | Path, out_dir: str | Path) -> float:
    """Write csa.tcl, run Magic, and leave csa.mag, csa.gds and csa.lef; returns the area in um2."""
    clear_views(CELL, out_dir)
    sizing = load_sizing(sizing_path)
    floorplan_devices(sizing)
    canvas, outline = smallest(sizing)
    check_spill(canvas, outline)
    write_views(CELL, canvas, out_dir)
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
