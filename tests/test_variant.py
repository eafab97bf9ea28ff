# ----------------------------------------------------------------------------
# test_variant.py : the 2 pF variant against ngspice at its conditions
# ----------------------------------------------------------------------------

import dataclasses

import pytest

from umbis import PROJECT_ROOT, kit
from umbis.blocks.csa import model
from umbis.blocks.csa.devices import load_sizing
from umbis.blocks.csa.schematic import write_schematic
from umbis.blocks.csa.spec import csa_conditions, load_spec
from umbis.spice import cores, run_deck

CASES  = PROJECT_ROOT / "tests" / "cases"
SPEC   = load_spec(CASES / "variant_spec.toml")
SIZING_PATH = CASES / "variant_sizing.json"
SIZING = load_sizing(SIZING_PATH)
CORNERS = {corner.name: corner for corner in kit.corners(SPEC.limits)}


@pytest.fixture(scope="module")
def variant(tmp_path_factory):
    """The variant's schematic and its own tables at every corner."""
    folder = tmp_path_factory.mktemp("variant")
    netlist = write_schematic(SIZING_PATH, folder / "csa.spice")
    model.build_tables(SIZING, list(CORNERS.values()), folder / "tables", cores())
    return netlist, folder / "tables"


def test_sizing_was_made_for_the_variant():
    assert SIZING.vref_v == SPEC.vref_v and SIZING.ibias_ua * 1e-6 == pytest.approx(SPEC.ibias_a)
    assert SPEC.detector_f == 2e-12 and SPEC.peaking_s == 0.5e-6


def test_predictions_against_ngspice_at_the_variant_conditions(variant, tmp_path, prediction_check):
    netlist, tables = variant
    comparisons = prediction_check("variant", SIZING, CORNERS.values(), tables, netlist, tmp_path,
                                   SPEC.conditions)
    # A difference above 20 % is printed as a MISS and fails nothing, as for the CSA
    assert {item.kind for item in comparisons} == {"gm", "supply", "dc_gain", "enc"}
    assert len([item for item in comparisons if item.kind == "gm"]) == 5 * 20


def test_the_benches_run_at_the_variant_conditions(variant, tmp_path):
    # The same netlist behind the CSA's conditions and the variant's: the
    # ENC grows with the detector and the shorter shaping, and IN sits at
    # VREF in both
    netlist, _ = variant
    typical = CORNERS["tt"]
    own = run_deck(PROJECT_ROOT / "benches" / "csa" / "noise.sp", typical, netlist, tmp_path / "own",
                   conditions=SPEC.conditions.spice())
    csa = run_deck(PROJECT_ROOT / "benches" / "csa" / "noise.sp", typical, netlist, tmp_path / "csa",
                   conditions=dataclasses.replace(csa_conditions(), vref_v=SPEC.vref_v).spice())
    assert own["enc_e"] > 1.5 * csa["enc_e"]
    assert abs(own["vin_offset_mv"]) < 10 and abs(csa["vin_offset_mv"]) < 10

