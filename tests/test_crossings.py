# ----------------------------------------------------------------------------
# test_crossings.py : crossing runs of the CSA benches
# ----------------------------------------------------------------------------

import pytest

from umbis import PROJECT_ROOT, UmbisError
from umbis.blocks.csa.crossings import CROSSINGS, FIGURES, markdown, run_crossings, sample_spread

NETLIST = PROJECT_ROOT / "build" / "csa" / "csa.spice"


def test_crossings_differ_from_ci_corners():
    pairs = {(corner.process, corner.vdd, corner.temp, corner.res) for corner in CROSSINGS}
    assert len(pairs) == len(CROSSINGS)
    assert ("ff", 1.26, 85, "low") not in pairs and ("ss", 1.14, -20, "high") not in pairs
    assert ("ff", 1.14, 85, "low") in pairs and ("ss", 1.26, -20, "high") in pairs


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(UmbisError, match="does not exist"):
        run_crossings(tmp_path / "none.spice")


def test_table_needs_every_figure():
    full = {f"{bench}.{name}": 1.0 for bench, name, _ in FIGURES}
    corner = CROSSINGS[:1]
    assert "| charge gain (mV/fC) | 1 |" in markdown({corner[0].name: full}, corner)
    short = dict(full)
    del short["noise.enc_e"]
    with pytest.raises(KeyError):
        markdown({corner[0].name: short}, corner)


def test_one_crossing_on_the_schematic():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    table = run_crossings(NETLIST, CROSSINGS[:1])
    figures = table[CROSSINGS[0].name]
    assert 15 < figures["supply.idd_ua"] < 20
    assert 8 < figures["charge.gain_mv_fc"] < 13


def test_sample_spread_takes_least_and_greatest_in_either_order():
    corner = CROSSINGS[:1]
    low = {f"{bench}.{name}": 1.0 for bench, name, _ in FIGURES}
    high = {key: 3.0 for key in low}
    for first, second in ((low, high), (high, low)):
        table = {f"{corner[0].name}/sample 1": first, f"{corner[0].name}/sample 2": second}
        assert "| charge gain (mV/fC) | 1 | 3 |" in sample_spread(table, corner)


def test_sample_spread_without_samples_fails():
    with pytest.raises(UmbisError, match="no samples"):
        sample_spread({CROSSINGS[0].name: {}}, CROSSINGS[:1])


@pytest.mark.parametrize("samples", [-1, 1.5, True])
def test_bad_sample_count_fails(samples):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    with pytest.raises(UmbisError, match="samples must be a whole number"):
        run_crossings(NETLIST, CROSSINGS[:1], samples=samples)
