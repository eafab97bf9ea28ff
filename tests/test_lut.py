# ----------------------------------------------------------------------------
# test_lut.py : gm/ID tables, their lookups and their accuracy
# ----------------------------------------------------------------------------

import json
import math
import os
import shutil
import subprocess
import sys
import sysconfig
from dataclasses import replace

import numpy as np
import pytest

from umbis import PROJECT_ROOT, kit, lut
from umbis.spice import SpiceError, corner_header, cores, run_text

CORNERS = {corner.name: corner for corner in kit.corners()}
MODELS = (kit.NFET_LVT, kit.PFET_LVT, kit.NFET_NATIVE)
SEED = 3
POINTS = 50

# A second draw held below VDS = 0.1 V, where a uniform draw seldom goes and
# the drain current bends fastest in VDS
LOW_VDS_POINTS = 10
LOW_VDS = (0.05, 0.1)

# (model, corner) -> {(point, quantity): reason} of lookups known to miss
KNOWN_MISSES = {}


@pytest.fixture(scope="session")
def slice_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut_slice")
    grids = {model: lut.slice_grid(model) for model in MODELS}
    lut.build(MODELS, list(CORNERS.values()), folder, cores(), grids)
    return folder


def slice_table(folder, model, corner="tt"):
    return lut.load(lut.table_path(folder, model, corner), model, CORNERS[corner], grid=lut.slice_grid(model))


# ----------------------------------------------------------------------------
# Accuracy against direct simulation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("model", MODELS)
def test_lookups_match_operating_points(slice_tables, model, corner, summary, tmp_path):
    table = slice_table(slice_tables, model, corner)
    points = lut.draw_points(table, POINTS, SEED) + lut.draw_points(table, LOW_VDS_POINTS, SEED, LOW_VDS)
    assert max(point.vsb for point in points) > 0.6
    predicted = lut.predict_points(table, points)
    simulated = lut.simulate_points(model, table.finger_width, points, predicted, CORNERS[corner], tmp_path)
    accuracy = lut.compare(predicted, simulated)

    summary.append(f"table accuracy, {model} at {corner}, {POINTS} points and {LOW_VDS_POINTS} below "
                   f"VDS = {LOW_VDS[1]:g} V, seed {SEED}")
    summary.extend("    " + line for line in accuracy.lines())
    known = KNOWN_MISSES.get((model, corner), {})
    for index, quantity, error in accuracy.misses():
        state = "listed miss" if (index, quantity) in known else "MISS"
        summary.append(f"    {state}: point {index} {quantity} {error:.2%} {points[index]}")
    unlisted = [(index, quantity) for index, quantity, _ in accuracy.misses() if (index, quantity) not in known]
    assert not unlisted, f"lookups past their limits: {unlisted}"


