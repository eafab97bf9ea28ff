# ----------------------------------------------------------------------------
# test_reset_temperature.py : reset path with the resistor's drift put back
# ----------------------------------------------------------------------------

import math
import subprocess
import sys

import pytest

from umbis import PROJECT_ROOT, kit
from umbis.blocks.csa import reset_temperature as method

ROWS = [("charge_gain", "charge.gain_mv_fc", 8.5, 11.5), ("phase_margin_reset", "loop.phase_margin_reset_deg", 45, math.inf)]


def _points(corner, residues, gains=(10.0, 10.0)):
    return {(corner, 4.0, variant): {"residue_mv": residue, "gain_mv_fc": gain, "pedestal_mv": 5.0}
            for variant, residue, gain in zip(method.VARIANTS, residues, gains)}


def _missed(judged):
    return {(item.name, item.corner) for item in judged if item.missed}


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def test_scaled_residue_just_past_the_bound_misses():
    points = _points("ss_cold", (0.5, 1.001))
    margins = {("ss_cold", "simulated"): 60.0, ("ss_cold", "scaled"): 60.0}
    judged = method.judge(points, margins, ["ss_cold"], 4.0, 1.0, ROWS)
    assert _missed(judged) == {("residue", "ss_cold")}


def test_the_scaled_figure_decides():
    points = _points("ss_cold", (1.2, 0.999))
    margins = {("ss_cold", "simulated"): 44.0, ("ss_cold", "scaled"): 45.01}
    assert _missed(method.judge(points, margins, ["ss_cold"], 4.0, 1.0, ROWS)) == set()


def test_a_negative_residue_is_judged_by_its_size():
    points = _points("ss_hot", (0.1, -1.01))
    margins = {("ss_hot", "simulated"): 60.0, ("ss_hot", "scaled"): 60.0}
    assert _missed(method.judge(points, margins, ["ss_hot"], 4.0, 1.0, ROWS)) == {("residue", "ss_hot")}


def test_rows_just_past_their_limits_miss():
    points = _points("tt", (0.1, 0.1), gains=(10.0, 11.51))
    margins = {("tt", "simulated"): 50.0, ("tt", "scaled"): 44.99}
    judged = method.judge(points, margins, ["tt"], 4.0, 1.0, ROWS)
    assert _missed(judged) == {("charge_gain", "tt"), ("phase_margin_reset", "tt")}
    low = _points("tt", (0.1, 0.1), gains=(10.0, 8.49))
    assert _missed(method.judge(low, {("tt", "simulated"): 50.0, ("tt", "scaled"): 50.0}, ["tt"], 4.0, 1.0,
                                ROWS)) == {("charge_gain", "tt")}


def test_a_missing_run_fails():
    points = _points("tt", (0.1, 0.1))
    del points[("tt", 4.0, "scaled")]
    with pytest.raises(method.ResetTemperatureError, match="both netlists"):
        method.judge(points, {}, ["tt"], 4.0, 1.0, ROWS)
    with pytest.raises(method.ResetTemperatureError, match="RST-high loop"):
        method.judge(_points("tt", (0.1, 0.1)), {("tt", "simulated"): 50.0}, ["tt"], 4.0, 1.0, ROWS)


@pytest.mark.parametrize("order", [(0.5, 1.0, 2.0, 4.0), (4.0, 2.0, 1.0, 0.5)])
def test_shortest_reset_in_either_order(order):
    residues = {0.5: 3.0, 1.0: 1.2, 2.0: 0.4, 4.0: 0.01}
    points = {("ss_cold", time, "scaled"): {"residue_mv": residues[time]} for time in order}
    assert method.shortest_reset(points, "ss_cold", order, 1.0) == 2.0
    # A residue that rises again after a cleared one ends the run of cleared times
    points[("ss_cold", 1.0, "scaled")] = {"residue_mv": 0.9}
    points[("ss_cold", 2.0, "scaled")] = {"residue_mv": 1.1}
    assert method.shortest_reset(points, "ss_cold", order, 1.0) == 4.0
    points[("ss_cold", 4.0, "scaled")] = {"residue_mv": 1.1}
    assert method.shortest_reset(points, "ss_cold", order, 1.0) is None


def test_rows_come_from_the_limits():
    found = method.rows()
    assert {(name, figure) for name, figure, *_ in found} == {("charge_gain", "charge.gain_mv_fc"),
                                                              ("phase_margin_reset", "loop.phase_margin_reset_deg")}


def test_limits_without_the_reset_margin_fail(tmp_path):
    text = (PROJECT_ROOT / "signoff" / "csa.limits.toml").read_text()
    limits = tmp_path / "csa.limits.toml"
    limits.write_text(text.replace('figure  = "loop.phase_margin_reset_deg"', 'figure  = "loop.other_deg"'))
    with pytest.raises(method.ResetTemperatureError, match="phase_margin_reset_deg"):
        method.rows(limits)


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "csa.limits.toml"
    limits.write_text("[[spec]\nname = ")
    with pytest.raises(Exception, match="cannot be read"):
        method.rows(limits)


# ----------------------------------------------------------------------------
# Decks and netlists
# ----------------------------------------------------------------------------

def test_deck_shortens_the_second_reset_only():
    deck = method.reset_deck(1.5)
    bench = (method.BENCHES / "charge.sp").read_text()
    extra = [line for line in deck.splitlines() if line not in bench.splitlines()]
    assert extra == [".param t_clear   = 1.5u"]


def test_deck_without_the_second_reset_fails(tmp_path, monkeypatch):
    text = (method.BENCHES / "charge.sp").read_text()
    (tmp_path / "charge.sp").write_text(text.replace(".param t_clear   = {t_reset}", ".param t_clear = 4u"))
    monkeypatch.setattr(method, "BENCHES", tmp_path)
    with pytest.raises(method.ResetTemperatureError, match="cannot be retimed"):
        method.reset_deck(1.0)


def test_netlist_without_a_segment_fails(tmp_path):
    netlist = tmp_path / "csa.spice"
    netlist.write_text(".subckt csa IN OUT VSS\nR1 IN OUT 1k\n.ends csa\n")
    with pytest.raises(method.ResetTemperatureError, match="no xhigh_po segment"):
        method.netlist_copies(netlist, kit.corners()[:1], tmp_path / "copies")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(method.ResetTemperatureError, match="does not exist"):
        method.netlist_copies(tmp_path / "none.spice", kit.corners()[:1], tmp_path / "copies")


def test_command_refuses_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "umbis.cli", "reset-temperature", "--netlist",
                           str(tmp_path / "none.spice")], cwd=PROJECT_ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "does not exist" in done.stderr


# ----------------------------------------------------------------------------
# The model's reset resistor
# ----------------------------------------------------------------------------

def test_model_resistor_takes_the_drift(tmp_path):
    from umbis.blocks.csa import model
    from umbis.blocks.csa.devices import load_sizing
    from umbis.temperature import body_coefficients

    sizing = load_sizing(PROJECT_ROOT / "blocks" / "csa" / "sizing.json")
    for corner in (corner for corner in kit.corners() if corner.name in ("ss_cold", "ss_hot")):
        drifted = model.reset_resistance(sizing, corner, tmp_path / corner.name)
        ngspice = model.reset_resistance(sizing, corner, tmp_path / f"{corner.name}_ngspice", drift=False)
        assert drifted / ngspice == pytest.approx(body_coefficients(corner).factor(corner.temp), rel=2e-3)
