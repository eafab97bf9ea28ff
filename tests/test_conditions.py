# ----------------------------------------------------------------------------
# test_conditions.py : every condition reaches the confirming model
# ----------------------------------------------------------------------------

import dataclasses
import json
import math

import pytest

from umbis import PROJECT_ROOT, kit
from umbis.blocks.csa import model, search, size
from umbis.blocks.csa.spec import SpecError, load_spec
from umbis.spice import cores

SIZING_PATH = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"
SIZING_DATA = json.loads(SIZING_PATH.read_text())
SPEC = load_spec()
TT = next(corner for corner in kit.corners() if corner.name == "tt")


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The committed sizing's own tables at tt."""
    from umbis.blocks.csa.devices import parse_sizing

    folder = tmp_path_factory.mktemp("condition_tables")
    sizing = parse_sizing(SIZING_DATA)
    model.build_tables(sizing, [TT], folder, max(1, min(4, cores())))
    return model.load_tables(sizing, TT, folder)


def confirm(tables, folder, spec=SPEC, sizing=SIZING_DATA):
    """The confirming stage of umbis size at tt: {check name: value}, and the prediction."""
    context = search.Context(spec, [TT], {TT.name: tables}, [])
    found = size.confirm(sizing, context, folder)
    assert not found.errors, found.errors
    return {check.name: check.value for check in found.checks if check.corner == TT.name}, found.predictions[TT.name]


def changed(**values):
    return dataclasses.replace(SPEC, conditions=dataclasses.replace(SPEC.conditions, **values))


@pytest.fixture(scope="module")
def typical(tables, tmp_path_factory):
    return confirm(tables, tmp_path_factory.mktemp("typical"))


# ----------------------------------------------------------------------------
# One condition at a time
# ----------------------------------------------------------------------------

def feedback_f():
    side = SIZING_DATA["caps"]["cf"]["w"]
    return model.mim_capacitance(TT, side, side) / 2 + SPEC.wiring_f()["IN_OUT"]


def test_detector_scales_the_enc_with_the_input_capacitance(tables, typical, tmp_path):
    checks, prediction = typical
    found, _ = confirm(tables, tmp_path, changed(detector_f=1.5e-12))

    # The input-referred density does not depend on the detector, so the ENC
    # grows exactly with the total capacitance at IN.
    total = SPEC.detector_f + feedback_f() + prediction.points["pair_out"].cgg + SPEC.wiring_f()["IN"]
    assert found["enc"] / checks["enc"] == pytest.approx((total + 0.5e-12) / total, rel=1e-6)
    assert found["charge_gain"] < checks["charge_gain"]


def test_load_lowers_the_phase_margin(tables, typical, tmp_path):
    found, _ = confirm(tables, tmp_path, changed(load_f=2e-12))
    assert found["phase_margin"] < typical[0]["phase_margin"] - 1.0
    assert found["phase_margin_reset"] < typical[0]["phase_margin_reset"] - 1.0


@pytest.mark.parametrize("values", [{"peaking_s": 2e-6}, {"shaper_order": 3}], ids=["peaking", "order"])
def test_shaper_moves_the_enc(tables, typical, tmp_path, values):
    found, _ = confirm(tables, tmp_path, changed(**values))
    assert abs(found["enc"] / typical[0]["enc"] - 1) > 0.02


def test_longer_peaking_lowers_the_white_enc(tables, typical, tmp_path):
    # White series noise falls as 1 / sqrt(peaking) and flicker stays, so
    # twice the peaking time lowers the ENC, by less than a factor sqrt(2).
    found, _ = confirm(tables, tmp_path, changed(peaking_s=2e-6))
    ratio = found["enc"] / typical[0]["enc"]
    assert 1 / math.sqrt(2) < ratio < 1.0


def test_ibias_scales_the_supply_current(tables, typical, tmp_path):
    sizing = dict(SIZING_DATA, ibias_ua=1.1)
    found, _ = confirm(tables, tmp_path, changed(ibias_a=1.1e-6), sizing)
    # Every branch is mirrored from IBIAS
    assert found["supply_current"] / typical[0]["supply_current"] == pytest.approx(1.1, rel=0.02)


def test_vref_moves_the_operating_point(tables, typical, tmp_path):
    sizing = dict(SIZING_DATA, vref_v=0.32)
    _, prediction = confirm(tables, tmp_path, changed(vref_v=0.32), sizing)
    before = typical[1]
    # OUT follows VREF, and core_out rises by as much again as the follower's
    # body effect adds to its VGS (up to about a quarter for the native device)
    assert prediction.nodes["out"] - before.nodes["out"] == pytest.approx(0.05, abs=2e-3)
    moved = prediction.nodes["core_out"] - before.nodes["core_out"]
    assert 0.05 < moved < 0.05 * 1.3


def test_shorter_reset_leaves_a_larger_residue(tables, typical, tmp_path):
    checks, _ = typical
    found, _ = confirm(tables, tmp_path, changed(reset_high_s=2e-6))
    # Q / Cf exp(-t / RC): halving t takes the square root of the ratio to Q / Cf
    full = SPEC.rows["input_range"].least * 1e-15 / feedback_f() * 1e3
    assert found["residue_mv"] == pytest.approx(full * math.sqrt(checks["residue_mv"] / full), rel=1e-6)
    assert found["residue_mv"] > checks["residue_mv"]


def test_range_charge_ends_the_nonlinearity_fit(tables, typical, tmp_path):
    found, _ = confirm(tables, tmp_path, changed(range_fc=40.0))
    assert found["nonlinearity"] != pytest.approx(typical[0]["nonlinearity"], rel=1e-3)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [({"vref_v": 0.3}, "VREF"), ({"ibias_a": 2e-6}, "IBIAS")])
def test_a_sizing_made_for_other_conditions_is_refused(tables, tmp_path, values, message):
    from umbis.blocks.csa.devices import parse_sizing

    with pytest.raises(model.ModelError, match=message):
        model.predict(parse_sizing(SIZING_DATA), TT, tables, tmp_path, conditions=changed(**values).conditions)


def test_a_range_charge_off_the_bench_is_refused(tables, tmp_path):
    from umbis.blocks.csa.devices import parse_sizing

    with pytest.raises(model.ModelError, match="not a charge of the linearity bench"):
        model.predict(parse_sizing(SIZING_DATA), TT, tables, tmp_path,
                      conditions=changed(range_fc=33.0).conditions)


def test_a_limits_file_without_a_range_row_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    text = SPEC.limits.read_text()
    start = text.index('[[spec]]\nname    = "input_range"\n')
    limits.write_text(text[:start] + text[start:].split("\n\n", 1)[1])
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.path.read_text().replace('limits = "signoff/csa.limits.toml"', f'limits = "{limits}"')
                    .replace("input_range        = { relative = 0.10 }\n", ""))
    with pytest.raises(SpecError, match="input_range"):
        load_spec(spec)