def test_doubled_gm_fails_the_accuracy_check(tmp_path):
    patch = PROJECT_ROOT / "tests" / "faults" / "lut_double_gm.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copies = {}
    for name, patched in (("clean", False), ("faulty", True)):
        root = tmp_path / name
        shutil.copytree(PROJECT_ROOT / "umbis", root / "umbis", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(PROJECT_ROOT / "signoff", root / "signoff")
        if patched:
            subprocess.run(["patch", "-p1", "-d", str(root), "-i", str(patch)], check=True, capture_output=True)
        copies[name] = root

    # Each copy runs from its own folder and without site processing, so that
    # neither the project folder nor the editable install's import hook can
    # stand in for it. The venv's packages come in by path.
    results = {}
    for name, root in copies.items():
        environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(root), sysconfig.get_paths()["purelib"]]))
        where = subprocess.run([sys.executable, "-S", "-c", "import umbis; print(umbis.__file__)"], env=environment,
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        assert where == str(root / "umbis" / "__init__.py")
        results[name] = subprocess.run(
            [sys.executable, "-S", "-m", "umbis.cli", "lut", "--slice", "--check", "--device", kit.PFET_LVT,
             "--corner", "tt", "--out-dir", str(root / "lut"), "--workers", str(cores())],
            env=environment, cwd=root, capture_output=True, text=True)

    assert results["clean"].returncode == 0, results["clean"].stdout + results["clean"].stderr
    faulty = results["faulty"]
    assert faulty.returncode == 1, faulty.stdout + faulty.stderr
    worst_gm = next(line for line in faulty.stdout.splitlines() if line.startswith("gm "))
    assert float(worst_gm.split()[3].rstrip("%")) > 50, worst_gm


# ----------------------------------------------------------------------------
# Noise terms against a second simulation
# ----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23


@pytest.mark.parametrize("model, length", [(kit.NFET_LVT, 0.5), (kit.PFET_LVT, 1.0), (kit.NFET_NATIVE, 0.8)])
def test_noise_terms_match_a_noise_run(slice_tables, model, length, summary, tmp_path):
    table = slice_table(slice_tables, model)
    fingers, gm_id, vds = 2, 15.0, 0.6
    figures = {name: float(value) for name, value in table.lookup(length, gm_id, vds, 0.0, fingers).items()}
    width = fingers * table.finger_width
    gm = figures["gm_w"] * width
    temperature = CORNERS["tt"].temp + 273.15

    sign = 1 if kit.transistor(model).polarity == "n" else -1
    deck = "\n".join([
        f"* noise of one {model}", corner_header(CORNERS["tt"]),
        f"vg g 0 dc {sign * figures['vgs']:.9g} ac 1",
        f"vd d 0 dc {sign * vds:.9g}",
        "vs d dm 0",
        f"x1 dm g 0 0 {model} w={width:g} l={length:g} nf={fingers}",
        "h1 out 0 vs 1",
        ".control", "set num_threads=1", "noise v(out) vg dec 1 10 1e8",
        "let spectrum = noise1.onoise_spectrum",
        *[f"let s{index} = spectrum[{index}]" for index in range(8)],
        "print " + " ".join(f"s{index}" for index in range(8)),
        ".endc", ".end", ""])
    from umbis.spice import parse_figures
    simulated = parse_figures(run_text(deck, f"noise of {model}", tmp_path), f"noise of {model}")

    for index, frequency in enumerate(10.0 ** np.arange(1, 9)):
        expected = (4 * BOLTZMANN * temperature * figures["white_gamma"] * gm
                    + gm ** 2 * figures["flicker_w"] / width / frequency ** figures["flicker_exponent"])
        actual = simulated[f"s{index}"] ** 2
        summary.append(f"drain noise, {model} at {frequency:.0e} Hz: table {expected:.4g} A2/Hz, "
                       f"noise run {actual:.4g} A2/Hz")
        assert expected == pytest.approx(actual, rel=0.10), frequency


# ----------------------------------------------------------------------------
# Threshold against the kit's own baseline
# ----------------------------------------------------------------------------

# Width and length of the kit's model regression test for each device, in um
KIT_GEOMETRY = {kit.NFET_LVT: (3.0, 0.15), kit.PFET_LVT: (3.0, 0.35), kit.NFET_NATIVE: (10.0, 0.55)}
BASELINE_TOLERANCE_V = 0.002


def baseline():
    lines = (PROJECT_ROOT / "tests" / "fixtures" / "sky130_baseline_results.txt").read_text().splitlines()
    assert lines[0].startswith("# Source:")
    return {fields[0]: float(fields[1]) for fields in (line.split() for line in lines[1:]) if len(fields) == 2}


def reference_grid(model, length):
    full = lut.device(model).grid
    return lut.Grid(length=(length,), vgs=full.vgs, vds=lut._steps(0.05, 3.30, 0.05), vsb=(0.0,),
                    noise_vgs=full.noise_vgs, noise_vds=(0.6,), noise_vsb=(0.0,), fingers=(1,))


@pytest.fixture(scope="module")
def reference_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut_reference")
    grids = {model: reference_grid(model, length) for model, (_, length) in KIT_GEOMETRY.items()}
    widths = {model: width for model, (width, _) in KIT_GEOMETRY.items()}
    lut.build(MODELS, [CORNERS["tt"]], folder, cores(), grids, widths)
    return folder, grids, widths


@pytest.mark.parametrize("model", MODELS)
def test_threshold_matches_kit_baseline(reference_tables, model, summary):
    folder, grids, widths = reference_tables
    table = lut.load(lut.table_path(folder, model, "tt"), model, CORNERS["tt"], grid=grids[model],
                     finger_width=widths[model])
    threshold = lut.kit_threshold(table, KIT_GEOMETRY[model][1])
    reference = baseline()[model]
    summary.append(f"threshold by the kit's method, {model}: table {threshold:.5f} V, "
                   f"kit baseline {reference:.5f} V, {1e3 * (threshold - reference):+.2f} mV")
    assert abs(threshold - reference) < BASELINE_TOLERANCE_V


def synthetic_table(vgs_top=1.3, threshold=0.4, slope=1e-3, vds=(3.2, 3.25, 3.3)):
    """A one-length table whose drain current rises in a straight line above threshold."""
    grid = lut.Grid(length=(1.0,), vgs=lut._steps(-0.2, vgs_top, 0.025), vds=vds, vsb=(0.0,),
                    noise_vgs=lut._steps(-0.2, vgs_top, 0.05), noise_vds=(vds[0],), noise_vsb=(0.0,),
                    fingers=(1, 2))
    vgs = np.asarray(grid.vgs)
    current = np.maximum(slope * (vgs - threshold), 1e-12) * np.ones((1, 1, len(vds), 1))
    shape = current.shape
    arrays = {name: np.ones(shape) * 1e-15 for name in lut.DC_QUANTITIES}
    arrays.update(id=current, idrain=current, gm=np.ones(shape) * slope)
    noise_shape = (1, 1, 1, len(grid.noise_vgs))
    arrays.update(noise_low=np.ones(noise_shape), noise_mid=np.ones(noise_shape) * 0.5,
                  noise_white=np.ones(noise_shape) * 1e-3, shift=np.zeros((1, 2)))
    header = {"model": kit.NFET_LVT, "corner": "tt", "temp": 27.0, "finger_width": 1.0}
    return lut.Table(header, grid, arrays, "synthetic table")


def test_kit_threshold_of_a_straight_line():
    # With no drain resistance the line through any two points meets zero
    # current at the threshold itself.
    assert lut.kit_threshold(synthetic_table(), 1.0, resistance=0.0) == pytest.approx(0.4, abs=1e-9)
    assert lut.kit_threshold(synthetic_table(threshold=0.3), 1.0, resistance=0.0) == pytest.approx(0.3, abs=1e-9)


def test_kit_threshold_needs_the_method_bias():
    with pytest.raises(lut.LutError, match="VGS = 0.98 V is outside"):
        lut.kit_threshold(synthetic_table(vgs_top=0.95), 1.0)
    with pytest.raises(lut.LutError, match="not on the table's grid"):
        lut.kit_threshold(synthetic_table(), 0.5)
    with pytest.raises(lut.LutError, match="needs VDS"):
        lut.kit_threshold(synthetic_table(vds=(0.5, 0.6)), 1.0)


# ----------------------------------------------------------------------------
# Lookup bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model, length, vds, vsb, fingers, message", [
    (kit.NFET_LVT,    0.149,  0.6,   0.0,    1,  "below the kit's shortest"),
    (kit.NFET_LVT,    1.001,  0.6,   0.0,    1,  "above the table's longest"),
    (kit.NFET_NATIVE, 0.908,  0.6,   0.0,    1,  "at or above the kit's longest"),
    (kit.NFET_NATIVE, 0.901,  0.6,   0.0,    1,  "above the table's longest"),
    (kit.NFET_NATIVE, 0.5995, 0.6,   0.0,    1,  "bin edge"),
    (kit.NFET_LVT,    0.1775, 0.6,   0.0,    1,  "bin edge at 0.18"),
    (kit.NFET_LVT,    0.2451, 0.6,   0.0,    1,  "bin edge at 0.25"),
    (kit.PFET_LVT,    0.5,    0.049, 0.0,    1,  "below the table's lowest"),
    (kit.PFET_LVT,    0.5,    1.301, 0.0,    1,  "above the table's highest"),
    (kit.PFET_LVT,    0.5,    0.6,   -0.001, 1,  "VSB = -0.001 V is below"),
    (kit.PFET_LVT,    0.5,    0.6,   0.901,  1,  "VSB = 0.901 V is above"),
    (kit.PFET_LVT,    0.5,    0.6,   0.0,    0,  "at least 1"),
    (kit.PFET_LVT,    0.5,    0.6,   0.0,    65, "above the table's most"),
    (kit.PFET_LVT,    0.5,    0.6,   0.0,    1.5, "whole numbers"),
])
def test_lookup_past_a_bound_fails(slice_tables, model, length, vds, vsb, fingers, message):
    table = slice_table(slice_tables, model)
    with pytest.raises(lut.LutRangeError, match=message):
        table.lookup(length, 10.0, vds, vsb, fingers)


