# ----------------------------------------------------------------------------
# test_layout.py : CSA floorplan and Magic writer
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from umbis import PROJECT_ROOT, UmbisError, floorplan
from umbis.blocks.csa import devices, layout
from umbis.blocks.csa.devices import SizingError
from umbis.blocks.csa.layout import PINS, PROBED, LayoutError, write_layout
from umbis.magic import Box, Canvas, Mos, area_um2

SIZING = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("csa") / "csa"
    area = write_layout(SIZING, out)
    return out, area


def edited(tmp_path, change):
    data = json.loads(SIZING.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def gds_bbox(path: Path) -> Box:
    """Bounding box of the top cell, read with KLayout's Python module."""
    code = ("import sys, klayout.db as db\n"
            "layout = db.Layout(); layout.read(sys.argv[1])\n"
            "box = layout.top_cell().dbbox()\n"
            "print(box.left, box.bottom, box.right, box.top)\n")
    try:
        import klayout.db  # noqa: F401
        python = sys.executable
    except ImportError:
        python = os.environ.get("PYTHON_EXE")
        assert python, "neither this Python nor $PYTHON_EXE has the klayout module"
    run = subprocess.run([python, "-c", code, str(path)], capture_output=True, text=True, check=True)
    return Box(*map(float, run.stdout.split()))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_sizing_file_fails(tmp_path):
    out = tmp_path / "csa"
    with pytest.raises(SizingError, match="does not exist"):
        write_layout(tmp_path / "absent.json", out)
    assert not out.exists()


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"block": "csa", "devices": ')
    with pytest.raises(SizingError, match="not valid JSON"):
        write_layout(path, tmp_path / "csa")


def test_unknown_key_fails(tmp_path):
    path = edited(tmp_path, lambda data: data["devices"]["tail"].update(mult=2))
    with pytest.raises(SizingError, match="unknown key mult"):
        write_layout(path, tmp_path / "csa")


def test_missing_device_fails(tmp_path):
    path = edited(tmp_path, lambda data: data["devices"].pop("follower"))
    with pytest.raises(SizingError, match="device role follower missing"):
        write_layout(path, tmp_path / "csa")
    assert not (tmp_path / "csa").exists()


def test_wrong_model_fails(tmp_path):
    path = edited(tmp_path, lambda data: data["devices"]["pair"].update(model="nokit__pfet"))
    with pytest.raises(SizingError, match="nokit__pfet"):
        write_layout(path, tmp_path / "csa")


def test_negative_size_fails(tmp_path):
    path = edited(tmp_path, lambda data: data["devices"]["ncasc"].update(w=-1.0))
    with pytest.raises(SizingError, match="positive"):
        write_layout(path, tmp_path / "csa")


def test_model_without_floorplan_fails(tmp_path):
    path = edited(tmp_path, lambda data: data["devices"]["follower"].update(model="sky130_fd_pr__nfet_01v8_lvt"))
    with pytest.raises(LayoutError, match="draws follower as"):
        write_layout(path, tmp_path / "csa")
    assert not (tmp_path / "csa").exists()


def test_missing_reset_resistor_fails(tmp_path):
    path = edited(tmp_path, lambda data: data.update(reset_resistor=None))
    with pytest.raises(LayoutError, match="needs a reset resistor"):
        write_layout(path, tmp_path / "csa")


def test_other_resistor_model_fails(tmp_path):
    path = edited(tmp_path, lambda data: data["reset_resistor"].update(model="sky130_fd_pr__res_xhigh_po_0p69",
                                                                          w=0.69))
    with pytest.raises(LayoutError, match="no floorplan"):
        write_layout(path, tmp_path / "csa")


def test_layout_errors_are_umbis_errors():
    assert issubclass(LayoutError, UmbisError)


def test_command_line_reports_error(tmp_path):
    out = tmp_path / "csa"
    run = subprocess.run([sys.executable, "-m", "umbis.blocks.csa.layout", str(tmp_path / "absent.json"), str(out)],
                         capture_output=True, text=True, cwd=PROJECT_ROOT)
    assert run.returncode != 0
    assert "does not exist" in run.stderr
    assert not out.exists()


# ----------------------------------------------------------------------------
# Sizing reader shared with the schematic
# ----------------------------------------------------------------------------

def test_layout_reads_sizing_through_devices():
    assert layout.load_sizing is devices.load_sizing


def test_changed_devices_reach_the_layout(monkeypatch):
    original = devices._transistor

    def short_cascode(role, entry, where):
        device = original(role, entry, where)
        return replace(device, l=0.35) if role == "ncasc" else device

    monkeypatch.setattr(devices, "_transistor", short_cascode)
    sizing = layout.load_sizing(SIZING)
    ncasc = next(device for device in sizing.transistors if device.role == "ncasc")
    canvas, _ = layout.smallest(sizing)
    tcl = "\n".join(canvas.lines)
    assert tcl.count(f"sky130::sky130_fd_pr__nfet_01v8_lvt w {ncasc.w:g} l 0.35 ") == 2


# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------

def test_finger_pitch_follows_length():
    short = Mos("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.5, 4)
    long = Mos("sky130_fd_pr__nfet_01v8_lvt", 1.0, 2.0, 4)
    assert short.pitch == pytest.approx(0.79)
    assert long.pitch == pytest.approx(2.29)
    assert long.columns[-1] - long.columns[0] == pytest.approx(4 * 2.29)


def test_unknown_model_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        Mos("nokit_nfet", 1.0, 1.0, 1)


# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------

def test_tracks_keep_facing_stubs_apart():
    below = [layout.Pin("a", 1.0, 0.0, True)]
    above = [layout.Pin("b", 1.1, 5.0, False)]
    assert layout.order_tracks(below, above) == ["a", "b"]
    assert layout.order_tracks([layout.Pin("b", 1.0, 0.0, True)], [layout.Pin("a", 1.1, 5.0, False)]) == ["b", "a"]


def test_crossing_stubs_are_refused():
    below = [layout.Pin("a", 1.0, 0.0, True), layout.Pin("b", 3.0, 0.0, True)]
    above = [layout.Pin("b", 1.1, 5.0, False), layout.Pin("a", 3.1, 5.0, False)]
    with pytest.raises(LayoutError, match="cross"):
        layout.order_tracks(below, above)


def test_in_track_is_shielded_by_vss():
    below = [layout.Pin("vbp2", 1.0, 0.0, True), layout.Pin("IN", 3.0, 0.0, True)]
    above = [layout.Pin("IN", 5.0, 5.0, False)]
    assert layout.order_tracks(below, above)[-2:] == ["VSS", "IN"]
    assert "VSS" not in layout.order_tracks([layout.Pin("vbp2", 1.0, 0.0, True)], [])


def packed(below, above):
    channel = floorplan.Channel(below, above, layout.order_tracks(below, above))
    channel.pack(layout.NETS, {}, set())
    return channel.tracks


def test_trunks_apart_in_x_share_a_track():
    below = [layout.Pin("a", 1.0, 0.0, True), layout.Pin("b", 9.0, 0.0, True)]
    above = [layout.Pin("a", 2.0, 5.0, False), layout.Pin("b", 10.0, 5.0, False)]
    assert packed(below, above) == {"a": 0, "b": 0}


def test_overlapping_trunks_keep_their_order():
    below = [layout.Pin("a", 1.0, 0.0, True), layout.Pin("b", 3.0, 0.0, True)]
    above = [layout.Pin("b", 1.1, 5.0, False), layout.Pin("a", 4.0, 5.0, False)]
    assert packed(below, above) == {"a": 0, "b": 1}


def test_shield_and_in_keep_tracks_of_their_own():
    below = [layout.Pin("vbp2", 1.0, 0.0, True), layout.Pin("IN", 9.0, 0.0, True)]
    above = [layout.Pin("IN", 12.0, 5.0, False)]
    assert packed(below, above) == {"vbp2": 0, "VSS": 1, "IN": 2}


# ----------------------------------------------------------------------------
# Nets kept away from IN
# ----------------------------------------------------------------------------

def committed_devices():
    return layout.floorplan_devices(layout.load_sizing(SIZING))


def test_reset_switch_sends_rst_away_from_in():
    pins = layout._switch(committed_devices()["reset_switch"]).draw(Canvas(), 0.0, 0.0, None)
    found = {pin.net: pin for pin in pins}
    assert found["IN"].up and not found["RST"].up and not found["rst_mid"].up
    assert abs(found["RST"].x - found["IN"].x) >= 0.7
    assert abs(found["RST"].x - found["rst_mid"].x) >= 1.0


def test_only_in_leaves_the_pair_upwards():
    pins = layout._pair(committed_devices()["pair"]).draw(Canvas(), 0.0, 0.0, None)
    assert {pin.net for pin in pins if pin.up} == {"IN"}
    assert {pin.net for pin in pins if not pin.up} == {"tail", "fold_out", "fold_ref", "VREF"}


# ----------------------------------------------------------------------------
# Written views
# ----------------------------------------------------------------------------

def test_views_are_written(built):
    out, _ = built
    for suffix in ("tcl", "mag", "gds", "lef"):
        assert (out / f"csa.{suffix}").stat().st_size > 0


def test_every_pin_and_core_out_is_labelled(built):
    out, _ = built
    tcl = (out / "csa.tcl").read_text()
    labels = re.findall(r"label (\S+) FreeSans \S+ 0 0 0 c (\S+)\n(?:\s*port make (\d+))?", tcl)
    found = {name: (layer, port) for name, layer, port in labels}
    for number, pin in enumerate(PINS, start=1):
        assert pin in found, f"no label for {pin}"
        assert found[pin][0] in ("m1", "m2", "m3"), f"{pin} is not labelled on metal"
        assert found[pin][1] == str(number), f"{pin} is not port {number}"
    for net in PROBED:
        assert net in found and found[net][0] in ("m1", "m2", "m3")
        assert found[net][1] == "", f"{net} must stay a label, not a port"


def test_every_device_comes_from_the_generators(built):
    out, _ = built
    tcl = (out / "csa.tcl").read_text()
    assert tcl.count("magic::gencell_makecell sky130::") == tcl.count("getcell $cell")
    for model in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "cap_mim_m3_1", "res_xhigh_po_0p35"):
        assert f"sky130::sky130_fd_pr__{model} " in tcl


def test_area_equals_gds_bounding_box(built):
    out, area = built
    box = gds_bbox(out / "csa.gds")
    assert area == pytest.approx(area_um2(box), abs=0.01)
    assert area <= 12000.0


def test_doubled_area_changes_the_report(tmp_path, built):
    _, area = built
    path = edited(tmp_path, lambda data: data["caps"]["cc"].update(w=20.0, l=20.0))
    bigger = write_layout(path, tmp_path / "csa")
    assert bigger > area
    assert bigger == pytest.approx(area_um2(gds_bbox(tmp_path / "csa" / "csa.gds")), abs=0.01)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        write_layout(SIZING, tmp_path / "csa")
    assert not (tmp_path / "csa").exists()


# ----------------------------------------------------------------------------
# Floorplan area without Magic
# ----------------------------------------------------------------------------

SCANNED = [SIZING, PROJECT_ROOT / "tests" / "cases" / "sizing_wide.json",
           PROJECT_ROOT / "tests" / "cases" / "sizing_fingers.json"]


def full_scan(sizing):
    """Every band width drawn in full on its own, the least bounding box kept."""
    best = None
    for step in range(200):
        try:
            canvas, outline = layout.draw(sizing, 20.0 + step)
        except LayoutError:
            continue
        if best is None or area_um2(outline) < area_um2(best[1]) - 1e-6:
            best = (canvas, outline, 20.0 + step)
    return best


@pytest.mark.parametrize("path", SCANNED, ids=lambda path: path.stem)
def test_smallest_matches_the_full_scan(path):
    sizing = layout.load_sizing(path)
    canvas, outline, width = full_scan(sizing)
    fast_canvas, fast_outline = layout.smallest(sizing)
    assert fast_outline == outline
    assert fast_canvas.lines == canvas.lines
    assert layout.floorplan_area(sizing) == (area_um2(outline), width)


def test_scanned_sizings_differ():
    outlines = {layout.smallest(layout.load_sizing(path))[1] for path in SCANNED}
    assert len(outlines) == len(SCANNED)


def test_floorplan_area_builds_no_tcl(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("Tcl text was built")

    for method in ("paint", "device", "label"):
        monkeypatch.setattr(Canvas, method, refuse)
    area, width = layout.floorplan_area(layout.load_sizing(SIZING))
    assert area > 0 and width >= 20.0


def test_floorplan_area_equals_gds_bounding_box(built):
    out, area = built
    assert layout.floorplan_area(layout.load_sizing(SIZING))[0] == area
    assert area == pytest.approx(area_um2(gds_bbox(out / "csa.gds")), abs=0.01)


@pytest.mark.parametrize("path", SCANNED, ids=lambda path: path.stem)
def test_area_breakdown_adds_up(path):
    sizing = layout.load_sizing(path)
    parts = layout.area_breakdown(sizing)
    assert tuple(parts) == layout.AREA_PARTS
    assert sum(parts.values()) == pytest.approx(layout.floorplan_area(sizing)[0], abs=1e-6)


def test_area_breakdown_parts_are_positive(summary):
    parts = layout.area_breakdown(layout.load_sizing(SIZING))
    summary.append("csa area (um2): " + ", ".join(f"{name} {value:.1f}" for name, value in parts.items()))
    for name, value in parts.items():
        assert value > 0, f"{name} takes {value} um2"


def test_doubled_cf_raises_the_capacitor_part():
    sizing = layout.load_sizing(SIZING)
    side = round(sizing.cf.w * 2 ** 0.5, 2)
    bigger = replace(sizing, cf=replace(sizing.cf, w=side, l=side))
    rise = layout.area_breakdown(bigger)["capacitors"] - layout.area_breakdown(sizing)["capacitors"]

    # Cf is drawn as two squares (Cf1 and Cf2), each with the generator's margins around it
    added = 2 * (side * side - sizing.cf.w * sizing.cf.l)
    assert rise == pytest.approx(added, rel=0.15)
