# ----------------------------------------------------------------------------
# test_errors.py : bad output paths, worker counts and failed runs
# ----------------------------------------------------------------------------

import errno
import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from umbis import PROJECT_ROOT, UmbisError, cli
from umbis.blocks.csa import crossings, layout, schematic
from umbis.blocks.csa.crossings import CROSSINGS, run_crossings

CASE = Path(__file__).parent / "cases" / "csa_sizing.json"
NETLIST = Path(__file__).parent / "cases" / "ideal_csa.spice"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
VIEWS = ("csa.gds", "csa.mag", "csa.lef", "csa.tcl")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def refused(capsys, command, path, *arguments):
    """Runs umbis in this process and checks for one error line that names path."""
    assert cli.main([command, *map(str, arguments)]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"umbis {command}: error: ")
    assert str(path) in lines[0]
    return lines[0]


def plain_file(tmp_path):
    path = tmp_path / "plain"
    path.write_text("not a folder\n")
    return path


def layout_files(folder):
    return sorted(path.name for path in folder.iterdir()
                  if path.name in VIEWS + ("magic.log",) or path.suffix == ".mag")


# ----------------------------------------------------------------------------
# Output paths
# ----------------------------------------------------------------------------

def test_schematic_out_under_a_file(tmp_path, capsys):
    out = plain_file(tmp_path) / "csa.spice"
    refused(capsys, "schematic", out, "--sizing", CASE, "--out", out)


def test_schematic_out_is_a_folder(tmp_path, capsys):
    refused(capsys, "schematic", tmp_path, "--sizing", CASE, "--out", tmp_path)
    assert tmp_path.is_dir()


def test_schematic_out_in_a_read_only_folder(tmp_path):
    # Root writes through a folder's mode bits, so the folder is mounted
    # read-only in a mount namespace of its own. A failed mount exits 97.
    folder = tmp_path / "read_only"
    folder.mkdir()
    out = folder / "csa.spice"
    script = (f'mount --bind -o ro "{folder}" "{folder}" || exit 97\n'
              f'exec "{sys.executable}" -m umbis.cli schematic --sizing "{CASE}" --out "{out}"\n')
    run = subprocess.run(["unshare", "--mount", "--propagation", "private", "sh", "-c", script],
                         cwd=PROJECT_ROOT, capture_output=True, text=True)
    assert run.returncode != 97, f"the read-only mount failed: {run.stderr}"
    assert run.returncode == 1, run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, lines
    assert lines[0] == f"umbis schematic: error: cannot write --out {out}, because {folder} is not writable"
    assert run.stdout == ""
    assert list(folder.iterdir()) == []


def test_schematic_failed_write_reports_through_a_failed_clean_up(tmp_path, monkeypatch):
    def read_only(*_, **__):
        raise OSError(errno.EROFS, "Read-only file system")

    monkeypatch.setattr(Path, "write_text", read_only)
    monkeypatch.setattr(Path, "unlink", read_only)
    with pytest.raises(UmbisError, match="Read-only file system"):
        schematic.write_schematic(CASE, tmp_path / "csa.spice")
    monkeypatch.undo()
    assert list(tmp_path.iterdir()) == []


def test_atomic_write_reports_through_a_failed_clean_up(tmp_path, monkeypatch):
    from umbis import write_text_atomically

    def read_only(*_, **__):
        raise OSError(errno.EROFS, "Read-only file system")

    monkeypatch.setattr(Path, "write_text", read_only)
    monkeypatch.setattr(Path, "unlink", read_only)
    with pytest.raises(UmbisError, match="Read-only file system"):
        write_text_atomically(tmp_path / "report.md", "text\n")
    monkeypatch.undo()
    assert list(tmp_path.iterdir()) == []


def test_layout_out_dir_is_a_file(tmp_path, capsys):
    out = plain_file(tmp_path)
    refused(capsys, "layout", out, "--sizing", CASE, "--out-dir", out)
    assert out.read_text() == "not a folder\n"


def test_crossings_out_under_a_file(tmp_path, capsys):
    out = plain_file(tmp_path) / "crossings.md"
    refused(capsys, "crossings", out, "--netlist", NETLIST, "--out", out)


def test_lut_out_dir_is_a_file(tmp_path, capsys):
    out = plain_file(tmp_path)
    refused(capsys, "lut", out, "--slice", "--device", NFET, "--corner", "tt", "--out-dir", out)


def test_hand_out_is_a_folder(tmp_path, capsys):
    refused(capsys, "hand", tmp_path, "--netlist", NETLIST, "--sizing", CASE, "--out", tmp_path)


# ----------------------------------------------------------------------------
# Worker counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("workers", [0, -1])
def test_crossings_refuses_workers(workers, capsys):
    line = refused(capsys, "crossings", "--workers", "--netlist", NETLIST, "--workers", workers)
    assert f"not {workers}" in line
    with pytest.raises(UmbisError, match="at least 1"):
        run_crossings(NETLIST, workers=workers)


# ----------------------------------------------------------------------------
# Failed layout runs
# ----------------------------------------------------------------------------

def test_failed_layout_leaves_no_views(tmp_path, capsys, monkeypatch):
    out = tmp_path / "csa"
    layout.write_layout(CASE, out)
    assert set(VIEWS) <= set(layout_files(out))

    # Every move past the second fails, as on a full disk
    real_move = shutil.move
    calls = []

    def failing_move(source, target):
        calls.append(target)
        if len(calls) > 2:
            raise OSError(errno.ENOSPC, "No space left on device")
        return real_move(source, target)

    monkeypatch.setattr(shutil, "move", failing_move)
    with pytest.raises(layout.LayoutError, match="cannot move the views"):
        layout.write_layout(CASE, out)
    monkeypatch.undo()
    assert len(calls) == 3
    assert layout_files(out) == []
    assert not list(tmp_path.glob(".csa-*"))

    layout.write_layout(CASE, out)
    data = json.loads(CASE.read_text())
    data["reset_resistor"] = None
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(data))
    line = refused(capsys, "layout", "reset resistor", "--sizing", sizing, "--out-dir", out)
    assert "floorplan" in line
    assert layout_files(out) == []


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_failed_crossing_keeps_its_folder_under_the_given_one(tmp_path, monkeypatch):
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(scratch))
    broken = tmp_path / "broken.spice"
    broken.write_text("* no csa subcircuit here\n")

    runs = tmp_path / "runs"
    corner = CROSSINGS[0]
    with pytest.raises(UmbisError, match="a crossing run failed"):
        run_crossings(broken, [corner], workers=1, folder=runs)
    assert (runs / corner.name / "supply" / "run.log").is_file()
    assert list(scratch.iterdir()) == []


def test_crossings_command_runs_under_build(monkeypatch, capsys):
    folders = []

    def stop(netlist, workers=None, folder=None, corners=None, samples=0):
        folders.append(Path(folder))
        raise UmbisError("stopped here")

    monkeypatch.setattr(crossings, "run_crossings", stop)
    refused(capsys, "crossings", "stopped here", "--netlist", NETLIST)
    assert folders == [Path("build") / "crossings"]
    assert crossings.RUNS.parent.name == "build"
