# ----------------------------------------------------------------------------
# test_size.py : umbis size end to end at tt, on tables swept for the test
# ----------------------------------------------------------------------------

import json
import re

import numpy as np
import pytest

from umbis import PROJECT_ROOT, kit, lut
from umbis.blocks.csa import devices, model, search
from umbis.blocks.csa.spec import load_spec
from umbis.cli import main
from umbis.spice import cores

LIMITS = PROJECT_ROOT / "signoff" / "csa.limits.toml"
SPEC = PROJECT_ROOT / "blocks" / "csa" / "spec.toml"
INFEASIBLE = PROJECT_ROOT / "tests" / "cases" / "spec_infeasible.toml"
TT = next(corner for corner in kit.corners() if corner.name == "tt")

# A small search, so that a run takes well under a minute on two cores
SMALL = ["--pool", "150", "--starts", "2", "--rounds", "4", "--front", "none", "--no-square-law"]


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """Full tables of the three devices at tt, and the search's narrow ones."""
    folder = tmp_path_factory.mktemp("tables")
    lut.build(list(lut.DEVICES), [TT], folder / "full", workers=max(1, min(4, cores())))
    search.search_tables([TT], folder / "narrow", workers=max(1, min(4, cores())))
    return folder


@pytest.fixture(scope="module")
def tt_spec(tmp_path_factory):
    """The committed spec with only the tt corner of the limits file."""
    folder = tmp_path_factory.mktemp("spec")
    text = re.sub(r"\[\[corner\]\]\n(?:(?!\[\[).)*",
                  lambda found: found.group(0) if 'name    = "tt"' in found.group(0) else "",
                  LIMITS.read_text(), flags=re.S)
    limits = folder / "tt.limits.toml"
    limits.write_text(text)
    spec = folder / "spec.toml"
    # The small search of these tests finds larger points than the full one,
    # so the wiring budgets of OUT and mir are raised to fit their floorplans
    text = SPEC.read_text().replace('limits = "signoff/csa.limits.toml"', f'limits = "{limits}"')
    for old, new in (("OUT      = 70.0", "OUT      = 80.0"), ("mir      = 60.0", "mir      = 80.0")):
        assert old in text, old
        text = text.replace(old, new)
    spec.write_text(text)
    assert [corner.name for corner in kit.corners(limits)] == ["tt"]
    assert set(load_spec(spec).rows) == set(load_spec().rows)
    return spec


def size(arguments, tables, capsys):
    code = main(["size", *arguments, "--tables", str(tables / "full"), "--build", str(tables / "build"),
                 "--workers", str(max(1, min(2, cores())))])
    out, err = capsys.readouterr()
    return code, out, err


# ----------------------------------------------------------------------------
# The search's figures against the scalar model
# ----------------------------------------------------------------------------

POINT = {
    "length":  {"n_unit": 4.0, "p_unit": 6.0, "pair": 0.5, "ncasc": 0.85, "pcasc": 0.85, "pmirror": 3.0,
                "follower": 0.9, "ncasc_bias": 6.0, "pcasc_bias": 6.0},
    "fingers": {"n_unit": 3, "p_unit": 1, "pair": 20, "ncasc": 2, "pcasc": 6, "pmirror": 2,
                "follower": 1, "ncasc_bias": 1, "pcasc_bias": 2},
    "tail": 15, "sink": 11, "follower": 4, "vref": 0.27,
}


