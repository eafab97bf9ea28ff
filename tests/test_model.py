# ----------------------------------------------------------------------------
# test_model.py : CSA predictions from the gm/ID tables
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from umbis import PROJECT_ROOT, checks, kit, lut
from umbis.blocks.csa import model
from umbis.blocks.csa import prediction as predictions
from umbis.blocks.csa.devices import SizingError, load_sizing
from umbis.blocks.csa.spec import csa_conditions
from umbis.spice import cores

SIZING_PATH = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"
SIZING = load_sizing(SIZING_PATH)
NETLIST = PROJECT_ROOT / "build" / "csa" / "csa.spice"
CONDITIONS = csa_conditions()
CORNERS = {corner.name: corner for corner in kit.corners()}
BOLTZMANN = 1.380649e-23


def bias(gm=1e-5, gds=1e-7, gmb=0.0, white_gamma=1.0, flicker=0.0, exponent=1.0):
    return model.Bias(part="x", role="x", model=kit.NFET_LVT, units=1, vgs=0.5, vds=0.5, vsb=0.0, inside=True,
                      id=1e-6, gm=gm, gds=gds, gmb=gmb, cgg=1e-15, cgs=1e-15, cgd=1e-16, cdd=1e-16,
                      vth=0.45, vdsat=0.1, white_gamma=white_gamma, flicker=flicker, flicker_exponent=exponent)


def core_points(**changes):
    """A symmetric core with chosen small-signal figures."""
    points = {
        "tail":          bias(gm=1e-4, gds=1e-7),
        "pair_out":      bias(gm=6e-5, gds=2e-6),
        "pair_ref":      bias(gm=6e-5, gds=2e-6),
        "fold_sink_out": bias(gm=5e-5, gds=3e-6),
        "fold_sink_ref": bias(gm=5e-5, gds=3e-6),
        "ncasc_out":     bias(gm=2.5e-5, gds=2e-7, gmb=5e-6),
        "ncasc_ref":     bias(gm=2.5e-5, gds=2e-7, gmb=5e-6),
        "pcasc_out":     bias(gm=2e-5, gds=1.5e-7, gmb=4e-6),
        "pcasc_ref":     bias(gm=2e-5, gds=1.5e-7, gmb=4e-6),
        "pmirror_out":   bias(gm=1.8e-5, gds=7e-7),
        "pmirror_ref":   bias(gm=1.8e-5, gds=7e-7),
    }
    points.update(changes)
    return points


# ----------------------------------------------------------------------------
# Model figures against hand calculations
# ----------------------------------------------------------------------------

def test_core_output_resistance_is_the_cascode_formula():
    points = core_points()
    _, resistance, _ = model.core_response(points)
    # Lower: ro + (1 + (gm + gmb) ro) (rsink || rpair), upper: the same over the mirror
    fold = 1 / (3e-6 + 2e-6)
    lower = 1 / 2e-7 + (1 + 3e-5 / 2e-7) * fold
    upper = 1 / 1.5e-7 + (1 + 2.4e-5 / 1.5e-7) * (1 / 7e-7)
    assert resistance == pytest.approx(upper * lower / (upper + lower), rel=1e-3)


def test_core_gain_is_gm_ro_when_nothing_is_lost_at_the_fold():
    # With near-ideal sinks and pair outputs, all of the pair's signal current
    # reaches the cascodes, and the mirror adds the other side's, so the gain
    # is -gm Ro; IN on the PMOS pair's gate makes it inverting.
    quiet = {name: bias(gm=points.gm, gds=1e-13, gmb=points.gmb)
             for name, points in core_points().items() if name.startswith(("pair", "fold_sink"))}
    points = core_points(**quiet)
    gain, resistance, _ = model.core_response(points)
    assert gain < 0
    assert gain == pytest.approx(-6e-5 * resistance, rel=0.01)


