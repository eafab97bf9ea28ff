# ----------------------------------------------------------------------------
# test_square_law.py : the thesis's square-law sizing of the CSA
# ----------------------------------------------------------------------------

import json
import math

import pytest

from umbis import PROJECT_ROOT, kit
from umbis.blocks.csa import square_law
from umbis.blocks.csa.devices import TOPOLOGY, load_sizing
from umbis.blocks.csa.spec import load_spec
from umbis.blocks.csa.square_law import DeviceConstants, SquareLawError, Verdict
from umbis.cli import main

COMMITTED = json.loads((PROJECT_ROOT / "blocks" / "csa" / "first_cut.json").read_text())
LIMITS = PROJECT_ROOT / "signoff" / "csa.limits.toml"
SPEC = PROJECT_ROOT / "blocks" / "csa" / "spec.toml"


def constants():
    """Device constants with numbers chosen here, near those of the kit at tt."""
    return {
        kit.NFET_LVT:    DeviceConstants(kit.NFET_LVT, 4.0, 1.0, 0.735, 0.6, 0.485, 35e-6, 254e-6, 3.8e-6, 21.8e-15),
        kit.PFET_LVT:    DeviceConstants(kit.PFET_LVT, 4.0, 1.0, 0.692, 0.6, 0.442, 6.4e-6, 49e-6, 0.96e-6, 19.5e-15),
        kit.NFET_NATIVE: DeviceConstants(kit.NFET_NATIVE, 4.0, 0.9, 0.285, 0.6, 0.035, 47.6e-6, 276e-6, 20e-6, 6.2e-15),
    }


def spec_with_limits(tmp_path, old, new):
    """The committed spec over a copy of the limits file with one piece of text replaced."""
    text = LIMITS.read_text()
    assert old in text
    limits = tmp_path / "csa.limits.toml"
    limits.write_text(text.replace(old, new, 1))
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace('limits = "signoff/csa.limits.toml"', f'limits = "{limits}"'))
    return load_spec(spec)


# ----------------------------------------------------------------------------
# Hand formulas against hand calculations
# ----------------------------------------------------------------------------

def test_probe_constants():
    # Vov = 0.75 - 0.5 = 0.25 V; K' = 2 * 25 uA * 1 um / (4 um * 0.0625 V2) = 200 uA/V2
    # VAL = 25 uA / (2.5 uS * 1 um) = 10 V/um; cgg per area = 20 fF / 4 um2 = 5 fF/um2
    device = DeviceConstants(kit.NFET_LVT, 4.0, 1.0, 0.75, 0.6, 0.5, 25e-6, 150e-6, 2.5e-6, 20e-15)
    assert device.overdrive == pytest.approx(0.25)
    assert device.k_prime == pytest.approx(200e-6)
    assert device.early_per_length == pytest.approx(10.0)
    assert device.gate_capacitance == pytest.approx(5e-15)


def test_width_over_length():
    # 2 * 2 uA / (100 uA/V2 * 0.04 V2) = 1.0 and 2 * 1 uA / (50 uA/V2 * 0.01 V2) = 4.0
    assert square_law.width_over_length(2e-6, 0.2, 100e-6) == pytest.approx(1.0)
    assert square_law.width_over_length(1e-6, 0.1, 50e-6) == pytest.approx(4.0)


def test_white_density_for_enc():
    # CR-RC2 with tau = 0.5 us: ENC2 = C2 d (pi/16) / (2 pi tau) / (peak q)2 = C2 d / (32 tau) / (peak q)2,
    # with peak = 2 e^-2 = 0.270671. For 300 e- on 1 pF:
    # d = (300 * 0.270671 * 1.602177e-19)2 * 32 * 0.5e-6 / 1e-24 = 2.7077e-15 V2/Hz
    expected = (300 * 2 * math.exp(-2) * 1.602176634e-19) ** 2 * 32 * 0.5e-6 / 1e-24
    assert expected == pytest.approx(2.7077e-15, rel=1e-4)
    assert square_law.white_density_for_enc(300, 1e-12, 1e-6, 2) == pytest.approx(expected, rel=1e-6)