def test_search_figures_against_the_scalar_model(tables, summary):
    point = search.Candidates({name: np.array([value]) for name, value in POINT["length"].items()},
                              {name: np.array([value]) for name, value in POINT["fingers"].items()},
                              np.array([POINT["tail"]]), np.array([POINT["sink"]]),
                              np.array([POINT["follower"]]), np.array([POINT["vref"]]))
    spec = load_spec()
    table = search.load_search_tables(TT, tables / "full", tables / "narrow")
    result = search.at_corner(point, TT, table, spec)
    passive = search.passives(TT, tables / "resistor")
    verdict = search.judge(point, [result], spec, [passive])
    sizing = devices.parse_sizing(search.to_sizing(point, verdict, 0, spec))
    scalar = model.predict(sizing, TT, table, tables / "predict", spec.wiring_f(),
                           conditions=spec.conditions)
    figures = scalar.figures

    nodes = {"tail": "tail", "fold": "fold_out", "pm": "pm_out", "mir": "mir", "core_out": "core_out",
             "vbn2": "vbn2", "vbp2": "vbp2"}
    for name, other in nodes.items():
        assert result.nodes[name][0] == pytest.approx(scalar.nodes[other], abs=3e-3), name
    pairs = [
        ("DC gain (dB)",         verdict.figures["dc_gain"][0],        figures["openloop.dc_gain_db"].value, 0.5, "abs"),
        ("supply (uA)",          verdict.figures["supply_current"][0], figures["supply.idd_ua"].value,      0.01, "rel"),
        ("charge gain (mV/fC)",  verdict.figures["charge_low"][0],     figures["charge.gain_mv_fc"].value,  0.01, "rel"),
        ("ENC (e-)",             verdict.figures["enc"][0],            figures["noise.enc_e"].value,        0.05, "rel"),
        ("pedestal (mV)",        verdict.figures["pedestal_mv"][0],    figures["charge.pedestal_mv"].value, 0.02, "rel"),
        ("phase margin (deg)",   verdict.figures["phase_margin"][0],   figures["loop.phase_margin_deg"].value, 3.0, "abs"),
        ("phase margin RST high (deg)", verdict.figures["phase_margin_reset"][0],
         figures["loop.phase_margin_reset_deg"].value, 3.0, "abs"),
    ]
    for label, vectorised, scalar_value, tolerance, kind in pairs:
        summary.append(f"search against model at tt, {label}: {vectorised:.4g} against {scalar_value:.4g}")
        if kind == "abs":
            assert vectorised == pytest.approx(scalar_value, abs=tolerance), label
        else:
            assert vectorised == pytest.approx(scalar_value, rel=tolerance), label


def test_a_garbled_candidate_fails_alone(tables):
    point = search.Candidates({name: np.array([value, value]) for name, value in POINT["length"].items()},
                              {name: np.array([value, value]) for name, value in POINT["fingers"].items()},
                              np.array([POINT["tail"]] * 2), np.array([POINT["sink"]] * 2),
                              np.array([POINT["follower"]] * 2), np.array([POINT["vref"], np.nan]))
    spec = load_spec()
    table = search.load_search_tables(TT, tables / "full", tables / "narrow")
    both = search.at_corner(point, TT, table, spec)
    alone = search.at_corner(point.take(0), TT, table, spec)
    assert list(both.feasible) == [True, False]
    # The batch runs more solver steps for the garbled point, so the good one moves by a hair
    assert both.gain[0] == pytest.approx(alone.gain[0], rel=1e-6)
    verdict = search.judge(point, [both], spec, [search.passives(TT, tables / "resistor2")])
    assert not verdict.feasible[1] and verdict.failing["bias"][1]


# ----------------------------------------------------------------------------
# umbis size
# ----------------------------------------------------------------------------

def test_two_runs_write_the_same_files(tables, tt_spec, tmp_path, capsys):
    texts = []
    out, report = tmp_path / "sizing.json", tmp_path / "report.md"
    for _ in range(2):
        code, printed, err = size(["--spec", str(tt_spec), "--out", str(out), "--report", str(report), *SMALL],
                                  tables, capsys)
        assert code == 0, err
        texts.append((out.read_text(), report.read_text()))
        out.unlink()
        report.unlink()
    assert texts[0] == texts[1]
    data = json.loads(texts[0][0])
    assert data["generated_by"].startswith("umbis size --spec")
    sizing = devices.parse_sizing(data)
    assert sizing.reset_resistor is not None
    for heading in ("## 1. Area", "## 2. Predicted figures", "## 3. Devices", "## 4. What binds",
                    "## 6. Area against ENC"):
        assert heading in texts[0][1]
    # The report names the specification given, and has no first cut for it
    assert f"from {tt_spec} and the limits in {tt_spec.parent / 'tt.limits.toml'}." in texts[0][1]
    assert "There is no first cut for this specification" in texts[0][1]
    assert "first_cut.json" not in texts[0][1] and "blocks/csa/spec.toml" not in texts[0][1]