def test_charge_gain_with_a_finite_loop_gain():
    # Cf = 100 fF, 1.2 pF in all at IN, core gain 1000, follower 0.8:
    # T = 1000 * 0.8 * 100 / 1200 = 66.67, gain = 1e13 / (1 + 1 / 66.67) V/C
    closed, loop = model.charge_gain(100e-15, 1.2e-12, -1000.0, 0.8)
    assert loop == pytest.approx(66.6667, rel=1e-4)
    assert closed * 1e-12 == pytest.approx(9.8522, rel=1e-4)


def test_enc_from_one_white_and_one_flicker_term():
    # One pair device whose drain noise reaches core_out with the same
    # transfer as the input: its gate noise is the input noise.
    from umbis.enc import enc_from_spectrum

    points = core_points(pair_out=bias(gm=6e-5, white_gamma=0.7, flicker=2e-11 / 6e-5 ** 2 * 6e-5 ** 2, exponent=1.0))
    transfer = {name: 0.0 for name in model.CORE_PARTS}
    transfer["pair_out"] = 2.0e7
    gain = 2.0e7 * 6e-5
    frequencies = np.logspace(2, 8, 601)
    density = model.input_noise(points, transfer, gain, frequencies, 300.0)
    # Gate noise: 4kT 0.7 / gm white, and flicker K / f with K = flicker
    white = 4 * BOLTZMANN * 300.0 * 0.7 / 6e-5
    flicker = 2e-11
    assert density == pytest.approx(white + flicker / frequencies, rel=1e-9)
    # ENC on 1.2 pF, CR-RC2 of 1 us, white: C * e * sqrt(1 / (32 tau)) / peak / q
    tau, peak = 0.5e-6, 2 * math.exp(-2)
    white_enc = 1.2e-12 * math.sqrt(white / (32 * tau)) / peak / 1.602176634e-19
    # Flicker through CR-RC2: the squared gain over f integrates to 1/4
    flicker_enc = 1.2e-12 * math.sqrt(flicker / 4) / peak / 1.602176634e-19
    assert enc_from_spectrum(frequencies, white + 0 * frequencies, 1.2e-12, 1e-6, 2) == \
        pytest.approx(white_enc, rel=0.01)
    assert enc_from_spectrum(np.logspace(-3, 10, 4001), flicker / np.logspace(-3, 10, 4001), 1.2e-12, 1e-6, 2) == \
        pytest.approx(flicker_enc, rel=0.01)


def test_phase_margin_of_two_poles():
    # 1000 / ((1 + s / 1e3)(1 + s / 1e6)) crosses unity at 0.786e6 rad/s, where
    # the phase is -90 - atan(0.786) degrees, a margin of 51.8 degrees.
    omega = np.logspace(0, 9, 9001)
    transfer = 1000 / ((1 + 1j * omega / 1e3) * (1 + 1j * omega / 1e6))
    margin, crossing = model.loop_margin(transfer, omega / (2 * math.pi))
    assert margin == pytest.approx(51.83, abs=0.1)
    assert crossing * 2 * math.pi == pytest.approx(0.786e6, rel=0.01)
    with pytest.raises(model.ModelError, match="does not cross unity"):
        model.loop_margin(0.5 / (1 + 1j * omega / 1e3), omega)


def test_mim_terms_follow_the_capacitor_corner():
    typical, high, low = (model.mim_capacitance(kit.Corner("x", "tt", 1.2, 27, cap=cap), 10.0, 10.0)
                          for cap in ("typical", "high", "low"))
    # 2.0 fF/um2 (10.15 um)2 at the typical corner, more when high, less when low
    assert typical == pytest.approx(2.0e-15 * 10.15 ** 2, rel=1e-6)
    assert low < typical < high


# ----------------------------------------------------------------------------
# The comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, missed", [(1.199, False), (1.201, True), (0.801, False), (0.799, True)])
def test_comparison_just_either_side_of_20_percent(predicted, missed):
    found = checks.compare_predictions("tt", {("gm", "pair"): (predicted, "S")}, {("gm", "pair"): (1.0, "S")})
    assert found[0].missed is missed


