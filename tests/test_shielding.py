# ----------------------------------------------------------------------------
# test_shielding.py : charge gain without the shielded MIM overlap
# ----------------------------------------------------------------------------

import json
import subprocess
import sys

import pytest

from umbis import PROJECT_ROOT, checks

GDS = PROJECT_ROOT / "build" / "csa" / "csa.gds"
ISOLATED = PROJECT_ROOT / "benches" / "mim" / "isolated_mim.py"
TERMS = (84.03, 70.52)

NETLIST = """* csa, extracted
.subckt csa IN OUT VREF IBIAS RST VDD VSS
X1 mid OUT sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X2 mid IN sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
Cw1 IN mid 2.0e-15
Cw2 OUT mid 0.5f
Cw3 mid OUT 0.5f
Cw4 IN OUT 1e-16
.ends csa
"""

# Two Cf outlines of 1 fF shielded overlap each
SIZING = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"
OUTLINES = [checks.Outline(9.85, 9.85, 11.9007, 0.0)] * 2


# ----------------------------------------------------------------------------
# Technology terms and layout
# ----------------------------------------------------------------------------

def test_terms_come_from_the_kit():
    assert checks.overlap_terms() == TERMS


@pytest.mark.parametrize("text", ["", "defaultoverlap allm4 metal4 allm3 metal3 lots\n"
                                      "defaultsideoverlap allm4 metal4 allm3 metal3 70.52\n"])
def test_garbled_technology_file_fails(tmp_path, text):
    path = tmp_path / "sky130A.tech"
    path.write_text(text)
    with pytest.raises(checks.CheckError):
        checks.overlap_terms(path)
    with pytest.raises(checks.CheckError, match="cannot be read"):
        checks.overlap_terms(tmp_path / "absent.tech")


def test_layout_outlines():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run make layout first")
    outlines = checks.mim_outlines(GDS)
    caps = json.loads(SIZING.read_text())["caps"]
    squares = sorted([(caps["cf"]["w"], caps["cf"]["l"])] * 2 + [(caps["cc"]["w"], caps["cc"]["l"])])
    found = sorted((outline.width, outline.length) for outline in outlines)
    assert [side for pair in found for side in pair] == pytest.approx([side for pair in squares for side in pair],
                                                                     abs=1e-9)
    # Each top plate's metal4 is a 0.41 um strip and a 0.3 um wire, far less
    # than the whole plate
    for outline in outlines:
        assert 1.0 < outline.area_um2 < 0.1 * outline.width * outline.length
        assert outline.shielded(TERMS) < 2.5e-15


