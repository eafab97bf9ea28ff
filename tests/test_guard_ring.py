# ----------------------------------------------------------------------------
# test_guard_ring.py : input pair's own n-tap guard ring
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
import sysconfig

import klayout.db as db
import pytest

from umbis import PROJECT_ROOT, cli
from umbis.checks import CONTACT_GAP, LAYERS, CheckError, guard_ring
from umbis.blocks.csa.layout import write_layout
from umbis.magic import RING_WIDTH

SIZING = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"
PATCH  = PROJECT_ROOT / "tests" / "faults" / "no_guard_ring.patch"

# One step of the kit's manufacturing grid (um)
STEP = 0.005

# Each side of the pair has as many gate fingers as the sizing gives the pair
PAIR_FINGERS = json.loads((PROJECT_ROOT / "blocks" / "csa" / "sizing.json").read_text())["devices"]["pair"]["nf"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("csa") / "csa"
    write_layout(SIZING, out)
    return out / "csa.gds"


@pytest.fixture(scope="module")
def report(built):
    return guard_ring(built)


# ----------------------------------------------------------------------------
# Editing a copy of the GDS
# ----------------------------------------------------------------------------

def edited(gds, folder, change):
    """A flattened copy of the csa cell with change(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("csa")
    top.flatten(-1, True)
    change(layout, top)
    path = folder / "edited.gds"
    layout.write(str(path))
    return path


def box(layout, *corners):
    return db.Box(*(round(value / layout.dbu) for value in corners))


def shapes(layout, top, layer):
    return top.shapes(layout.layer(*LAYERS[layer]))


def cut(layout, top, layer, area):
    left = db.Region(shapes(layout, top, layer)) - db.Region(area)
    shapes(layout, top, layer).clear()
    shapes(layout, top, layer).insert(left)


def paint(layout, top, layer, area):
    shapes(layout, top, layer).insert(area)


def open_contacts(layout, top, layer, ring, gap):
    """Cuts contacts from the ring's bottom side so that two pieces stand exactly gap um apart."""
    x0, y0, x1, _ = ring
    side = box(layout, x0, y0, x1, y0 + RING_WIDTH)
    cuts = sorted((db.Region(shapes(layout, top, layer)) & db.Region(side)).each(), key=lambda piece: piece.bbox().left)
    step = round(gap / layout.dbu)
    middle = cuts[len(cuts) // 2].bbox()
    for shift in range(middle.width()):
        start = middle.right - shift
        end = start + step
        if any(piece.bbox().left <= end < piece.bbox().right for piece in cuts):
            cut(layout, top, layer, db.Box(start, side.bottom, end, side.top))
            return
    raise AssertionError(f"no cut of {gap} um ends inside a {layer} contact")


# ----------------------------------------------------------------------------
# A small pair drawn from scratch
# ----------------------------------------------------------------------------

def frame(layout, top, layer, outer, width):
    x0, y0, x1, y1 = outer
    for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        paint(layout, top, layer, box(layout, *side))


def ring_contacts(layout, top, layer, outer):
    x0, y0, x1, y1 = outer
    middle = RING_WIDTH / 2
    for index in range(int((x1 - x0 - 0.6) / 0.34) + 1):
        x = x0 + 0.3 + index * 0.34
        for y in (y0 + middle, y1 - middle):
            paint(layout, top, layer, box(layout, x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    for index in range(int((y1 - y0 - 0.6) / 0.34) + 1):
        y = y0 + 0.3 + index * 0.34
        for x in (x0 + middle, x1 - middle):
            paint(layout, top, layer, box(layout, x - 0.085, y - 0.085, x + 0.085, y + 0.085))


def contact(layout, top, x, y):
    paint(layout, top, "licon", box(layout, x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    paint(layout, top, "li1", box(layout, x - 0.15, y - 0.15, x + 0.15, y + 0.15))


def synthetic(folder, gates, ringed):
    """PMOS at 4 um steps, each gated by the named net, with sources on a li1 tail bar.

    The n-tap ring is drawn round the devices whose indices are in ringed, and the
    tail bar runs into it, so that the ring is on the pair's source net.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("csa")
    left = 4 * min(ringed)
    right = 4 * max(ringed) + 2
    outer = (left - 1.03, -2.03, right + 1.03, 4.03)
    paint(layout, top, "nwell", box(layout, -3, -4, 4 * len(gates) + 2, 6))

    for index, net in enumerate(gates):
        x = 4 * index
        paint(layout, top, "diff", box(layout, x, 0, x + 2, 2))
        paint(layout, top, "psdm", box(layout, x - 0.125, -0.125, x + 2.125, 2.125))
        paint(layout, top, "poly", box(layout, x + 0.8, -0.3, x + 1.2, 2.6))
        paint(layout, top, "poly", box(layout, x + 0.7, 2.6, x + 1.3, 3.2))
        contact(layout, top, x + 1.0, 2.9)
        position = db.Vector(round((x + 1.0) / layout.dbu), round(2.9 / layout.dbu))
        top.shapes(layout.layer(67, 5)).insert(db.Text(net, db.Trans(position)))
        contact(layout, top, x + 0.3, 1.0)
        contact(layout, top, x + 1.7, 1.0)
        paint(layout, top, "li1", box(layout, x + 0.15, -1.5, x + 0.45, 1.15))
    paint(layout, top, "li1", box(layout, 0.15, -1.5, max(outer[2], 4 * len(gates) - 3.55), -1.2))

    hole = box(layout, outer[0] + RING_WIDTH, outer[1] + RING_WIDTH, outer[2] - RING_WIDTH, outer[3] - RING_WIDTH)
    for layer in ("tap", "nsdm"):
        ring = db.Region(box(layout, *outer)) - db.Region(hole)
        shapes(layout, top, layer).clear()
        shapes(layout, top, layer).insert(ring)
    for layer in ("li1", "met1"):
        frame(layout, top, layer, outer, RING_WIDTH)
    for layer in ("licon", "mcon"):
        ring_contacts(layout, top, layer, outer)
    path = folder / "synthetic.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Committed design
# ----------------------------------------------------------------------------

def test_committed_design_passes(report):
    fingers = PAIR_FINGERS
    assert report.gates == {"IN": fingers, "VREF": fingers}
    assert report.dummies == 2
    assert max(report.licon_reach, report.mcon_reach) <= CONTACT_GAP / 2
    assert "IN" not in report.body_net and "VSS" not in report.body_net


def test_command_line_prints_the_report(built, capsys):
    assert cli.main(["guard-ring", "--gds", str(built)]) == 0
    printed = capsys.readouterr().out
    assert f"{PAIR_FINGERS} gated by IN, {PAIR_FINGERS} gated by VREF" in printed
    assert "passes" in printed


def test_command_line_fails_on_a_missing_layout(tmp_path, capsys):
    assert cli.main(["guard-ring", "--gds", str(tmp_path / "absent.gds")]) == 1
    assert "does not exist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Breaks in the ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layers, message", [
    (("tap",), "no closed n-tap ring"),
    (("nsdm",), "no closed n-tap ring"),
    (("li1",), "li1 of the pair's guard ring"),
    (("met1",), "met1 of the pair's guard ring"),
    (("tap", "li1", "met1"), "no closed n-tap ring"),
])
def test_one_grid_step_gap_fails(built, report, tmp_path, layers, message):
    x0, y0, _, y1 = report.ring_um
    middle = round((y0 + y1) / 2, 3)

    def change(layout, top):
        for layer in layers:
            cut(layout, top, layer, box(layout, x0 - 0.1, middle, x0 + RING_WIDTH + 0.1, middle + STEP))

    with pytest.raises(CheckError, match=message):
        guard_ring(edited(built, tmp_path, change))


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_contact_gap_at_the_limit_passes(built, report, tmp_path, layer):
    path = edited(built, tmp_path, lambda layout, top: open_contacts(layout, top, layer, report.ring_um, CONTACT_GAP))
    found = guard_ring(path)
    assert getattr(found, f"{layer}_reach") == pytest.approx(CONTACT_GAP / 2, abs=0.0015)


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_contact_gap_past_the_limit_fails(built, report, tmp_path, layer):
    path = edited(built, tmp_path,
                  lambda layout, top: open_contacts(layout, top, layer, report.ring_um, CONTACT_GAP + STEP))
    with pytest.raises(CheckError, match=f"farther than {CONTACT_GAP / 2:g} um from any {layer}"):
        guard_ring(path)


# ----------------------------------------------------------------------------
# Ring on the wrong net
# ----------------------------------------------------------------------------

def tie_via(layout, top, ring):
    x0, y0 = ring[:2]
    area = box(layout, x0, y0, x0 + RING_WIDTH, y0 + RING_WIDTH)
    assert not (db.Region(shapes(layout, top, "via")) & db.Region(area)).is_empty(), "the ring's tie via moved"
    return area


def strap_to_vss(layout, top, ring):
    """met1 from the ring's left side to the cell's outer VSS ring, through an empty stretch."""
    x0, y0, _, y1 = ring
    middle = (y0 + y1) / 2
    paint(layout, top, "met1", box(layout, 0.25, middle - 0.15, x0 + 0.1, middle + 0.15))


def test_ring_shorted_to_vss_fails(built, report, tmp_path):
    path = edited(built, tmp_path, lambda layout, top: strap_to_vss(layout, top, report.ring_um))
    with pytest.raises(CheckError, match="body net is shorted to VSS"):
        guard_ring(path)


def test_ring_tied_to_vss_instead_of_tail_fails(built, report, tmp_path):
    def change(layout, top):
        cut(layout, top, "via", tie_via(layout, top, report.ring_um))
        strap_to_vss(layout, top, report.ring_um)

    with pytest.raises(CheckError, match="is on VSS, which is not the pair's common source"):
        guard_ring(edited(built, tmp_path, change))


def test_ring_without_its_tie_fails(built, report, tmp_path):
    path = edited(built, tmp_path, lambda layout, top: cut(layout, top, "via", tie_via(layout, top, report.ring_um)))
    with pytest.raises(CheckError, match="not the pair's common source"):
        guard_ring(path)


# ----------------------------------------------------------------------------
# What the ring holds
# ----------------------------------------------------------------------------

def test_synthetic_pair_in_one_ring_passes(tmp_path):
    found = guard_ring(synthetic(tmp_path, ["IN", "VREF"], [0, 1]))
    assert found.gates == {"IN": 1, "VREF": 1}


@pytest.mark.parametrize("ringed, outside", [([0], "VREF"), ([1], "IN")])
def test_ring_round_one_device_fails(tmp_path, ringed, outside):
    with pytest.raises(CheckError, match=f"only part of the input pair, with gates on {outside} outside"):
        guard_ring(synthetic(tmp_path, ["IN", "VREF"], ringed))


def test_other_transistor_inside_fails(tmp_path):
    with pytest.raises(CheckError, match="also holds a PMOS gated by RST"):
        guard_ring(synthetic(tmp_path, ["IN", "VREF", "RST"], [0, 1, 2]))


def test_layout_without_the_pair_fails(built, report, tmp_path):
    def change(layout, top):
        cut(layout, top, "poly", box(layout, *report.ring_um))

    with pytest.raises(CheckError, match="no PMOS gated by IN or VREF, so no input pair"):
        guard_ring(edited(built, tmp_path, change))


def test_unlabelled_vref_fails(built, tmp_path):
    def change(layout, top):
        for index in layout.layer_indexes():
            for text in list(top.shapes(index).each()):
                if text.is_text() and text.text_string == "VREF":
                    top.shapes(index).erase(text)

    with pytest.raises(CheckError, match="no PMOS gated by VREF"):
        guard_ring(edited(built, tmp_path, change))


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        guard_ring(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "csa.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled stream, not GDS records\n" * 8)
    with pytest.raises(CheckError, match="not a readable GDS"):
        guard_ring(path)


def test_truncated_gds_fails(built, tmp_path):
    path = tmp_path / "csa.gds"
    path.write_bytes(built.read_bytes()[: built.stat().st_size // 2])
    with pytest.raises(CheckError, match="not a readable GDS"):
        guard_ring(path)


def test_wrong_cell_fails(built):
    with pytest.raises(CheckError, match="has no cell amp"):
        guard_ring(built, cell="amp")


# ----------------------------------------------------------------------------
# Deliberate bug
# ----------------------------------------------------------------------------

def test_layout_without_the_pair_ring_fails(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    root = tmp_path / "faulty"
    for folder in ("umbis", "blocks"):
        shutil.copytree(PROJECT_ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(PATCH)], check=True, capture_output=True)

    # The copy runs without site processing, so that the editable install's
    # import hook cannot stand in for it. The venv's packages come in by path.
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(root), sysconfig.get_paths()["purelib"]]))
    run = subprocess.run(
        [sys.executable, "-S", "-c",
         "import sys, umbis; from umbis.cli import main; print(umbis.__file__); sys.exit(main(sys.argv[1:]))",
         "layout", "--sizing", "blocks/csa/sizing.json", "--out-dir", "out"],
        env=environment, cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[0] == str(root / "umbis" / "__init__.py")

    with pytest.raises(CheckError, match="no closed n-tap ring"):
        guard_ring(root / "out" / "csa.gds")