@pytest.mark.parametrize("difference, missed", [(1.583, False), (1.585, True), (-1.937, False), (-1.939, True)])
def test_gain_comparison_is_on_the_linear_ratio(difference, missed):
    found = checks.compare_predictions("tt", {("dc_gain", "x"): (60 + difference, "dB")}, {("dc_gain", "x"): (60.0, "dB")})
    assert found[0].missed is missed


def test_summary_picks_the_worst_in_either_order():
    small = checks.Comparison("gm", "a", "tt", 1.02, 1.0, "S")
    large = checks.Comparison("gm", "b", "tt", 0.9, 1.0, "S")
    for items in ([small, large], [large, small]):
        median, worst = checks.error_summary(items)["gm"]
        assert worst.item == "b" and median == pytest.approx(0.06)
    with pytest.raises(checks.CheckError):
        checks.error_summary([])


@pytest.mark.parametrize("predicted, simulated, message", [
    ({("gm", "a"): (1.0, "S")}, {("gm", "b"): (1.0, "S")}, "one side"),
    ({("gm", "a"): (1.0, "S")}, {("gm", "a"): (1.0, "A")}, "in S on one side"),
    ({("gm", "a"): (float("nan"), "S")}, {("gm", "a"): (1.0, "S")}, "not a number"),
    ({("gm", "a"): ("1.0", "S")}, {("gm", "a"): (1.0, "S")}, "not a number"),
    ({("gm", "a"): (1.0, "S")}, {("gm", "a"): (0.0, "S")}, "zero"),
    ({}, {}, "nothing"),
])
def test_comparison_refuses_bad_input(predicted, simulated, message):
    with pytest.raises(checks.CheckError, match=message):
        checks.compare_predictions("tt", predicted, simulated)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_tables_fail(tmp_path):
    with pytest.raises(lut.LutError, match="does not exist"):
        model.load_tables(SIZING, CORNERS["tt"], tmp_path)


def test_missing_table_kind_fails():
    with pytest.raises(model.ModelError, match="no table"):
        model.parts(SIZING, {})


def test_wrong_kit_name_fails(tmp_path):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        model.build_tables(SIZING, [CORNERS["tt"]], tmp_path, 1, kit_name="nokit")


@pytest.mark.parametrize("damage", ["garbled", "missing", "other block"])
def test_bad_sizing_fails(tmp_path, damage):
    path = tmp_path / "sizing.json"
    if damage == "garbled":
        path.write_text("{\"block\": \"csa\", ")
    elif damage == "other block":
        data = json.loads(SIZING_PATH.read_text())
        data["block"] = "tia"
        path.write_text(json.dumps(data))
    with pytest.raises(SizingError):
        load_sizing(path)


# ----------------------------------------------------------------------------
# The committed sizing against ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizing_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("csa_tables")
    model.build_tables(SIZING, list(CORNERS.values()), folder, cores())
    return folder


