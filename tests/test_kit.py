# ----------------------------------------------------------------------------
# test_kit.py : kit paths, transistor limits and corners
# ----------------------------------------------------------------------------

import re

import pytest

from umbis import PROJECT_ROOT, kit

# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------

def test_kit_paths_exist():
    sky130 = kit.kit()
    assert sky130.name == "sky130A"
    assert sky130.spice_lib.name == "sky130.lib.spice"
    for path in (sky130.spice_lib, sky130.magicrc, sky130.netgen_setup, sky130.klayout_tech):
        assert path.exists(), path


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit()


def test_empty_pdk_root_fails(tmp_path):
    with pytest.raises(kit.KitError, match="not installed"):
        kit.kit(pdk_root=tmp_path)


def test_incomplete_kit_fails(tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="sky130.lib.spice is missing"):
        kit.kit(pdk_root=tmp_path)


# ----------------------------------------------------------------------------
# Transistor limits
# ----------------------------------------------------------------------------

def model_bins(model):
    """Width and length spans of a transistor's bins in the kit's own model file, in um."""
    text = (kit.kit().spice_lib.parent / "continuous" / "models_fet.spice").read_text()
    subcircuit = re.search(rf"^\.subckt\s+{model}\s.*?^M{model}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M | re.S)
    assert subcircuit, model
    base = subcircuit.group(1)

    bins = []
    for body in re.findall(rf"^\.model\s+{base}\.\d+\s+\w+(.*?)(?=^\.model|^\.ends)", text, re.M | re.S):
        value = {key: float(re.search(rf"\b{key}\s*=\s*(\S+)", body).group(1)) * 1e6
                 for key in ("wmin", "wmax", "lmin", "lmax")}
        bins.append(value)
    assert bins, base
    return bins


@pytest.mark.parametrize("model", sorted(kit.TRANSISTORS))
def test_limits_match_model_bins(model):
    bins = model_bins(model)
    device = kit.TRANSISTORS[model]
    assert device.width_min == pytest.approx(min(item["wmin"] for item in bins))
    assert device.width_max == pytest.approx(max(item["wmax"] for item in bins))
    assert device.length_min == pytest.approx(min(item["lmin"] for item in bins))
    assert device.length_max == pytest.approx(max(item["lmax"] for item in bins))


@pytest.mark.parametrize("model, width, length, good", [
    (kit.NFET_LVT,    0.42,   0.15,  True),
    (kit.NFET_LVT,    0.41,   0.15,  False),
    (kit.NFET_LVT,    0.42,   0.14,  False),
    (kit.PFET_LVT,    0.42,   0.35,  True),
    (kit.PFET_LVT,    0.42,   0.34,  False),
    (kit.PFET_LVT,    1.0,    20.2,  False),
    (kit.NFET_NATIVE, 0.42,   0.5,   True),
    (kit.NFET_NATIVE, 0.42,   0.907, True),
    (kit.NFET_NATIVE, 0.42,   0.908, False),
    (kit.NFET_NATIVE, 0.42,   0.49,  False),
    (kit.NFET_NATIVE, 101.0,  0.6,   False),
])
def test_transistor_limits(model, width, length, good):
    if good:
        assert kit.check_transistor(model, width, length).model == model
    else:
        with pytest.raises(kit.KitError):
            kit.check_transistor(model, width, length)


def test_polarity():
    assert kit.transistor(kit.PFET_LVT).polarity == "p"
    assert kit.transistor(kit.NFET_NATIVE).polarity == "n"
    assert kit.transistor(kit.NFET_NATIVE).thick_oxide
    with pytest.raises(kit.KitError):
        kit.transistor("sky130_fd_pr__nfet_01v8")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_project_corners():
    corners = {corner.name: corner for corner in kit.corners()}
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert (corners["tt"].process, corners["tt"].vdd, corners["tt"].res) == ("tt", 1.2, "typical")
    assert (corners["ss_cold"].vdd, corners["ss_cold"].temp, corners["ss_cold"].cap) == (1.14, -20.0, "high")
    assert (corners["ff_hot"].vdd, corners["ff_hot"].temp, corners["ff_hot"].res) == (1.26, 85.0, "low")


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'

BAD_LIMITS = {
    "garbled":        "[[corner]\nname = ",
    "no corner":      'kind = "analog"\n',
    "missing vdd":    CORNER.replace("vdd = 1.2\n", ""),
    "vdd as text":    CORNER.replace("vdd = 1.2", 'vdd = "1.2"'),
    "zero vdd":       CORNER.replace("vdd = 1.2", "vdd = 0.0"),
    "process":        CORNER.replace('process = "tt"', 'process = "xx"'),
    "passive corner": CORNER + 'res = "nominal"\n',
    "repeated name":  CORNER + CORNER,
    "corner a value": "corner = [1, 2]\n",
}


@pytest.mark.parametrize("case", sorted(BAD_LIMITS))
def test_bad_limits_fail(tmp_path, case):
    path = tmp_path / "csa.limits.toml"
    path.write_text(BAD_LIMITS[case])
    with pytest.raises(kit.KitError):
        kit.corners(path)


def test_good_limits_read(tmp_path):
    path = tmp_path / "csa.limits.toml"
    path.write_text(CORNER + CORNER.replace('"tt"\nprocess', '"slow"\nprocess').replace('"tt"', '"ss"'))
    assert [(corner.name, corner.process) for corner in kit.corners(path)] == [("tt", "tt"), ("slow", "ss")]


def test_missing_limits_fail(tmp_path):
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.corners(tmp_path / "absent.limits.toml")


# ----------------------------------------------------------------------------
# Model names and kit paths
# ----------------------------------------------------------------------------

def test_only_the_kit_module_spells_models_and_kit_paths():
    source = PROJECT_ROOT / "umbis"
    found = []
    for path in sorted(source.rglob("*.py")):
        if path == source / "kit.py":
            continue
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if "sky130_fd_pr__" in line or "sky130A" in line:
                found.append(f"{path.relative_to(PROJECT_ROOT)}:{number}")
    assert not found, "model names or kit paths outside umbis/kit.py: " + ", ".join(found)


def test_magic_technology_file_is_found():
    assert kit.kit().magic_tech.name == "sky130A.tech"
