# ----------------------------------------------------------------------------
# wiring.py : routing capacitance of each net from the floorplan
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
from pathlib import Path

from umbis import UmbisError, floorplan
from umbis.blocks.csa import layout

class WiringError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Capacitance per length (aF/um)
# ----------------------------------------------------------------------------

# From the extraction section of the kit's Magic technology file: area
# capacitance (aF/um2) times the width, fringe to the substrate (aF/um) on
# both edges, and the sidewall term (aF/um) to a parallel neighbour at the
# routing's spacing.
M2_AREA, M2_FRINGE = 17.5, 37.76
M3_AREA, M3_FRINGE = 12.37, 40.99
M3_SIDEWALL = 74.0


# Wiring inside the device cells comes on top of the routing: the pair's
# gate fingers and the Cf plate on IN, the mirror gates on mir. The factors
# are the extracted wiring over the routing estimate on the drawing of
# blocks/csa/sizing.json at commit 6d677bf (IN 43.5 over 17.7 fF, OUT 40.8
# over 24.4, core_out 19.5 over 12.9, fold_out 53.0 over 34.5, fold_ref 57.5
# over 39.0, mir 19.1 over 6.2), rounded up.
CELL_WIRING = {
    "IN":       2.5,
    "OUT":      1.7,
    "core_out": 1.6,
    "fold_out": 1.6,
    "fold_ref": 1.5,
    "mir":      3.1,
}


def per_um(area, fringe, width):
    return area * width + 2 * fringe


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def net_lengths(arrangement):
    """Stub, trunk and spine lengths in um of every routed net, and each trunk's run beside its neighbours.

    The routing is taken as floorplan.render draws it.
    """
    canvas = floorplan.PinCanvas()
    band_pins = []
    for (items, _), base in zip(arrangement.placed, arrangement.band_y):
        found = []
        for group, x in items:
            found += group.draw(canvas, arrangement.left + x, base)
        band_pins.append(found)
    column_pins = []
    if arrangement.column is not None:
        column_pins = list(zip(arrangement.column.draw(canvas, *arrangement.column_at), arrangement.column_links))

    lengths = {}

    def add(net, kind, value):
        lengths.setdefault(net, {"stub": 0.0, "trunk": 0.0, "spine": 0.0, "neighbour": 0.0})[kind] += value

    nets, spine_x, spans = arrangement.nets, arrangement.spine_x, {}
    for index, channel in enumerate(arrangement.channels):
        pins = [pin for pin in band_pins[channel.band - 1] if pin.up] if channel.band else []
        pins += [pin for pin in band_pins[channel.band] if not pin.up]
        pins += [pin for pin, link in column_pins if link == index]
        extents = {}
        for net in channel.order:
            track = channel.track_y(net)
            xs = [pin.x for pin in pins if pin.net == net]
            for pin in pins:
                if pin.net == net:
                    add(net, "stub", abs(pin.y - track))
            if net == nets.ground and nets.shielded in channel.order:
                xs += [pin.x for pin in pins if pin.net == nets.shielded]
            start = spine_x[net] if net in spine_x else min(xs) - 0.3
            extents[net] = (track, start - 0.2, max(xs) + 0.3)
            add(net, "trunk", extents[net][2] - extents[net][1])
            if net in spine_x:
                spans.setdefault(net, []).append(track)

        # Parallel run with the trunks on the tracks just above and below
        for net, (track, start, end) in extents.items():
            for other, (other_track, low, high) in extents.items():
                if other != net and abs(other_track - track) < 1.5 * floorplan.TRACK_PITCH:
                    add(net, "neighbour", max(0.0, min(end, high) - max(start, low)))

    for net, ys in spans.items():
        add(net, "spine", max(ys) - min(ys) + 0.6)
    return lengths


def capacitance_ff(arrangement):
    """Routing capacitance in fF of every routed net: to the substrate, plus sidewall to its neighbours."""
    found = {}
    for net, length in net_lengths(arrangement).items():
        ground = (length["stub"] * per_um(M2_AREA, M2_FRINGE, floorplan.STUB_WIDTH)
                  + length["spine"] * per_um(M2_AREA, M2_FRINGE, floorplan.SPINE_WIDTH)
                  + length["trunk"] * per_um(M3_AREA, M3_FRINGE, floorplan.TRACK_WIDTH))
        found[net] = (ground + length["neighbour"] * M3_SIDEWALL) * 1e-3
    return found


def estimate(sizing):
    """Wiring capacitance in fF of every net in the floorplan that the layout writer draws for the sizing.

    The routing estimate of each net in CELL_WIRING is scaled for the wiring inside the device cells.
    """
    routed = capacitance_ff(layout.chosen_arrangement(sizing))
    return {net: routed.get(net, 0.0) * factor for net, factor in CELL_WIRING.items()}


# ----------------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------------

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3}


def extracted_ff(netlist):
    """Total parasitic capacitance in fF on every net of an extracted netlist, from its C lines."""
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"extracted netlist {path} does not exist")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line[:1] in ("C", "c"):
            continue
        found = CAPACITOR.match(line)
        if not found:
            raise WiringError(f"{path}, line {number}: not a two-terminal capacitor: {line!r}")
        text = found[3].lower()
        try:
            value = float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text) * 1e15
        except ValueError:
            raise WiringError(f"{path}, line {number}: capacitance {found[3]!r} is not a number") from None
        for net in (found[1], found[2]):
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise WiringError(f"{path} has no parasitic capacitors")
    return totals
