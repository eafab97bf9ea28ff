# ----------------------------------------------------------------------------
# test_benches.py : bench figures against hand calculations
# ----------------------------------------------------------------------------

import json

import pytest

from umbis import PROJECT_ROOT
from umbis.kit import corners
from umbis.spice import run_deck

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


def test_charge_gain_matches_feedback_capacitor(typical, tmp_path):
    side = SIZING["caps"]["cf"]["w"]
    square_ff = MIM_FF_PER_UM2 * (side + MIM_EDGE_UM) ** 2
    hand = 1.0 / (square_ff / 2.0) * 1e3
    figures = run_deck(bench("charge"), typical, NETLIST, tmp_path)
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
    figures = run_deck(bench("supply"), typical, NETLIST, tmp_path)
    print(f"supply {figures['idd_ua']:.3f} uA, hand {hand:.3f} uA")
    assert figures["idd_ua"] == pytest.approx(hand, rel=0.10)


def test_noise_bench_reads_a_known_noise_source(typical, tmp_path, summary):
    # An ideal integrator whose only noise is a 60 kohm resistor in series
    # with its input: the bench's ENC must match the closed form for white
    # series noise on Cdet + Cf.
    from umbis.enc import enc_closed_form

    netlist = PROJECT_ROOT / "tests" / "cases" / "ideal_csa.spice"
    figures = run_deck(bench("noise"), typical, netlist, tmp_path)
    density = 4 * 1.380649e-23 * (typical.temp + 273.15) * 60e3
    hand = enc_closed_form(density, 0.0, 1.0, 1e-12 + 100e-15, 1e-6, 2).total
    summary.append(f"noise bench on the ideal integrator: ENC {figures['enc_e']:.2f} e-, closed form {hand:.2f} e-")
    assert figures["enc_e"] == pytest.approx(hand, rel=0.02)
