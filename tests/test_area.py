# ----------------------------------------------------------------------------
# test_area.py : the tool's area against the GDS bounding box
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from umbis import PROJECT_ROOT
from umbis.checks import GRID_UM, CheckError, area_check
from umbis.cli import main

WIDTH, HEIGHT = 40.0, 25.5


def write_gds(path, boxes, cells=("csa",)):
    """A GDS whose cells hold the given boxes (um) on metal1, the first cell holding all."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    for name in cells:
        cell = layout.create_cell(name)
        for x0, y0, x1, y1 in boxes:
            cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


@pytest.fixture
def drawn(tmp_path):
    return write_gds(tmp_path / "csa.gds", [(0.0, 0.0, WIDTH, HEIGHT)])


def test_equal_outline_passes(drawn):
    found = area_check((WIDTH, HEIGHT), drawn)
    assert found.drawn_um2 == pytest.approx(WIDTH * HEIGHT)
    assert found.reported_um2 == pytest.approx(WIDTH * HEIGHT)


@pytest.mark.parametrize("reported", [(WIDTH + GRID_UM, HEIGHT), (WIDTH, HEIGHT + GRID_UM),
                                      (WIDTH - GRID_UM, HEIGHT), (WIDTH, HEIGHT - GRID_UM)],
                         ids=["wider", "taller", "narrower", "lower"])
def test_one_grid_step_off_fails(drawn, reported):
    with pytest.raises(CheckError, match="half a grid step"):
        area_check(reported, drawn)


def test_a_gds_one_step_larger_fails(tmp_path):
    larger = write_gds(tmp_path / "csa.gds", [(0.0, 0.0, WIDTH + GRID_UM, HEIGHT)])
    with pytest.raises(CheckError, match="in width"):
        area_check((WIDTH, HEIGHT), larger)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        area_check((WIDTH, HEIGHT), tmp_path / "none.gds")


def test_gds_with_no_top_cell_fails(tmp_path):
    empty = write_gds(tmp_path / "csa.gds", [], cells=())
    with pytest.raises(CheckError, match="0 top cells"):
        area_check((WIDTH, HEIGHT), empty)


def test_gds_with_two_top_cells_fails(tmp_path):
    two = write_gds(tmp_path / "csa.gds", [(0.0, 0.0, WIDTH, HEIGHT)], cells=("csa", "other"))
    with pytest.raises(CheckError, match="2 top cells"):
        area_check((WIDTH, HEIGHT), two)


def test_empty_top_cell_fails(tmp_path):
    empty = write_gds(tmp_path / "csa.gds", [])
    with pytest.raises(CheckError, match="draws nothing"):
        area_check((WIDTH, HEIGHT), empty)


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "csa.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(CheckError, match="not a readable GDS"):
        area_check((WIDTH, HEIGHT), garbled)


@pytest.mark.parametrize("reported", [(float("nan"), HEIGHT), (WIDTH, 0.0), ("40", HEIGHT)])
def test_bad_reported_outline_fails(drawn, reported):
    with pytest.raises(CheckError, match="not a positive number"):
        area_check(reported, drawn)


def test_committed_sizing_matches_its_layout(capsys):
    # make check builds build/csa/csa.gds before pytest; a missing one fails here
    assert main(["area", "--sizing", str(PROJECT_ROOT / "blocks" / "csa" / "sizing.json"),
                 "--gds", str(PROJECT_ROOT / "build" / "csa" / "csa.gds")]) == 0
    assert "the same to the 0.005 um grid" in capsys.readouterr().out