def test_mismatched_table_fails(sizing_tables, tmp_path):
    # A table swept for another finger width is refused by its header.
    kind = next(iter(model.device_kinds(SIZING)))
    source = lut.table_path(sizing_tables, kind[0], "tt", model.tag(kind[1]))
    target = lut.table_path(tmp_path, kind[0], "tt", model.tag(kind[1]))
    for other in model.device_kinds(SIZING):
        path = lut.table_path(sizing_tables, other[0], "tt", model.tag(other[1]))
        (tmp_path / path.name).write_bytes(path.read_bytes())
    with np.load(source) as stored:
        arrays = {key: stored[key] for key in stored.files}
    header = json.loads(str(arrays.pop("header")))
    header["finger_width"] = header["finger_width"] * 2
    with open(target, "wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(header)), **arrays)
    with pytest.raises(lut.LutError, match="finger_width"):
        model.load_tables(SIZING, CORNERS["tt"], tmp_path)


def test_predictions_against_ngspice(sizing_tables, tmp_path, prediction_check):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    comparisons = prediction_check("prediction", SIZING, CORNERS.values(), sizing_tables, NETLIST, tmp_path,
                                   CONDITIONS)
    assert {item.kind for item in comparisons} == {"gm", "supply", "dc_gain", "enc"}
    assert len([item for item in comparisons if item.kind == "gm"]) == 5 * 20


# ----------------------------------------------------------------------------
# Output swing and the bench's linearity rules
# ----------------------------------------------------------------------------

def test_linear_rise_that_clips_at_40_fc_gives_a_range_of_40_fc():
    charges = np.linspace(0, 80e-15, 801)
    gain = 10e-3 / 1e-15
    rises = np.minimum(charges, 40e-15) * gain
    range_fc, deviation_pct, capped = model.linearity(charges, rises, largest=True, top_fc=30)
    # Up to 40 fC every peak lies on the line; at 45 fC the peak is 11 % low
    assert range_fc == 40
    assert deviation_pct == pytest.approx(0.0, abs=1e-9)
    assert not capped


def test_clipping_moved_down_moves_the_range_down():
    charges = np.linspace(0, 80e-15, 801)
    rises = np.minimum(charges, 35e-15) * 1e13
    assert model.linearity(charges, rises, largest=True, top_fc=30)[0] == 35


def test_a_swing_that_ends_below_30_fc_is_refused():
    charges = np.linspace(0, 25e-15, 251)
    with pytest.raises(model.ModelError, match="swings only 25.0 fC"):
        model.linearity(charges, charges * 1e13, largest=False, top_fc=30)


def test_a_rise_that_stays_linear_to_80_fc_is_capped():
    charges = np.linspace(0, 90e-15, 901)
    range_fc, _, capped = model.linearity(charges, charges * 1e13, largest=True, top_fc=30)
    assert range_fc == 80 and capped


# ----------------------------------------------------------------------------
# Extracted sign-off figures
# ----------------------------------------------------------------------------

VALUES_HEAD = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEAD + "".join(line + "\n" for line in lines))
    return path


def test_signoff_values_keep_corner_rows_by_figure(tmp_path):
    path = values_file(tmp_path, ["dc_gain,tt,55.1,dB,layout", "dc_gain,ff_hot,53.2,dB,layout",
                                  "dc_gain_mismatch,tt sample 3,54.0,dB,layout",
                                  "area,the bounding box of csa,4000,um2,layout"])
    found = predictions.signoff_values(path, ["tt", "ff_hot"])
    assert found == {"tt": {"openloop.dc_gain_db": (55.1, "dB")}, "ff_hot": {"openloop.dc_gain_db": (53.2, "dB")}}


@pytest.mark.parametrize("lines, message", [
    (["dc_gain,tt,abc,dB,layout"], "not a number"),
    (["dc_gain,tt,nan,dB,layout"], "is nan"),
    (["dc_gain,tt,55.1,dB"], "4 fields"),
    (["enc,ss_cold,300,e-,layout"], "no corner row at tt"),
], ids=["word", "nan", "short", "missing corner"])
def test_bad_signoff_values_fail(tmp_path, lines, message):
    with pytest.raises(predictions.PredictionError, match=message):
        predictions.signoff_values(values_file(tmp_path, lines), ["tt"])


def test_signoff_values_with_another_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ndc_gain,55\n")
    with pytest.raises(predictions.PredictionError, match="does not start with the columns"):
        predictions.signoff_values(path, ["tt"])


def test_missing_signoff_values_fail(tmp_path):
    with pytest.raises(predictions.PredictionError, match="do not exist"):
        predictions.signoff_values(tmp_path / "none.csv", ["tt"])
