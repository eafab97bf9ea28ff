# ----------------------------------------------------------------------------
# test_benches.py : bench figures against hand calculations
# ----------------------------------------------------------------------------

import dataclasses
import json

import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa.spec import csa_conditions
from umbis.kit import corners
from umbis.spice import SpiceError, run_deck

NETLIST = PROJECT_ROOT / "build" / "csa" / "csa.spice"
SIZING = json.loads((PROJECT_ROOT / "blocks" / "csa" / "sizing.json").read_text())

# MIM area and edge terms of the kit's nominal corner
MIM_FF_PER_UM2 = 2.0
MIM_EDGE_UM = 0.15


@pytest.fixture(scope="module")
def typical():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    return next(corner for corner in corners() if corner.name == "tt")


def bench(name):
    return PROJECT_ROOT / "benches" / "csa" / f"{name}.sp"


def conditions(**changes):
    """The CSA's bench conditions include, with some conditions changed."""
    return dataclasses.replace(csa_conditions(), **changes).spice()


def test_charge_gain_matches_feedback_capacitor(typical, tmp_path):
    side = SIZING["caps"]["cf"]["w"]
    square_ff = MIM_FF_PER_UM2 * (side + MIM_EDGE_UM) ** 2
    hand = 1.0 / (square_ff / 2.0) * 1e3
    figures = run_deck(bench("charge"), typical, NETLIST, tmp_path, conditions=conditions())
    print(f"charge gain {figures['gain_mv_fc']:.3f} mV/fC, hand {hand:.3f} mV/fC")
    assert figures["gain_mv_fc"] == pytest.approx(hand, rel=0.05)


def test_supply_current_matches_branch_budget(typical, tmp_path):
    devices = SIZING["devices"]
    unit_ua = SIZING["ibias_ua"] / devices["nbias"]["count"]
    tail = devices["tail"]["count"] * unit_ua
    sinks = 2 * devices["fold_sink"]["count"] * unit_ua
    bias = (devices["vbp1_sink"]["count"] + devices["vbp2_sink"]["count"] + devices["vbn2_source"]["count"]) * unit_ua
    follower = devices["follower_sink"]["count"] * unit_ua
    # The folding sinks carry the tail too, so VDD feeds the tail and the two
    # cascode branches, which together equal the sinks.
    hand = SIZING["ibias_ua"] + max(tail, sinks) + bias + follower
    figures = run_deck(bench("supply"), typical, NETLIST, tmp_path, conditions=conditions())
    print(f"supply {figures['idd_ua']:.3f} uA, hand {hand:.3f} uA")
    assert figures["idd_ua"] == pytest.approx(hand, rel=0.10)


@pytest.mark.parametrize("detector_f", [1e-12, 2e-12])
def test_noise_bench_reads_a_known_noise_source(typical, tmp_path, summary, detector_f):
    # An ideal integrator whose only noise is a 60 kohm resistor in series
    # with its input: the bench's ENC must match the closed form for white
    # series noise on Cdet + Cf, with the detector of the conditions.
    from umbis.enc import enc_closed_form

    netlist = PROJECT_ROOT / "tests" / "cases" / "ideal_csa.spice"
    figures = run_deck(bench("noise"), typical, netlist, tmp_path, conditions=conditions(detector_f=detector_f))
    density = 4 * 1.380649e-23 * (typical.temp + 273.15) * 60e3
    hand = enc_closed_form(density, 0.0, 1.0, detector_f + 100e-15, 1e-6, 2).total
    summary.append(f"noise bench on the ideal integrator, {detector_f * 1e12:g} pF: ENC {figures['enc_e']:.2f} e-, "
                   f"closed form {hand:.2f} e-")
    assert figures["enc_e"] == pytest.approx(hand, rel=0.02)


def test_supply_current_follows_the_bias_current(typical, tmp_path, summary):
    # Every branch mirrors IBIAS, so the supply current scales with it.
    nominal = run_deck(bench("supply"), typical, NETLIST, tmp_path / "nominal", conditions=conditions())
    raised = run_deck(bench("supply"), typical, NETLIST, tmp_path / "raised", conditions=conditions(ibias_a=1.5e-6))
    ratio = raised["idd_ua"] / nominal["idd_ua"]
    summary.append(f"supply bench at 1.5 uA into IBIAS: {raised['idd_ua']:.3f} uA, {ratio:.4f} times the "
                   f"{nominal['idd_ua']:.3f} uA at 1 uA")
    assert ratio == pytest.approx(1.5, rel=0.02)


def test_bench_without_the_conditions_fails(typical, tmp_path):
    with pytest.raises(SpiceError, match="supply.sp at tt failed"):
        run_deck(bench("supply"), typical, NETLIST, tmp_path)
    log = (tmp_path / "run.log").read_text()
    assert "Undefined parameter [v_ref]" in log and "fatal error" in log
