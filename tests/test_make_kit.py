# ----------------------------------------------------------------------------
# test_make_kit.py : make stops at once without the kit
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from umbis import PROJECT_ROOT

KIT_GOALS = ["csa", "check", "lut", "size", "predict", "predictions", "layout", "area", "hand", "datasheet",
             "model-compare", "build/csa/csa.gds", "build/csa/hand_analysis.rst"]

# What the hand target reads, so that make -n can plan it in a copy
HAND_INPUTS = ["requirements.txt", "pyproject.toml", "blocks/csa/sizing.json", "blocks/csa/spec.toml",
               "benches/csa/openloop.sp", "benches/csa/noise.sp"]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def copy(tmp_path, files=("Makefile",)):
    folder = tmp_path / "project"
    for name in files:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PROJECT_ROOT / name, folder / name)
    return folder


def make(folder, pdk_root, *arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    environment.pop("PDK_ROOT", None)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)


def stopped(run, folder, message):
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, lines
    assert message in lines[0]
    assert run.stdout == ""
    assert sorted(path.name for path in folder.iterdir()) == ["Makefile"]


# ----------------------------------------------------------------------------
# Kit goals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("goal", KIT_GOALS)
def test_goal_stops_without_pdk_root(tmp_path, goal):
    folder = copy(tmp_path)
    stopped(make(folder, None, goal), folder, "PDK_ROOT is not set")


def test_empty_pdk_root_stops(tmp_path):
    folder = copy(tmp_path)
    stopped(make(folder, "", "csa"), folder, "PDK_ROOT is not set")


@pytest.mark.parametrize("goal", ["csa", "check"])
def test_pdk_root_without_the_kit_stops(tmp_path, goal):
    folder = copy(tmp_path)
    kit = tmp_path / "pdk"
    (kit / "nokit").mkdir(parents=True)
    stopped(make(folder, kit, goal), folder, f"PDK_ROOT is {kit}, which holds no sky130A")


def test_kit_goal_after_another_goal_stops(tmp_path):
    folder = copy(tmp_path)
    stopped(make(folder, None, "schematic", "csa"), folder, "PDK_ROOT is not set")


# ----------------------------------------------------------------------------
# Goals without the kit, and a kit that is there
# ----------------------------------------------------------------------------

def test_clean_runs_without_pdk_root(tmp_path):
    folder = copy(tmp_path)
    (folder / "build").mkdir()
    run = make(folder, None, "clean")
    assert run.returncode == 0, run.stderr
    assert not (folder / "build").exists()


def test_hand_is_planned_with_a_kit(tmp_path):
    folder = copy(tmp_path, ["Makefile", *HAND_INPUTS])
    kit = tmp_path / "pdk"
    (kit / "sky130A").mkdir(parents=True)
    run = make(folder, kit, "-n", "hand")
    assert run.returncode == 0, run.stderr
    assert "umbis hand --netlist build/csa/csa.spice" in run.stdout
    assert not (folder / ".venv").exists()
