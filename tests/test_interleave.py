# ----------------------------------------------------------------------------
# test_interleave.py : short multi-finger gates with interleaved contacts
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa import layout
from umbis.blocks.csa.devices import Transistor, load_sizing
from umbis.checks import LAYERS, one_top_cell, read_gds
from umbis.floorplan import Gate, LayoutError, MosPart, mirror, two_sided, write_views
from umbis.magic import MIN_INTERLEAVE_L, Canvas, Mos

NFET = "sky130_fd_pr__nfet_01v8_lvt"
SIZING = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"
SHORT = PROJECT_ROOT / "tests" / "cases" / "sizing_short_cascode.json"


def region(layout_, top, name):
    return db.Region(top.begin_shapes_rec(layout_.layer(*LAYERS[name]))).merged()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """A four-finger 1.5/0.15 um nfet drawn like ncasc, at the origin and without a ring."""
    part = two_sided("xshort", Transistor("ncasc", NFET, 1.5, 0.15, 4, 1), "drain", "gate", "source",
                     True, False, "top")
    canvas = Canvas()
    part.draw(canvas, 0.0, 0.0, None)
    out = tmp_path_factory.mktemp("short")
    write_views("short", canvas, out)
    gds = read_gds(out / "short.gds")
    return part, gds, one_top_cell(gds, out / "short.gds")


# ----------------------------------------------------------------------------
# Device model
# ----------------------------------------------------------------------------

def test_contacts_alternate_from_the_bottom():
    mos = Mos(NFET, 1.5, 0.15, 8, topc=True, botc=False)
    assert mos.interleaved
    assert [mos.contact_sides(k) for k in range(8)] == [("bottom",), ("top",)] * 4
    assert mos.params()["topc"] == 1 and mos.params()["botc"] == 1
    assert mos.diff_y == pytest.approx(0.0)


def test_just_under_the_limit_is_interleaved():
    mos = Mos(NFET, 1.0, MIN_INTERLEAVE_L - 0.005, 2, topc=True, botc=False)
    assert mos.interleaved
    assert mos.contact_sides(0) == ("bottom",)


def test_at_the_limit_is_drawn_as_before():
    mos = Mos(NFET, 1.0, MIN_INTERLEAVE_L, 2, topc=True, botc=False)
    assert not mos.interleaved
    assert mos.contact_sides(0) == mos.contact_sides(1) == ("top",)
    assert mos.params()["botc"] == 0
    assert mos.pitch == pytest.approx(0.55)


def test_one_short_finger_is_not_interleaved():
    assert not Mos(NFET, 1.0, 0.15, 1).interleaved


def test_stretched_pitch_is_on_the_grid():
    assert Mos(NFET, 1.5, 0.15, 4).pitch == pytest.approx(0.48)


@pytest.mark.parametrize("fingers", [0, -2, 2.5, True])
def test_bad_finger_count_is_refused(fingers):
    with pytest.raises(ValueError, match="fingers"):
        Mos(NFET, 1.0, 0.15, fingers)


def test_narrow_finger_is_refused():
    with pytest.raises(ValueError, match="below 0.42 um"):
        Mos(NFET, 0.415, 0.15, 2)


def test_finger_outside_the_device_is_refused():
    with pytest.raises(ValueError, match="no finger 4"):
        Mos(NFET, 1.0, 0.15, 4).contact_sides(4)


# ----------------------------------------------------------------------------
# Drawn by the generator
# ----------------------------------------------------------------------------

def test_generator_alternates_the_poly_contacts(drawn):
    part, gds, top = drawn
    mos = part.mos
    contacts = region(gds, top, "licon") & region(gds, top, "poly")
    found = sorted((box.center().x * gds.dbu, box.center().y * gds.dbu)
                   for box in (polygon.bbox() for polygon in contacts.each()))
    assert len(found) == mos.nf
    for (x, y), finger, index in zip(found, mos.fingers, range(mos.nf)):
        side = mos.contact_sides(index)[0]
        assert x == pytest.approx(finger, abs=0.005)
        assert y == pytest.approx(mos.gate_y(side), abs=0.005)


def test_diffusion_matches_the_model(drawn):
    part, gds, top = drawn
    box = region(gds, top, "diff").bbox()
    model = part.mos.diffusion
    assert [box.left * gds.dbu, box.bottom * gds.dbu, box.right * gds.dbu, box.top * gds.dbu] == pytest.approx(
        [model.x0, model.y0, model.x1, model.y1], abs=1e-6)


def test_one_m1_shape_joins_every_gate_contact(drawn):
    part, gds, top = drawn
    metal = region(gds, top, "met1")
    gates = metal.interacting(region(gds, top, "licon") & region(gds, top, "poly"))
    assert gates.count() == 1
    assert gates.interacting(region(gds, top, "licon") & region(gds, top, "diff")).is_empty()


def test_rail_tie_lies_inside_the_extent(drawn):
    part, gds, top = drawn
    metal = region(gds, top, "met1").bbox()
    assert metal.left * gds.dbu >= part.extent.x0 - 1e-6
    assert part.extent.x0 < part.mos.core.x0


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def test_strapped_mirror_is_refused():
    with pytest.raises(LayoutError, match="strapped"):
        mirror("xsink", Transistor("fold_sink", NFET, 1.5, 0.15, 2, 1), "drain", "gate", "VSS", "strap_down")


def test_two_gate_nets_are_refused():
    mos = Mos(NFET, 1.5, 0.15, 2)
    with pytest.raises(LayoutError, match="one gate net"):
        MosPart("xsplit", mos, ["a", "b", "c"], ["up", "down", "up"],
                [Gate(0, 0, "g1", "top", ("column", 1)), Gate(1, 1, "g2", "bottom", ("column", 1))])


def test_short_mirror_role_is_refused(tmp_path):
    data = json.loads(SIZING.read_text())
    data["devices"]["fold_sink"]["l"] = 0.15
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(LayoutError, match="fold_sink: L = 0.15 um needs interleaved"):
        layout.floorplan_devices(load_sizing(path))


def test_short_cascodes_reach_the_layout():
    canvas, _ = layout.smallest(load_sizing(SHORT))
    tcl = "\n".join(canvas.lines)
    assert tcl.count(f"sky130::{NFET} w 1.5 l 0.15 nf 8 m 1 guard 0 topc 1 botc 1 ") == 2
    assert tcl.count("sky130::sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 4 ") == 2