@pytest.mark.parametrize("model, length, vds, vsb, fingers", [
    (kit.NFET_LVT,    0.15,  0.6,  0.0, 1),
    (kit.NFET_LVT,    1.0,   0.6,  0.0, 1),
    (kit.NFET_NATIVE, 0.9,   0.6,  0.0, 1),
    (kit.NFET_NATIVE, 0.599, 0.6,  0.0, 1),
    (kit.NFET_NATIVE, 0.6,   0.6,  0.0, 1),
    (kit.NFET_LVT,    0.175, 0.6,  0.0, 1),
    (kit.NFET_LVT,    0.18,  0.6,  0.0, 1),
    (kit.NFET_LVT,    0.245, 0.6,  0.0, 1),
    (kit.NFET_LVT,    0.25,  0.6,  0.0, 1),
    (kit.PFET_LVT,    0.5,   0.05, 0.0, 1),
    (kit.PFET_LVT,    0.5,   1.3,  0.9, 64),
])
def test_lookup_at_a_bound_works(slice_tables, model, length, vds, vsb, fingers):
    figures = slice_table(slice_tables, model).lookup(length, 10.0, vds, vsb, fingers)
    assert all(np.isfinite(value) for value in figures.values())


@pytest.mark.parametrize("model", MODELS)
def test_gm_id_just_past_its_reach_fails(slice_tables, model):
    table = slice_table(slice_tables, model)
    length = table.grid.length[len(table.grid.length) // 2]
    least, greatest = (float(value[0]) for value in table.reach(length, 0.6, 0.0))
    for inside in (least + 0.01, greatest - 0.01):
        assert np.isfinite(table.lookup(length, inside, 0.6)["vgs"])
    with pytest.raises(lut.LutRangeError, match="above the greatest gm/ID"):
        table.lookup(length, greatest + 0.01, 0.6)
    with pytest.raises(lut.LutRangeError, match="below the least gm/ID"):
        table.lookup(length, least - 0.01, 0.6)
    with pytest.raises(lut.LutRangeError, match="positive"):
        table.lookup(length, 0.0, 0.6)


def test_loose_lookup_marks_only_the_bad_points(slice_tables):
    table = slice_table(slice_tables, kit.NFET_LVT)
    figures = table.lookup([0.5, 0.1, 0.5, 0.5], [10.0, 10.0, 200.0, 10.0], [0.6, 0.6, 0.6, 2.0], strict=False)
    assert list(np.isfinite(figures["id_w"])) == [True, False, False, False]


def test_lookup_on_grid_points_returns_the_sweep(slice_tables):
    table = slice_table(slice_tables, kit.NFET_LVT)
    grid = table.grid
    index_length, index_vsb, index_vds = 4, 1, grid.vds.index(0.6)
    index_vgs = grid.vgs.index(0.5)
    current = table.arrays["id"][index_length, index_vsb, index_vds, index_vgs]
    gm = table.arrays["gm"][index_length, index_vsb, index_vds, index_vgs]
    figures = table.lookup(grid.length[index_length], gm / current, 0.6, grid.vsb[index_vsb])
    assert float(figures["vgs"]) == pytest.approx(0.5, abs=1e-9)
    assert float(figures["id_w"]) * table.finger_width == pytest.approx(current, rel=1e-9)
    assert float(figures["ft"]) == pytest.approx(
        gm / (2 * math.pi * table.arrays["cgg"][index_length, index_vsb, index_vds, index_vgs]), rel=1e-9)


def test_finger_shift_moves_only_the_threshold(slice_tables):
    table = slice_table(slice_tables, kit.PFET_LVT, "ss_cold")
    one, eight = (table.lookup(0.5, 15.0, 0.6, 0.0, fingers) for fingers in (1, 8))
    assert float(one["id_w"]) == pytest.approx(float(eight["id_w"]), rel=1e-12)
    # The kit's delvto at ss moves a wide p-channel device's |VGS| down by a few mV.
    assert -0.006 < float(eight["vgs"] - one["vgs"]) < -0.001
    assert float(eight["vgs"] - one["vgs"]) == pytest.approx(float(eight["vth"] - one["vth"]), abs=1e-12)


# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

def rewrite(source, target, header=None, drop=None, poison=None):
    with np.load(source) as stored:
        arrays = {key: stored[key] for key in stored.files}
    meta = json.loads(str(arrays.pop("header")))
    meta.update(header or {})
    if drop:
        arrays.pop(drop)
    if poison:
        arrays[poison] = arrays[poison].copy()
        arrays[poison].flat[0] = np.nan
    with open(target, "wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(meta)), **arrays)
    return target


def test_header_names_kit_corner_and_grid(slice_tables):
    table = slice_table(slice_tables, kit.NFET_NATIVE, "ff_hot")
    header = table.header
    assert header["library"] == str(kit.kit().spice_lib)
    assert header["version"]["open_pdks"] != "unknown"
    assert (header["corner"], header["process"], header["temp"]) == ("ff_hot", "ff", 85.0)
    assert header["finger_width"] == lut.device(kit.NFET_NATIVE).finger_width
    assert header["grid"]["length"] == list(lut.slice_grid(kit.NFET_NATIVE).length)


@pytest.mark.parametrize("change, message", [
    ({"corner": "ss_cold"},           "corner"),
    ({"temp": 85.0},                  "temp"),
    ({"finger_width": 1.0},           "finger_width"),
    ({"model_digest": "0" * 64},      "model_digest"),
    ({"library": "/elsewhere/sky130.lib.spice"}, "library"),
    ({"format": "umbis-lut 0"},       "format"),
])
def test_load_refuses_a_header_that_does_not_match(slice_tables, tmp_path, change, message):
    source = lut.table_path(slice_tables, kit.NFET_LVT, "tt")
    path = rewrite(source, tmp_path / source.name, header=change)
    with pytest.raises(lut.LutError, match=message):
        lut.load(path, kit.NFET_LVT, CORNERS["tt"], grid=lut.slice_grid(kit.NFET_LVT))


def test_load_refuses_another_grid_or_corner(slice_tables):
    path = lut.table_path(slice_tables, kit.NFET_LVT, "tt")
    with pytest.raises(lut.LutError, match="grid"):
        lut.load(path, kit.NFET_LVT, CORNERS["tt"])
    with pytest.raises(lut.LutError, match="corner"):
        lut.load(path, kit.NFET_LVT, CORNERS["ss_cold"], grid=lut.slice_grid(kit.NFET_LVT))


@pytest.mark.parametrize("damage", ["truncated", "garbled", "empty", "no gm", "nan in id", "no header"])
def test_load_refuses_a_damaged_file(slice_tables, tmp_path, damage):
    source = lut.table_path(slice_tables, kit.NFET_LVT, "tt")
    path = tmp_path / source.name
    if damage == "truncated":
        data = source.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif damage == "garbled":
        path.write_bytes(np.random.default_rng(SEED).bytes(4096))
    elif damage == "empty":
        path.write_bytes(b"")
    elif damage == "no gm":
        rewrite(source, path, drop="gm")
    elif damage == "nan in id":
        rewrite(source, path, poison="id")
    else:
        with np.load(source) as stored:
            arrays = {key: stored[key] for key in stored.files if key != "header"}
        with open(path, "wb") as stream:
            np.savez_compressed(stream, **arrays)
    with pytest.raises(lut.LutError):
        lut.load(path, kit.NFET_LVT, CORNERS["tt"], grid=lut.slice_grid(kit.NFET_LVT))


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(lut.LutError, match="does not exist"):
        lut.load(tmp_path / "absent.npz", kit.NFET_LVT, CORNERS["tt"])


def test_failed_sweep_leaves_no_table(tmp_path, monkeypatch):
    def failing(*arguments, **keywords):
        raise SpiceError("ngspice stopped")
    monkeypatch.setattr(lut, "run_text", failing)
    with pytest.raises(SpiceError):
        lut.build([kit.NFET_LVT], [CORNERS["tt"]], tmp_path, 1, {kit.NFET_LVT: lut.slice_grid(kit.NFET_LVT)})
    assert not list(tmp_path.glob("*.npz")) and not list(tmp_path.glob("*.partial"))


# ----------------------------------------------------------------------------
# Kit and tools
# ----------------------------------------------------------------------------

def test_wrong_kit_name_fails(tmp_path):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        lut.build([kit.NFET_LVT], [CORNERS["tt"]], tmp_path, 1, kit_name="nokit")


def test_missing_pdk_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        lut.build([kit.NFET_LVT], [CORNERS["tt"]], tmp_path / "out", 1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        lut.build([kit.NFET_LVT], [CORNERS["tt"]], tmp_path / "out", 1, {kit.NFET_LVT: lut.slice_grid(kit.NFET_LVT)})


@pytest.mark.parametrize("workers", [0, -1, 1.5])
def test_worker_count_must_be_whole_and_positive(tmp_path, workers):
    with pytest.raises(lut.LutError, match="workers"):
        lut.build([kit.NFET_LVT], [CORNERS["tt"]], tmp_path, workers)


def test_unknown_device_fails():
    with pytest.raises(lut.LutError, match="no table"):
        lut.device("sky130_fd_pr__nfet_01v8")


@pytest.mark.parametrize("arguments, message", [
    (["lut", "--workers", "0"],                 "--workers must be at least 1"),
    (["lut", "--corner", "nocorner"],           "unknown corner nocorner"),
    (["lut", "--device", "sky130_fd_pr__nfet_01v8"], "no table is defined"),
    (["lut", "--check", "--points", "0"],       "--points must be at least 1, not 0"),
    (["lut", "--check", "--points", "-3"],      "--points must be at least 1, not -3"),
    (["lut", "--check", "--seed", "-1"],        "--seed must not be negative, not -1"),
])
def test_command_refuses_bad_arguments(capsys, monkeypatch, tmp_path, arguments, message):
    from umbis.cli import main

    # Every refusal must come before the sweep and write nothing.
    def sweep(*arguments, **keywords):
        raise AssertionError("the sweep ran")
    monkeypatch.setattr(lut, "build", sweep)
    out_dir = tmp_path / "lut"
    assert main(arguments + ["--out-dir", str(out_dir)]) == 1
    assert message in capsys.readouterr().err
    assert not out_dir.exists()


@pytest.mark.parametrize("count, seed, message", [
    (0, SEED, "at least 1, not 0"),
    (-1, SEED, "at least 1, not -1"),
    (2.5, SEED, "not 2.5"),
    (5, -1, "seed must be a whole number of at least 0, not -1"),
])
def test_random_points_refuse_a_bad_count_or_seed(slice_tables, count, seed, message):
    table = slice_table(slice_tables, kit.NFET_LVT)
    with pytest.raises(lut.LutError, match=message):
        lut.draw_points(table, count, seed)


@pytest.mark.parametrize("span", [(0.04, 0.1), (0.1, 1.31), (0.1, 0.1), (0.2, 0.1)])
def test_random_points_refuse_a_vds_span_off_the_table(slice_tables, span):
    table = slice_table(slice_tables, kit.NFET_LVT)
    with pytest.raises(lut.LutError, match="VDS span"):
        lut.draw_points(table, 5, SEED, span)


def test_random_points_stay_in_their_vds_span(slice_tables):
    table = slice_table(slice_tables, kit.NFET_LVT)
    points = lut.draw_points(table, 20, SEED, LOW_VDS)
    assert all(LOW_VDS[0] <= point.vds <= LOW_VDS[1] for point in points)


# ----------------------------------------------------------------------------
# Sweep output parsing
# ----------------------------------------------------------------------------

TINY = lut.Grid(length=(0.5, 1.0), vgs=(0.0, 0.5), vds=(0.3, 0.6), vsb=(0.0,),
                noise_vgs=(0.0, 0.5), noise_vds=(0.3,), noise_vsb=(0.0,), fingers=(1,))


def dc_file(path, model=kit.NFET_LVT, grid=TINY, names=None, value="1e-6", scale=None):
    columns = [f"{lut._instance(model, index)}[{quantity}]"
               for index in range(1, len(grid.length) + 1) for quantity in lut.DC_QUANTITIES]
    columns += [f"vd{index}#branch" for index in range(1, len(grid.length) + 1)]
    names = names or ["v-sweep"] + columns
    rows = []
    for _ in grid.vds:
        for vgs in (scale or grid.vgs):
            rows.append(" ".join([f"{vgs:.6e}"] + [value] * len(columns)))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_parse_dc_reads_a_good_file(tmp_path):
    arrays = lut.parse_dc(dc_file(tmp_path / "dc.txt"), kit.NFET_LVT, TINY)
    assert arrays["gm"].shape == (2, 2, 2)
    assert arrays["idrain"][0, 0, 0] == pytest.approx(1e-6)


@pytest.mark.parametrize("damage", ["garbled", "short row", "nan", "vgs order", "column name", "negative current"])
def test_parse_dc_refuses_a_damaged_file(tmp_path, damage):
    path = tmp_path / "dc.txt"
    if damage == "garbled":
        path.write_text("v-sweep something\nnot numbers at all\n")
    elif damage == "short row":
        dc_file(path)
        lines = path.read_text().splitlines()
        lines[2] = " ".join(lines[2].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif damage == "nan":
        dc_file(path, value="nan")
    elif damage == "vgs order":
        dc_file(path, scale=(0.5, 0.0))
    elif damage == "column name":
        dc_file(path)
        text = path.read_text().replace("[gds]", "[gdx]", 1)
        path.write_text(text)
    else:
        dc_file(path, value="-1e-6")
    with pytest.raises(lut.LutError):
        lut.parse_dc(path, kit.NFET_LVT, TINY)


def noise_output(lines):
    return "\n".join(["Circuit: sweep"] + lines + [""])


GOOD_NOISE = [f"noise {index} 0 {step} 1e-9 5e-10 1e-12" for index in (1, 2) for step in (0, 1)]


def test_parse_noise_reads_squares_and_nan():
    lines = GOOD_NOISE[:-1] + ["noise 2 0 1 1e-9 5e-10 -nan"]
    densities = lut.parse_noise(noise_output(lines), TINY, "tiny")
    assert densities["noise_low"][0, 0, 0] == pytest.approx(1e-18)
    assert np.isnan(densities["noise_white"][1, 0, 1])


@pytest.mark.parametrize("lines, message", [
    (GOOD_NOISE[:-1],                                      "not printed"),
    (GOOD_NOISE + [GOOD_NOISE[0]],                         "twice"),
    (GOOD_NOISE[:-1] + ["noise 2 0 1 1e-9 abc 1e-12"],     "not numeric"),
    (GOOD_NOISE[:-1] + ["noise 3 0 1 1e-9 5e-10 1e-12"],   "out of the grid"),
    ([line.rsplit(" ", 3)[0] + " nan nan nan" for line in GOOD_NOISE], "no noise point"),
])
def test_parse_noise_refuses_bad_output(lines, message):
    with pytest.raises(lut.LutError, match=message):
        lut.parse_noise(noise_output(lines), TINY, "tiny")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def pair(error, quantity="id"):
    simulated = {"id": 1e-6, "gm": 1e-5, "gds": 1e-7, "cgg": 1e-15}
    predicted = dict(simulated)
    predicted[quantity] = simulated[quantity] * (1 + error)
    return predicted, simulated


@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "cgg"])
def test_compare_just_inside_and_past_each_limit(quantity):
    limit = lut.TOLERANCES[quantity]
    for error, missed in ((limit * 0.998, False), (limit * 1.002, True), (-limit * 1.002, True)):
        predicted, simulated = pair(error, quantity)
        accuracy = lut.compare([predicted], [simulated])
        assert bool(accuracy.misses()) == missed, (quantity, error)


def test_gds_has_the_bound_of_id_and_gm():
    assert lut.TOLERANCES["id"] == lut.TOLERANCES["gm"] == lut.TOLERANCES["gds"] == 0.05
    for error, missed in ((0.049, False), (0.051, True), (-0.051, True)):
        predicted, simulated = pair(error, "gds")
        assert bool(lut.compare([predicted], [simulated]).misses()) == missed, error


def test_compare_picks_the_worst_in_either_order():
    small, large = pair(0.01), pair(0.03)
    for order, index in (((small, large), 1), ((large, small), 0)):
        accuracy = lut.compare([item[0] for item in order], [item[1] for item in order])
        assert accuracy.worst("id") == (index, pytest.approx(0.03))
        assert accuracy.median("id") == pytest.approx(0.02)


@pytest.mark.parametrize("damage", ["missing", "text", "nan", "zero", "negative", "count", "empty"])
def test_compare_refuses_bad_input(damage):
    predicted, simulated = pair(0.0)
    predicted, simulated = [predicted], [dict(simulated)]
    if damage == "missing":
        del simulated[0]["gds"]
    elif damage == "text":
        simulated[0]["gm"] = "garbled"
    elif damage == "nan":
        predicted[0]["cgg"] = float("nan")
    elif damage == "zero":
        simulated[0]["id"] = 0.0
    elif damage == "negative":
        simulated[0]["gm"] = -1e-5
    elif damage == "count":
        simulated = simulated * 2
    else:
        predicted, simulated = [], []
    with pytest.raises(lut.LutError):
        lut.compare(predicted, simulated)


def test_random_points_repeat_with_the_seed(slice_tables):
    table = slice_table(slice_tables, kit.NFET_NATIVE)
    first, again, other = (lut.draw_points(table, 10, seed) for seed in (SEED, SEED, SEED + 1))
    assert first == again and first != other
    for point in first:
        assert table.covers(np.array([point.length]), np.array([point.vds]), np.array([point.vsb]))[0]


def test_vds_segments_follow_the_steps():
    assert lut.vds_segments((0.05, 0.06, 0.07, 0.1, 0.13, 0.2)) == [(0.05, 0.06, 0.07), (0.1, 0.13), (0.2,)]
    assert lut.vds_segments((0.6,)) == [(0.6,)]
    segments = lut.vds_segments(lut.VDS)
    assert [segment[1] - segment[0] for segment in segments] == pytest.approx([0.01, 0.025, 0.05])
    assert sum(segments, ()) == lut.VDS


def test_grid_checks():
    grid = lut.device(kit.NFET_LVT).grid
    with pytest.raises(lut.LutError, match="must rise"):
        replace(grid, vds=(0.6, 0.3)).check()
    with pytest.raises(lut.LutError, match="noise_vds"):
        replace(grid, noise_vds=(0.33,)).check()
    with pytest.raises(lut.LutError, match="above zero"):
        replace(grid, vds=(0.0, 0.1, 0.3, 0.6, 0.9, 1.2)).check()
    with pytest.raises(lut.LutError, match="fingers"):
        replace(grid, fingers=(2, 4)).check()


# ----------------------------------------------------------------------------
# Lookup by VGS
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model", MODELS)
def test_lookup_by_vgs_returns_the_gm_id_lookup(slice_tables, model):
    table = slice_table(slice_tables, model, "ss_cold")
    length = table.grid.length[len(table.grid.length) // 2]
    for gm_id in (8.0, 15.0, 20.0):
        by_gm_id = table.lookup(length, gm_id, 0.55, 0.1, 4)
        by_vgs = table.at_vgs(length, by_gm_id["vgs"], 0.55, 0.1, 4)
        assert float(by_vgs["gm_id"]) == pytest.approx(gm_id, rel=0.01)
        for name in ("id_w", "gds_w", "cgg_w"):
            assert float(by_vgs[name]) == pytest.approx(float(by_gm_id[name]), rel=0.01)


def test_lookup_by_vgs_past_the_grid_fails(slice_tables):
    table = slice_table(slice_tables, kit.NFET_LVT)
    with pytest.raises(lut.LutRangeError, match="VGS = 1.35 V is outside"):
        table.at_vgs(0.5, 1.35, 0.6)
    with pytest.raises(lut.LutRangeError, match="VDS"):
        table.at_vgs(0.5, 0.6, 1.4)
    assert np.isnan(table.at_vgs(0.5, 1.35, 0.6, strict=False)["id_w"])


@pytest.mark.parametrize("model", MODELS)
def test_solver_current_is_the_lookup_current(slice_tables, model):
    table = slice_table(slice_tables, model)
    generator = np.random.default_rng(7)
    count = 40
    length = generator.choice(np.array(table.grid.length), count)
    vgs = generator.uniform(0.3, 1.0, count)
    vds = generator.uniform(min(table.grid.vds), max(table.grid.vds), count)
    vsb = generator.uniform(min(table.grid.vsb), max(table.grid.vsb), count)
    fingers = generator.integers(1, 9, count)
    current, gm, gds = table.current_at(length, vgs, vds, vsb, fingers)
    full = table.at_vgs(length, vgs, vds, vsb, fingers, strict=False)
    usable = np.isfinite(full["id_w"])
    assert usable.sum() > count // 2
    assert current[usable] == pytest.approx(full["id_w"][usable], rel=1e-12)
    assert gm[usable] == pytest.approx(full["gm_w"][usable], rel=1e-12)
    assert gds[usable] == pytest.approx(full["gds_w"][usable], rel=1e-12)


def test_solver_current_is_nan_past_the_vgs_grid(slice_tables):
    table = slice_table(slice_tables, kit.NFET_LVT)
    current, gm, gds = table.current_at(0.5, np.array([0.6, 1.35]), 0.6, 0.0, 1)
    assert np.isfinite(current[0]) and np.isnan(current[1]) and np.isnan(gm[1]) and np.isnan(gds[1])


def test_threshold_shift_in_fingers_by_hand(slice_tables):
    # Linear in 1/fingers between the sweep's finger counts, held at the ends
    table = slice_table(slice_tables, kit.NFET_LVT)
    length = table.grid.length[0]
    grid = np.asarray(table.grid.fingers, dtype=float)
    low, high = grid[0], grid[1]
    shifts = table.shift(np.full(2, length), np.array([low, high]))
    between = 1.0 / (0.5 / low + 0.5 / high)
    middle = table.shift(np.full(1, length), np.array([between]))[0]
    assert middle == pytest.approx(0.5 * (shifts[0] + shifts[1]), abs=1e-12)
    beyond = table.shift(np.full(2, length), np.array([grid[-1], grid[-1] * 4]))
    assert beyond[0] == beyond[1]
