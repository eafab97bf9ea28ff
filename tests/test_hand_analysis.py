# ----------------------------------------------------------------------------
# test_hand_analysis.py : the CSA's hand-form figures
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from umbis import PROJECT_ROOT, hand, kit
from umbis.blocks.csa import hand_analysis as analysis
from umbis.blocks.csa.devices import load_sizing

NETLIST = PROJECT_ROOT / "build" / "csa" / "csa.spice"
SIZING = load_sizing(PROJECT_ROOT / "blocks" / "csa" / "sizing.json")
TYPICAL = next(corner for corner in kit.corners() if corner.name == "tt")


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("hand_value, missed", [(1.199, False), (1.201, True), (0.801, False), (0.799, True)])
def test_row_miss_just_either_side_of_20_percent(hand_value, missed):
    assert analysis.Row("(x)", "figure", "V", hand_value, 1.0).missed is missed


@pytest.mark.parametrize("hand_value, missed", [(61.0 + 1.583, False), (61.0 + 1.585, True),
                                                (61.0 - 1.583, False), (61.0 - 1.585, True)])
def test_gain_row_miss_just_either_side_of_1_58_db(hand_value, missed):
    assert analysis.Row("(x)", "gain", "dB", hand_value, 61.0, absolute=True).missed is missed


def test_row_without_a_number_counts_as_a_miss():
    assert analysis.Row("(x)", "figure", "V", math.nan, 1.0).missed
    assert analysis.Row("(x)", "figure", "V", 1.0, 0.0).missed


# ----------------------------------------------------------------------------
# Devices from the printed operating point
# ----------------------------------------------------------------------------

def printed(**changes):
    figures = {"node_tail": 0.68, "node_fold_out": 0.18, "node_pm_out": 0.98, "node_core_out": 0.46,
               "node_out": 0.27, "node_vref": 0.27}
    for role in analysis.ROLES:
        figures.update({f"{role}_id": 1e-6, f"{role}_gm": 2e-5, f"{role}_gds": 1e-7, f"{role}_gmbs": 4e-6,
                        f"{role}_vgs": 0.5, f"{role}_vds": 0.3, f"{role}_vth": 0.45, f"{role}_vdsat": 0.08,
                        f"{role}_cgg": 1e-15, f"{role}_cgd": -1e-16, f"{role}_capbd": 0.0})
    figures.update(changes)
    return figures


def test_devices_add_up_their_units():
    found, nodes = analysis.devices(printed(), SIZING, 1.2)
    sinks = next(device for device in SIZING.transistors if device.role == "fold_sink")
    assert found["fold_sink_out"].count == sinks.count
    assert found["fold_sink_out"].gm == pytest.approx(sinks.count * 2e-5)
    assert found["fold_sink_out"].ro == pytest.approx(1 / (sinks.count * 1e-7))
    assert found["pair_out"].overdrive == pytest.approx(0.05)
    assert found["ncasc_out"].vsb == pytest.approx(0.18)
    assert found["pcasc_out"].vsb == pytest.approx(1.2 - 0.98)
    assert nodes["vref"] == 0.27


@pytest.mark.parametrize("missing", ["pair_out_gm", "tail_vdsat", "node_fold_out"])
def test_devices_refuse_a_missing_figure(missing):
    figures = printed()
    del figures[missing]
    with pytest.raises(analysis.HandAnalysisError, match=missing):
        analysis.devices(figures, SIZING, 1.2)


def test_overdrive_below_threshold_takes_vdsat():
    found, _ = analysis.devices(printed(pair_out_vgs=-0.448, pair_out_vth=0.45, pair_out_vdsat=-0.074),
                                SIZING, 1.2)
    value, note = analysis.overdrive(found["pair_out"])
    assert value == pytest.approx(0.074)
    assert "vdsat of 74 mV" in note
    value, note = analysis.overdrive(found["tail"])
    assert value == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# Hand figures from chosen numbers
# ----------------------------------------------------------------------------

def test_figures_follow_the_equations():
    found, _ = analysis.devices(printed(), SIZING, 1.2)
    noise = {role: analysis.DeviceNoise(white=1e-16, flicker=1e-12, exponent=1.0) for role in analysis.ROLES}
    simulated = {"openloop.dc_gain_db": 60.0, "core_resistance": 2e7, "core_capacitance": 2.2e-13,
                 "pole_hz": 3e4, "unity_hz": 3e7, "node_vref": 0.27, "node_fold_out": 0.18,
                 "noise.enc_e": 250.0}
    simulated.update({f"input_noise_{index}": 5e-8 for index in analysis.NOISE_POINTS.values()})
    rows = {(row.equation, row.figure): row for row in analysis.figures(found, noise, simulated, SIZING, TYPICAL)}

    pair, sink = found["pair_out"], found["fold_sink_out"]
    ncasc, pcasc, mirror = found["ncasc_out"], found["pcasc_out"], found["pmirror_out"]
    # (3.1): 2 * 1 uA / 50 mV = 40 uS for the one pair instance
    assert rows[("(3.1)", "Gm of one input device, 2 ID / Vov")].hand == pytest.approx(40.0)
    # (3.3) by hand from the same numbers
    upper = pcasc.gm * pcasc.ro * mirror.ro
    lower = ncasc.gm * ncasc.ro * (sink.ro * pair.ro / (sink.ro + pair.ro))
    ro = upper * lower / (upper + lower)
    assert rows[("(3.3)", "Ro at core_out")].hand == pytest.approx(ro / 1e6)
    assert rows[("(3.2)", "core DC gain, op gm and (3.3) Ro")].hand == pytest.approx(20 * math.log10(pair.gm * ro))
    # (3.8): VDD - |Vov1| - |Vov5| - |Vtp| = 1.2 - 0.05 - 0.05 - 0.45 = 0.65 V, so 380 mV above VREF
    assert rows[("(3.8)", "room above VREF before the tail leaves saturation")].hand == pytest.approx(380.0)
    # (3.30) for the pair: 8 k 300.15 K / (3 * 20 uS)
    assert rows[("(3.30)", "thermal density of one input device")].hand == \
        pytest.approx(math.sqrt(8 * hand.BOLTZMANN * 300.15 / (3 * 2e-5)) * 1e9)


