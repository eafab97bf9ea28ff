# ----------------------------------------------------------------------------
# test_faults.py : the planted faults' patches
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tomllib

import pytest

from umbis import PROJECT_ROOT

FAULTS = PROJECT_ROOT / "tests" / "faults"
CONFIG = PROJECT_ROOT / "signoff" / "csa.toml"


def entries():
    with open(CONFIG, "rb") as stream:
        return tomllib.load(stream).get("fault", [])


def test_every_listed_fault_has_a_patch_that_says_what_it_is():
    listed = entries()
    assert {entry["name"] for entry in listed} >= {"doubled_cf", "doubled_cf_lvs", "short_cascode", "half_tail",
                                                   "no_guard_ring"}
    for entry in listed:
        text = (PROJECT_ROOT / entry["patch"]).read_text()
        assert text.startswith("Deliberate test bug"), entry["patch"]


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_applies_to_the_tree(patch, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    for folder in ("umbis", "blocks"):
        shutil.copytree(PROJECT_ROOT / folder, tmp_path / folder)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULTS / patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
