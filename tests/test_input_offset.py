# ----------------------------------------------------------------------------
# test_input_offset.py : IN held at VREF in the RST-low benches
# ----------------------------------------------------------------------------

import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa.spec import csa_conditions
from umbis.checks import CheckError, input_offset, worst_input_offset
from umbis.kit import corners
from umbis.spice import FAILURE, SpiceError, corner_header, parse_figures, run_deck, run_many

RST_LOW_BENCHES = ("supply", "openloop", "noise")
NETLIST = PROJECT_ROOT / "build" / "csa" / "csa.spice"


# ----------------------------------------------------------------------------
# Limit and bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [9.99, -9.99, 0.0])
def test_inside_limit_passes(value):
    assert input_offset({"vin_offset_mv": value}, "case") == value


@pytest.mark.parametrize("value", [10.01, -10.01, 10.0])
def test_just_past_limit_fails(value):
    with pytest.raises(CheckError, match="limit"):
        input_offset({"vin_offset_mv": value}, "case")


def test_missing_figure_fails():
    with pytest.raises(CheckError, match="no vin_offset_mv"):
        input_offset({"idd_ua": 16.8}, "case")


@pytest.mark.parametrize("value", [float("nan"), "0.1", None, True])
def test_garbled_figure_fails(value):
    with pytest.raises(CheckError, match="not a number"):
        input_offset({"vin_offset_mv": value}, "case")


def test_garbled_output_line_fails():
    with pytest.raises(SpiceError, match="not a number"):
        parse_figures("vin_offset_mv = 1.2e-3x\n", "case")


def test_worst_offset_either_order():
    small, large = {"vin_offset_mv": 0.4}, {"vin_offset_mv": -3.0}
    assert worst_input_offset({"a": small, "b": large}) == ("b", -3.0)
    assert worst_input_offset({"b": large, "a": small}) == ("b", -3.0)


def test_no_runs_fails():
    with pytest.raises(CheckError):
        worst_input_offset({})


def test_one_bad_run_fails_the_set():
    with pytest.raises(CheckError):
        worst_input_offset({"a": {"vin_offset_mv": 0.1}, "b": {}})


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

def test_corner_header_takes_passive_corners():
    by_name = {corner.name: corner for corner in corners()}
    header = corner_header(by_name["ss_cold"])
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_high.spice" in header and "parameters_cap_high.spice" in header
    assert "res_high__cap_high.spice" in header
    assert ".temp -20" in header

    header = corner_header(by_name["tt"])
    assert "parameters_res_nom.spice" in header and "res_typical__cap_typical.spice" in header


# ----------------------------------------------------------------------------
# Benches void a run off VREF
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", RST_LOW_BENCHES + ("psrr",))
def test_bench_voids_run_off_vref(bench, tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    text = (PROJECT_ROOT / "benches" / "csa" / f"{bench}.sp").read_text()
    assert text.count("if abs(vin_offset_mv) > 50") == 1
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(text.replace("if abs(vin_offset_mv) > 50", "if abs(vin_offset_mv) > 0.001"))
    typical = next(corner for corner in corners() if corner.name == "tt")
    with pytest.raises(SpiceError, match="failed"):
        run_deck(deck, typical, NETLIST, tmp_path / "run", conditions=csa_conditions().spice())
    assert "more than 50 mV from VREF" in (tmp_path / "run" / "run.log").read_text()


def test_fallback_operating_point_counts_as_failure():
    assert FAILURE.search("Note: Transient op started\n")
    assert FAILURE.search("Warning: source stepping failed\n")
    assert not FAILURE.search("Note: Dynamic gmin stepping completed\n")


# ----------------------------------------------------------------------------
# Schematic at every corner
# ----------------------------------------------------------------------------

def test_schematic_holds_input_at_vref():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    jobs, names = [], []
    for corner in corners():
        for bench in RST_LOW_BENCHES:
            jobs.append((PROJECT_ROOT / "benches" / "csa" / f"{bench}.sp", corner, NETLIST))
            names.append(f"{bench} at {corner.name}")
    results = dict(zip(names, run_many(jobs, conditions=csa_conditions().spice())))

    assert len(results) == 15
    where, worst = worst_input_offset(results)
    print(f"worst |V(IN) - VREF| = {abs(worst):.3f} mV ({where})")