def test_infeasible_spec_fails_with_the_rows_and_the_closest_point(tables, tmp_path, capsys):
    out, report = tmp_path / "sizing.json", tmp_path / "report.md"
    code, printed, err = size(["--spec", str(INFEASIBLE), "--out", str(out), "--report", str(report), *SMALL],
                              tables, capsys)
    assert code == 1
    assert "no point meets the specification" in err
    # The row, the best figure that any point reached and its real shortfall
    found = re.search(r"\n  supply_current: ([\d.]+) uA, bound <= 2\.85 uA, short by ([\d.]+) uA", err)
    assert found, err
    best, short = (float(value) for value in found.groups())
    assert best > 2.85 and short == pytest.approx(best - 2.85, abs=2e-3)
    closest = err[err.index("closest point"):]
    assert re.search(r"supply_current: [\d.]+ uA, bound <= 2\.85 uA, short by [\d.]+ uA \(\d+\.\d% of its bound\)",
                     closest), closest
    assert "on an end of its options: " in closest and "tail units" in closest
    assert not out.exists() and not report.exists()


def test_a_wiring_budget_below_the_floorplan_fails(tables, tt_spec, tmp_path, capsys):
    # The floorplan routes fold_out over tens of um, far more than 1 fF of wire
    spec = tmp_path / "spec.toml"
    spec.write_text(tt_spec.read_text().replace("fold_out = 90.0", "fold_out = 1.0"))
    out, report = tmp_path / "sizing.json", tmp_path / "report.md"
    code, printed, err = size(["--spec", str(spec), "--out", str(out), "--report", str(report), *SMALL],
                              tables, capsys)
    assert code == 1
    assert re.search(r"missed in the model: .*wiring_fold_out \(layout\)", err), err
    assert not out.exists() and not report.exists()


@pytest.mark.parametrize("arguments, message", [
    (["--spec", "tests/cases/no_such_spec.toml"], "does not exist"),
    (["--pool", "0"], "--pool must be at least 1"),
    (["--front", "300,abc"], "--front must be ENC limits"),
    (["--front", "450"], "must lie below the enc row's 400"),
])
def test_bad_input_fails_and_writes_nothing(tables, tmp_path, capsys, arguments, message):
    out, report = tmp_path / "sizing.json", tmp_path / "report.md"
    code, _, err = size(["--out", str(out), "--report", str(report), *SMALL[:-3], *arguments,
                         *(["--front", "none"] if "--front" not in arguments else []), "--no-square-law"],
                        tables, capsys)
    assert code == 1 and message in err
    assert not out.exists() and not report.exists()


def test_out_that_is_a_folder_is_refused(tables, tmp_path, capsys):
    code, _, err = size(["--out", str(tmp_path), *SMALL], tables, capsys)
    assert code == 1 and "it is a folder" in err


def test_missing_tables_are_named(tmp_path, capsys):
    code = main(["size", "--out", str(tmp_path / "sizing.json"), "--tables", str(tmp_path / "none"),
                 "--build", str(tmp_path / "build"), *SMALL])
    err = capsys.readouterr().err
    assert code == 1 and "no full gm/ID tables" in err and "make lut" in err


# ----------------------------------------------------------------------------
# Messages
# ----------------------------------------------------------------------------

SEARCH_CHECKS = ("bias", "charge_gain", "enc", "input_range", "supply_current", "dc_gain", "saturation_mv",
                 "window_mv", "pedestal_mv", "branch_floor", "phase_margin", "phase_margin_reset")