def test_pair_transconductance():
    # (3.27) with (3.30): eni2 = 2 (8kT / 3Gm1)(1 + Gm3/Gm1). At 300 K, Gm3 = Gm1 and 1e-15 V2/Hz:
    # Gm1 = 2 * 2 * 8 * 1.380649e-23 * 300 / 3 / 1e-15 = 44.18 uS
    assert square_law.pair_transconductance(1e-15, 1.0, 300.0) == pytest.approx(44.18e-6, rel=1e-3)
    # Gm3 = Gm1 / 2: 2 * 1.5 * 1.104519e-20 / 1e-15 = 33.14 uS
    assert square_law.pair_transconductance(1e-15, 0.5, 300.0) == pytest.approx(33.14e-6, rel=1e-3)


def test_loop_figures():
    # beta = 100 fF / 1.1 pF; A = 100 / (0.8 * 0.1) = 1250
    assert square_law.feedback_factor(100e-15, 1e-12, 0.0) == pytest.approx(1 / 11)
    assert square_law.needed_gain(100, 0.8, 0.1) == pytest.approx(1250.0)
    # 0.8 * 0.1 * 50 uS / 200 fF = 2e7 rad/s
    assert square_law.crossover(50e-6, 200e-15, 0.8, 0.1) == pytest.approx(2e7)
    # gm = 2e7 * 0.5 pF / tan(90 - PM): 10 uS at 45 deg, 17.32 uS at 60 deg
    assert square_law.follower_transconductance(2e7, 0.5e-12, 45) == pytest.approx(10e-6)
    assert square_law.follower_transconductance(2e7, 0.5e-12, 60) == pytest.approx(17.32e-6, rel=1e-3)
    with pytest.raises(SquareLawError, match="phase margin of 90"):
        square_law.follower_transconductance(2e7, 0.5e-12, 90)


def test_cascode_gain_maps_the_roles(monkeypatch):
    monkeypatch.setitem(square_law.OVERDRIVE, "pair", 0.1)
    monkeypatch.setitem(square_law.OVERDRIVE, "ncasc", 0.1)
    found = {
        kit.NFET_LVT: DeviceConstants(kit.NFET_LVT, 4.0, 1.0, 0.75, 0.6, 0.5, 10e-6, 1e-4, 1e-6, 1e-14),
        kit.PFET_LVT: DeviceConstants(kit.PFET_LVT, 4.0, 1.0, 0.75, 0.6, 0.5, 5e-6, 1e-4, 1e-6, 1e-14),
    }
    # VAL 10 V/um (n) and 5 V/um (p). Gm1 = 2 * 2 uA / 0.1 V = 40 uS; VAL8 L8 / Vov8 = 10 * 1 / 0.1 = 100
    # pair 5 * 0.5 / 2 uA = 1.25 Mohm, sink 10 * 2 / 3 uA = 6.667 Mohm, mirror 5 * 1 / 1 uA = 5 Mohm
    # in parallel 1 / (0.8 + 0.15 + 0.2) uS = 0.8696 Mohm; Av = 40 uS * 100 * 0.8696 Mohm = 3478
    lengths = {"pair": 0.5, "fold_sink": 2.0, "ncasc": 1.0, "pmirror": 1.0}
    gain = square_law.cascode_gain(found, 2e-6, 3e-6, 1e-6, lengths)
    assert gain == pytest.approx(40e-6 * 100 / 1.15e-6, rel=1e-9)
    assert gain == pytest.approx(3478, rel=1e-3)