# ----------------------------------------------------------------------------
# The committed schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    folder = tmp_path_factory.mktemp("hand")
    simulated = analysis.simulate(NETLIST, TYPICAL, folder / "circuit")
    found, _ = analysis.devices(simulated, SIZING, TYPICAL.vdd)
    noise = analysis.device_noise(found, TYPICAL, folder / "devices")
    return simulated, found, noise


def test_device_noise_adds_up_to_the_core_noise_run(schematic_run, summary):
    # A second simulation of the same noise: each device's own noise run,
    # referred to the input through the op, against the core's noise run.
    # The fold nodes pass only part of the pair's current to the cascodes,
    # so the mirror and the p cascode are referred through that part.
    simulated, found, noise = schematic_run
    pair, sink, mirror = found["pair_out"], found["fold_sink_out"], found["pmirror_out"]
    ncasc = found["ncasc_out"]
    fold = hand.parallel(sink.ro, pair.ro)
    split = fold / (fold + 1 / (ncasc.gm + ncasc.gmb))
    for frequency, index in analysis.NOISE_POINTS.items():
        density = {role: float(noise[role].density(frequency)) for role in found}
        total = (2 * density["pair_out"] + 2 * (sink.gm / pair.gm) ** 2 * density["fold_sink_out"]
                 + 2 * (mirror.gm / pair.gm / split) ** 2 * density["pmirror_out"]
                 + 2 * (1 / fold / pair.gm) ** 2 * density["ncasc_out"]
                 + 2 * (1 / mirror.ro / pair.gm / split) ** 2 * density["pcasc_out"])
        simulated_density = simulated[f"input_noise_{index}"]
        summary.append(f"input noise at {frequency:.0e} Hz: devices {math.sqrt(total) * 1e9:.2f} nV/rtHz, "
                       f"core run {simulated_density * 1e9:.2f} nV/rtHz")
        assert math.sqrt(total) == pytest.approx(simulated_density, rel=0.05)


def test_full_cascode_form_gives_the_node_impedance(schematic_run):
    simulated, found, _ = schematic_run
    pair, sink, mirror = found["pair_out"], found["fold_sink_out"], found["pmirror_out"]
    ncasc, pcasc = found["ncasc_out"], found["pcasc_out"]

    def cascode(device, source):
        return device.ro + (1 + (device.gm + device.gmb) * device.ro) * source

    ro = hand.parallel(cascode(pcasc, mirror.ro), cascode(ncasc, hand.parallel(sink.ro, pair.ro)))
    assert ro == pytest.approx(simulated["core_resistance"], rel=0.05)


def test_document_names_its_run(schematic_run, tmp_path):
    simulated, found, noise = schematic_run
    rows = analysis.figures(found, noise, simulated, SIZING, TYPICAL)
    run = analysis.describe_run("umbis hand", PROJECT_ROOT / "blocks" / "csa" / "sizing.json")
    text = analysis.render(rows, found, TYPICAL, run)
    assert text.startswith(f".. Generated by {run}. Edits are lost on the next run.\n")
    assert "and no commit" in text
    assert f"{sum(row.missed for row in rows)} of {len(rows)} rows miss" in text
    for row in rows:
        assert f"   * - {row.equation}" in text
    assert {row.equation for row in rows} >= {"(3.1)", "(3.2)", "(3.3)", "(3.4)", "(3.5)", "(3.8)", "(3.14)",
                                              "(3.23)", "(3.24)", "(3.27)", "(3.30)", "(3.31)"}


def test_run_names_the_sizing_by_its_digest_and_no_commit(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text((PROJECT_ROOT / "blocks" / "csa" / "sizing.json").read_text())
    first = analysis.describe_run("umbis hand", sizing)
    assert first.startswith(f"``umbis hand`` from {sizing} (SHA-256 ")
    assert "commit" not in first
    assert analysis.describe_run("umbis hand", sizing) == first
    sizing.write_text(sizing.read_text().replace('"l": 0.85', '"l": 0.9'))
    assert analysis.describe_run("umbis hand", sizing) != first


def test_run_of_a_missing_sizing_fails(tmp_path):
    with pytest.raises(analysis.HandAnalysisError, match="cannot be read"):
        analysis.describe_run("umbis hand", tmp_path / "absent.json")


def test_two_runs_write_the_same_bytes(tmp_path):
    # signoff/csa.toml holds the committed document to a rebuilt one, which
    # needs ngspice to repeat itself to the last printed digit.
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    sizing = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"
    for name in ("first", "second"):
        analysis.generate(NETLIST, sizing, TYPICAL, tmp_path / f"{name}.rst", "umbis hand", tmp_path / name)
    assert (tmp_path / "first.rst").read_bytes() == (tmp_path / "second.rst").read_bytes()


def test_command_writes_under_build_by_default():
    from umbis.cli import parser
    assert parser().parse_args(["hand"]).out == Path("build/hand/hand_analysis.rst")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(analysis.HandAnalysisError, match="does not exist"):
        analysis.simulate(tmp_path / "absent.spice", TYPICAL, tmp_path / "run")


def test_command_refuses_an_unknown_corner(capsys):
    from umbis.cli import main
    assert main(["hand", "--corner", "nocorner"]) == 1
    assert "unknown corner nocorner" in capsys.readouterr().err