def crafted_verdict(**figures):
    """The search's verdict of one feasible point, with the figures given."""
    values = {"charge_low": 8.7, "charge_high": 11.2, "enc": 340.0, "input_range": 40.0, "supply_current": 18.0,
              "dc_gain": 57.0, "saturation_mv": 30.0, "window_mv": 60.0, "pedestal_mv": 3.0, "branch_floor": 0.3,
              "phase_margin": 60.0, "phase_margin_reset": 52.0, "phase_margin_best": 60.0,
              "phase_margin_reset_best": 52.0, "residue_mv": 0.01, "residue_least_mv": 0.001, **figures}
    zero = {name: np.zeros(1) for name in SEARCH_CHECKS}
    return search.Verdict(np.array([9.7]), np.array([7.0]), np.array([8.0]),
                          {name: np.array([value]) for name, value in values.items()}, np.array([True]),
                          {name: np.zeros(1, bool) for name in SEARCH_CHECKS}, dict(zero), dict(zero), dict(zero))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_disagreement_names_each_check_with_both_figures(order):
    from umbis.blocks.csa.size import Check, Confirmed, disagreement

    inf = float("inf")
    dc_gain = [Check("dc_gain", "ff_hot", 55.1, 56.0, inf, "dB"), Check("dc_gain", "ss_cold", 55.6, 56.0, inf, "dB")]
    checks = [dc_gain[index] for index in order] + [
        Check("enc", "tt", 300.0, -inf, 360.0, "e-"),
        Check("charge_gain", "ss_cold", 8.5, 8.585, 11.38, "mV/fC"),
        Check("nonlinearity", "tt", 1.2, -inf, 1.0, "%"),
        Check("wiring_fold_out", "layout", 95.0, -inf, 90.0, "fF"),
    ]
    confirmed = Confirmed({}, 5000.0, {}, checks, {"ss_hot": "no bias solution"}, crafted_verdict())
    text = disagreement(confirmed)
    assert text.startswith("a point of 5000 um2 that the search took as feasible missed in the model: ")
    # The model's worst corner, whichever order the corners came in
    assert "dc_gain (ff_hot): model 55.1 dB, search 57 dB, bound >= 56 dB (missed at 2 corners)" in text
    assert "charge_gain (ss_cold): model 8.5 mV/fC, search 8.7 to 11.2 mV/fC, bound 8.585 to 11.38 mV/fC" in text
    assert "nonlinearity (tt): model 1.2 %, search not checked, bound <= 1 %" in text
    assert "wiring_fold_out (layout): model 95 fF, search not checked, bound <= 90 fF" in text
    assert "no model figures at ss_hot: no bias solution" in text
    assert "enc" not in text


def test_a_disagreement_without_the_search_figures_says_so():
    from umbis.blocks.csa.size import Check, Confirmed, disagreement

    confirmed = Confirmed({}, 4000.0, {}, [Check("enc", "ss_hot", 370.0, -float("inf"), 360.0, "e-")])
    assert "enc (ss_hot): model 370 e-, search not kept, bound <= 360 e-" in disagreement(confirmed)


def test_the_front_goes_down_until_zero():
    from umbis.blocks.csa.size import front_limits

    spec = load_spec()
    assert front_limits(spec) == [400.0 - 25.0 * number for number in range(1, 16)]
    assert front_limits(spec, step=30.0)[-1] == 10.0


def front_sized(rows, given=False):
    from types import SimpleNamespace

    return SimpleNamespace(front=rows, settings={"front_given": given})


def test_the_front_names_what_its_last_level_misses():
    from umbis.blocks.csa.sizing_report import _front_end

    last = {"limit": 325.0, "bound": 292.5, "area": None, "closest": 301.0,
            "misses": [("enc", "301 e-", "<= 292.5 e-", "short by 8.5 e- (2.9% of its bound)")],
            "ends": [("fingers of pair", "64", "the tables' last finger count")],
            "refused": ["a point of 9000 um2 that the search took as feasible missed in the model: x"]}
    text = "\n".join(_front_end(front_sized([{"limit": 350.0, "area": 7000.0}, last])))
    assert "At 325 e- no point met every check" in text
    assert "| enc | 301 e- | <= 292.5 e- | short by 8.5 e- (2.9% of its bound) |" in text
    assert "| fingers of pair | 64 | the tables' last finger count |" in text
    assert "- a point of 9000 um2" in text


def test_the_front_says_when_its_list_ended_met():
    from umbis.blocks.csa.sizing_report import _front_end

    text = "\n".join(_front_end(front_sized([{"limit": 350.0, "area": 7000.0}], given=True)))
    assert "The list given with --front ended at 350 e-, which was met" in text


def test_only_the_csas_own_spec_has_a_first_cut(tmp_path):
    from umbis.blocks.csa.size import own_spec, shown

    assert own_spec(load_spec())
    copy = tmp_path / "spec.toml"
    copy.write_text(SPEC.read_text())
    assert not own_spec(load_spec(copy))
    assert shown(SPEC) == "blocks/csa/spec.toml" and shown(copy) == str(copy)


def test_size_writes_under_build_unless_told():
    from umbis.cli import parser

    arguments = parser().parse_args(["size"])
    assert str(arguments.out) == "build/size/sizing.json"
    assert str(arguments.report) == "build/size/sizing_report.md"
    recipe = (PROJECT_ROOT / "Makefile").read_text().split("\nsize: venv\n")[1].split("\n\n")[0]
    assert "--out $(SIZING) --report blocks/csa/sizing_report.md" in recipe