def test_shape_of_a_unit():
    # W/L 2 at 0.5 um is 1 um in one finger, or two of 0.5 um for the pair
    assert square_law._shape(2.0, 0.5, kit.PFET_LVT) == (1.0, 0.5, 1)
    assert square_law._shape(2.0, 0.5, kit.PFET_LVT, even=True) == (0.5, 0.5, 2)
    # 12 um is cut into three fingers of 4 um; a W below the kit's least takes 0.42 um
    assert square_law._shape(12.0, 1.0, kit.NFET_LVT) == (4.0, 1.0, 3)
    assert square_law._shape(0.1, 1.0, kit.NFET_LVT) == (0.42, 1.0, 1)
    # Lengths are rounded up to the 5 nm grid
    assert square_law._shape(1.0, 1.2341, kit.NFET_LVT)[1] == pytest.approx(1.235)


# ----------------------------------------------------------------------------
# Hand sizing
# ----------------------------------------------------------------------------

def test_hand_sizing_meets_its_own_hand_figures(tmp_path):
    spec = load_spec()
    design = square_law.hand_sizing(spec, constants())

    assert design.enc <= spec.bounds("enc")[1]
    assert design.supply_current <= spec.bounds("supply_current")[1] * 1e-6
    assert 20 * math.log10(design.gain) >= spec.bounds("dc_gain")[0]
    assert design.gain >= design.needed_gain * (1 - 1e-9)

    # Whole units of IBIAS / 2, the tail shared by the two pair devices
    unit = spec.ibias_a / 2
    assert design.unit_current == pytest.approx(0.5e-6)
    assert design.pair_current == pytest.approx(design.parts["tail"].count * unit / 2)
    assert design.sink_current == pytest.approx(design.parts["fold_sink"].count * unit)
    assert design.parts["nbias"].count == 2


def test_hand_sizing_writes_the_committed_format(tmp_path):
    design = square_law.hand_sizing(load_spec(), constants())
    path = square_law.write_sizing(design.sizing, tmp_path / "sizing.json")
    sizing = load_sizing(path)
    assert json.loads(path.read_text()) == design.sizing
    assert [device.role for device in sizing.transistors] == list(TOPOLOGY)

    data = design.sizing
    assert data["vref_v"] == COMMITTED["vref_v"] == 0.27
    assert data["caps"]["cc"] == COMMITTED["caps"]["cc"]
    assert data["reset_resistor"] == COMMITTED["reset_resistor"]
    for role, device in data["devices"].items():
        assert device["model"] == COMMITTED["devices"][role]["model"]
        for size in ("w", "l"):
            assert device[size] / 0.005 == pytest.approx(round(device[size] / 0.005), abs=1e-6), (role, size)
        kit.check_transistor(device["model"], device["w"], device["l"])

    devices = data["devices"]
    assert devices["pair"]["nf"] % 2 == 0 and devices["pair"]["l"] >= 0.45
    assert devices["follower"]["nf"] == 1 and devices["reset_switch"]["nf"] == 1


@pytest.mark.parametrize("spec_path", [None, PROJECT_ROOT / "tests" / "cases" / "variant_spec.toml"],
                         ids=["csa", "variant"])
def test_cf_sets_the_middle_of_the_gain_row(spec_path):
    # 1 / Cf at the geometric middle of the bounds, Cf = 2.0 fF/um2 (w + 0.15 um)2 / 2,
    # to the 0.01 um step of the side
    spec = load_spec(spec_path)
    least, most = spec.bounds("charge_gain")
    side = square_law.feedback_side(spec)
    feedback = 2.0e-15 * (side + 0.15) ** 2 / 2
    assert feedback * math.sqrt(least * most) * 1e12 == pytest.approx(1.0, abs=2 * 0.005 / (side + 0.15))
    if spec_path is None:
        assert side == 9.91


def test_enc_of_one_electron_has_no_square_law_point(tmp_path):
    spec = spec_with_limits(tmp_path, "max     = 400", "max     = 1")
    with pytest.raises(SquareLawError, match="no square-law sizing serves .*enc row's 0.9 e-.*supply_current"):
        square_law.hand_sizing(spec, constants())


