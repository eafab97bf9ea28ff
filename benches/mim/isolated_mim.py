#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# isolated_mim.py : extracted capacitance of one MIM square
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from umbis.magic import Box, Canvas, MimCap  # noqa: E402

# Kit MIM model at the nominal corner: C = ca (w + dw)(l + dw)
CAPACITANCE_PER_UM2 = 2.0e-15
EDGE_UM = 0.15

# Magic's metal4 over metal3 terms in the kit's technology file, in aF/um2
# and aF/um
OVERLAP_AF_PER_UM2 = 84.03
SIDE_OVERLAP_AF_PER_UM = 70.52

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$")


class MimRunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout and extraction
# ----------------------------------------------------------------------------

def tcl(side, strip):
    """One MIM square with its plates labelled, extracted as the sign-off netlist is."""
    cap = MimCap(side, side, strip=strip)
    canvas = Canvas()
    canvas.device("xmim", cap.generator, cap.params(), 0.0, 0.0)
    top = cap.contact
    canvas.label("top", "m4", Box(top.x0 + 0.1, top.y0 + 0.1, top.x0 + 0.3, top.y0 + 0.3))
    bottom = cap.capm.grow(0.1)
    canvas.label("bottom", "m3", Box(bottom.x0, bottom.y0, bottom.x0 + 0.05, bottom.y0 + 0.05))
    lines = ["drc off", "snap internal", "load mim -silent"] + canvas.lines + [
        "select top cell",
        "extract no resistance",
        "extract do aliases",
        "extract all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        "ext2spice -o mim.spice",
        "puts stdout MIM-DONE",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def extract(side, strip, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MimRunError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise MimRunError(f"Magic startup file {rcfile} does not exist")
    if shutil.which("magic") is None:
        raise MimRunError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mim.tcl").write_text(tcl(side, strip))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "mim.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if "MIM-DONE" not in done.stdout or not (folder / "mim.spice").is_file():
        raise MimRunError(f"Magic did not extract the square; see {folder / 'magic.log'}")
    return (folder / "mim.spice").read_text()


# ----------------------------------------------------------------------------
# Reading the netlist
# ----------------------------------------------------------------------------

def value_f(text):
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
    number = text.lower()
    if number[-1] in scale:
        return float(number[:-1]) * scale[number[-1]]
    return float(number)


def plate_capacitances(netlist):
    """{'device': kit value, 'between': parasitic between the plates, 'top', 'bottom': to other nets}, in F."""
    devices = [match for match in map(DEVICE.match, netlist.splitlines()) if match]
    if len(devices) != 1:
        raise MimRunError(f"the netlist holds {len(devices)} MIM devices, not one")
    top, bottom, parameters = devices[0][1], devices[0][2], devices[0][3]
    sizes = dict(re.findall(r"(\w+)=(\S+)", parameters))
    try:
        width, length = float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise MimRunError(f"the MIM device has no w and l: {parameters!r}") from None
    result = {"device": CAPACITANCE_PER_UM2 * (width + EDGE_UM) * (length + EDGE_UM),
              "between": 0.0, "top": 0.0, "bottom": 0.0}
    for line in netlist.splitlines():
        match = CAPACITOR.match(line)
        if not match:
            continue
        nets, value = {match[1], match[2]}, value_f(match[3])
        if nets == {top, bottom}:
            result["between"] += value
        elif top in nets:
            result["top"] += value
        elif bottom in nets:
            result["bottom"] += value
    return result


def hand_overlap(side, strip):
    """Metal4 over metal3 inside the outline from the technology file's terms, in F.

    The top plate's metal4 covers the contact strip (the whole square when
    strip is 0). Its area and the length of its edges that lie over the
    bottom plate are taken from the drawn shapes.
    """
    cap = MimCap(side, side, strip=strip)
    metal = cap.contact.grow(0.005)
    area = metal.width * metal.height
    edges = 2 * (metal.width + metal.height)
    return (OVERLAP_AF_PER_UM2 * area + SIDE_OVERLAP_AF_PER_UM * edges) * 1e-18


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract one MIM square with full and strip metal4.")
    parser.add_argument("--side", type=float, default=9.63, help="square side in um")
    parser.add_argument("--strip", type=float, default=0.8, help="width of the narrow metal4 strip in um")
    parser.add_argument("--folder", type=Path, default=None, help="run folder (default: a temporary one)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(tempfile.mkdtemp(prefix="mim_"))
    try:
        for label, strip in (("full", 0.0), ("strip", arguments.strip)):
            figures = plate_capacitances(extract(arguments.side, strip, folder / label))
            print(f"{label}_device_ff = {figures['device'] * 1e15:.3f}")
            print(f"{label}_between_ff = {figures['between'] * 1e15:.3f}")
            print(f"{label}_top_ff = {figures['top'] * 1e15:.3f}")
            print(f"{label}_bottom_ff = {figures['bottom'] * 1e15:.3f}")
            print(f"{label}_hand_ff = {hand_overlap(arguments.side, strip) * 1e15:.3f}")
    except MimRunError as error:
        print(f"isolated_mim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