def test_missing_or_garbled_layout_fails(tmp_path):
    import klayout.db as db

    with pytest.raises(checks.CheckError, match="does not exist"):
        checks.mim_outlines(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream at all" * 20)
    with pytest.raises(checks.CheckError):
        checks.mim_outlines(garbled)
    for count in (0, 2):
        layout = db.Layout()
        for index in range(count):
            layout.create_cell(f"top{index}")
        path = tmp_path / f"tops{count}.gds"
        layout.write(str(path))
        with pytest.raises(checks.CheckError, match=f"{count} top cells"):
            checks.mim_outlines(path)


def test_overlap_terms_against_an_isolated_extraction(tmp_path, summary):
    # Magic's own extraction of one square, with metal4 over the whole plate
    # and over a strip, against the technology file's terms times the drawn
    # geometry: the two must agree to well within a factor of two.
    done = subprocess.run([sys.executable, str(ISOLATED), "--side", "9.85", "--strip", "0.4", "--folder",
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    figures = {name: float(value) for name, value in figures.items()}
    for label in ("full", "strip"):
        summary.append(f"isolated MIM of 9.85 um, {label} metal4: Magic {figures[f'{label}_between_ff']:.3f} fF "
                       f"between the plates, technology terms {figures[f'{label}_hand_ff']:.3f} fF, kit model "
                       f"{figures[f'{label}_device_ff']:.2f} fF")
        assert figures[f"{label}_between_ff"] == pytest.approx(figures[f"{label}_hand_ff"], rel=0.15)
    assert figures["full_device_ff"] == pytest.approx(2.0 * (9.85 + 0.15) ** 2, rel=1e-4)
    assert figures["strip_between_ff"] < 0.3 * figures["full_between_ff"]


# ----------------------------------------------------------------------------
# The shielded copy
# ----------------------------------------------------------------------------

def capacitors(text):
    return {line.split()[0]: float(line.split()[3].replace("f", "e-15")) for line in text.splitlines()
            if line.startswith("C")}


def test_copy_removes_the_shielded_overlap():
    copy, removed = checks.shielded_copy(NETLIST, OUTLINES, TERMS)
    values = capacitors(copy)
    # IN to mid holds 2 fF, of which 1 fF is removed
    assert values["Cw1"] == pytest.approx(1e-15)
    # OUT to mid holds 1 fF in two parts, all of it removed
    assert values["Cw2"] == pytest.approx(0.0) and values["Cw3"] == pytest.approx(0.0)
    assert values["Cw4"] == pytest.approx(1e-16)
    assert removed[("IN", "mid")] == pytest.approx((2e-15, 1e-15))
    assert removed[("OUT", "mid")] == pytest.approx((1e-15, 1e-15))
    assert "X1 mid OUT sky130_fd_pr__cap_mim_m3_1" in copy


@pytest.mark.parametrize("damage, message", [
    ("no mim",       "no sky130_fd_pr__cap_mim_m3_1"),
    ("no subckt",    "no .subckt"),
    ("garbled",      "not a number"),
    ("negative",     "not a positive number"),
    ("one outline",  "2 MIMs of 9.85 x 9.85 um in the netlist, 1 in the layout"),
    ("unequal",      "cannot be told apart"),
    ("no size",      "no numeric w and l"),
])
def test_bad_netlist_or_layout_fails(damage, message):
    text, outlines = NETLIST, OUTLINES
    if damage == "no mim":
        text = "\n".join(line for line in NETLIST.splitlines() if "cap_mim" not in line)
    elif damage == "no subckt":
        text = NETLIST.replace(".subckt", "*")
    elif damage == "garbled":
        text = NETLIST.replace("2.0e-15", "two")
    elif damage == "negative":
        text = NETLIST.replace("2.0e-15", "-2.0e-15")
    elif damage == "one outline":
        outlines = OUTLINES[:1]
    elif damage == "unequal":
        outlines = [OUTLINES[0], checks.Outline(9.85, 9.85, 13.0, 0.0)]
    else:
        text = NETLIST.replace("l=9.85 w=9.85", "l=big")
    with pytest.raises(checks.CheckError, match=message):
        checks.shielded_copy(text, outlines, TERMS)


# ----------------------------------------------------------------------------
# Judging the gains
# ----------------------------------------------------------------------------

def test_limits_come_from_the_specification(tmp_path):
    assert checks.charge_limits() == (8.5, 11.5)
    path = tmp_path / "csa.limits.toml"
    path.write_text('[[spec]]\nname = "dc_gain"\nmin = 50\n')
    with pytest.raises(checks.CheckError, match="no charge_gain row"):
        checks.charge_limits(path)
    path.write_text("[[spec]\n")
    with pytest.raises(checks.CheckError, match="cannot be read"):
        checks.charge_limits(path)


@pytest.mark.parametrize("value, missed", [(8.499, True), (8.501, False), (11.499, False), (11.501, True)])
def test_gain_just_either_side_of_each_limit(value, missed):
    table = {"tt": {"sign-off": 10.0, "shielded": value}}
    misses = checks.gain_misses(table, (8.5, 11.5))
    assert bool(misses) is missed
    if missed:
        assert misses == [("tt", "shielded", value)]


def test_widest_difference_in_either_order():
    first = {"tt": {"a": 10.0, "b": 10.1}, "ff": {"a": 11.0, "b": 11.0 * 1.02}}
    second = dict(reversed(list(first.items())))
    for table in (first, second):
        label, difference = checks.widest_difference(table, "a", "b")
        assert label == "ff" and difference == pytest.approx(0.02)
    with pytest.raises(checks.CheckError):
        checks.widest_difference({}, "a", "b")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    from umbis.cli import main

    assert main(["shielding", "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "cannot be read" in capsys.readouterr().err