def test_missing_constants():
    found = constants()
    del found[kit.NFET_NATIVE]
    with pytest.raises(SquareLawError, match="no device constants for sky130_fd_pr__nfet_03v3_nvt"):
        square_law.hand_sizing(load_spec(), found)


def test_missing_spec_file(tmp_path):
    with pytest.raises(SquareLawError, match="does not exist"):
        square_law.run(spec=tmp_path / "spec.toml", folder=tmp_path)


def test_garbled_spec_file(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('block = "csa"\n[conditions\n')
    with pytest.raises(SquareLawError, match="cannot be read"):
        square_law.run(spec=path, folder=tmp_path)


def test_command_refuses_a_folder_as_its_output(tmp_path, capsys):
    assert main(["square-law", "--out", str(tmp_path)]) == 1
    assert "because it is a folder" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_verdict_states():
    assert Verdict("enc", "noise.enc_e", "tt", 399.0, -math.inf, 400.0, "e-", False).status == "met"
    assert Verdict("enc", "noise.enc_e", "tt", 401.0, -math.inf, 400.0, "e-", False).status == "missed"
    assert Verdict("enc", "noise.enc_e", "tt", None, -math.inf, 400.0, "e-", False).status == "no figure"


def test_a_bench_that_failed_is_never_met():
    spec = load_spec()
    figures = {"tt": {"supply.idd_ua": 6.0, "charge.gain_mv_fc": 9.9}}
    failures = {"tt": {"openloop": "openloop.sp at tt failed", "noise": "noise.sp at tt failed"}}
    found, unmeasured = square_law.verdicts(spec, 5000.0, figures, failures)
    states = {verdict.row: verdict for verdict in found}
    assert states["supply_current"].status == "met"
    assert states["charge_gain"].status == "met"
    assert states["dc_gain"].status == "no figure" and "openloop.sp" in states["dc_gain"].reason
    assert states["enc"].status == "no figure"
    assert states["area"].status == "met" and states["area"].corner == "layout"
    assert "phase_margin" in unmeasured and "charge_gain_mismatch" not in unmeasured


# ----------------------------------------------------------------------------
# End to end at tt
# ----------------------------------------------------------------------------

def test_run_at_tt(summary):
    typical = square_law.typical_corner()
    folder = square_law.BUILD / "test_tt"
    result = square_law.run(corners=[typical], folder=folder)

    assert result.sizing_path == folder / "sizing.json"
    assert load_sizing(result.sizing_path).transistors
    assert result.netlist == folder / "csa.spice" and result.netlist.is_file()
    assert 0 < result.area < result.committed_area * 2

    # Constants within the ranges a designer expects of a 130 nm process
    nfet, pfet = result.constants[kit.NFET_LVT], result.constants[kit.PFET_LVT]
    assert 100e-6 < nfet.k_prime < 600e-6 and 20e-6 < pfet.k_prime < 150e-6
    assert 0.3 < nfet.threshold < 0.7 and 0.3 < pfet.threshold < 0.7
    assert nfet.overdrive == pytest.approx(square_law.PROBE_OVERDRIVE, abs=0.01)

    rows = {verdict.row for verdict in result.verdicts}
    assert {"charge_gain", "dc_gain", "enc", "supply_current", "area"} <= rows
    for verdict in result.verdicts:
        assert verdict.status in ("met", "missed"), (verdict.row, verdict.reason)
    supply = next(verdict for verdict in result.verdicts if verdict.row == "supply_current")
    assert supply.value == pytest.approx(result.design.supply_current * 1e6, rel=0.2)

    lines = square_law.report(result)
    assert any(line.startswith("Layout area") for line in lines)
    summary.extend(["square-law sizing at tt:"] + [f"  {verdict.row}: {verdict.value:.4g} {verdict.unit} "
                                                   f"{verdict.status}" for verdict in result.verdicts])
