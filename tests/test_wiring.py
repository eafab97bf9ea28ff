# ----------------------------------------------------------------------------
# test_wiring.py : the floorplan's wiring estimate against extraction
# ----------------------------------------------------------------------------

import json

import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa import layout, wiring
from umbis.blocks.csa.devices import load_sizing

CASES = PROJECT_ROOT / "tests" / "cases"


def test_capacitance_per_length_by_hand():
    # A 0.4 um metal3 track: 12.37 aF/um2 x 0.4 um plus 40.99 aF/um on both edges
    assert wiring.per_um(wiring.M3_AREA, wiring.M3_FRINGE, 0.4) == pytest.approx(86.928)


def test_estimate_against_the_extraction_it_was_scaled_on(summary):
    # The cell-wiring factors were fitted on this drawing, so this holds the
    # estimate's shape; the routing part alone comes from the kit's figures.
    data = json.loads((CASES / "extracted_wiring_6d677bf.json").read_text())
    sizing = load_sizing(CASES / "sizing_6d677bf.json")
    estimate = wiring.estimate(sizing)
    routed = wiring.capacitance_ff(layout.chosen_arrangement(sizing))
    for net, extracted in data["extracted_ff"].items():
        summary.append(f"wiring of {net}: routing {routed[net]:.1f} fF, estimate {estimate[net]:.1f} fF, "
                       f"extracted {extracted:.1f} fF")
        assert estimate[net] == pytest.approx(extracted, rel=0.1)
        # Routing alone never exceeds the extracted wiring, which holds it
        assert routed[net] < extracted


def extracted(tmp_path, text):
    path = tmp_path / "csa.spice"
    path.write_text(text)
    return path


def test_extracted_totals_add_both_ends(tmp_path):
    found = wiring.extracted_ff(extracted(tmp_path, "* x\nC1 IN OUT 1.5f\nC2 IN VSS 2e-15\nc3 OUT VSS 500a\n"))
    assert found["IN"] == pytest.approx(3.5)
    assert found["OUT"] == pytest.approx(2.0)
    assert found["VSS"] == pytest.approx(2.5)


@pytest.mark.parametrize("text, message", [
    ("C1 IN OUT abcf\n", "not a number"),
    ("C1 IN OUT 1f extra\n", "not a two-terminal capacitor"),
    ("R1 IN OUT 1k\n", "no parasitic capacitors"),
], ids=["word", "extra field", "none"])
def test_bad_extraction_fails(tmp_path, text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.extracted_ff(extracted(tmp_path, text))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="does not exist"):
        wiring.extracted_ff(tmp_path / "none.spice")
