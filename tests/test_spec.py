# ----------------------------------------------------------------------------
# test_spec.py : the CSA sizing specification reader
# ----------------------------------------------------------------------------

import math

import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa.spec import Margin, Row, SpecError, load_spec

SPEC = PROJECT_ROOT / "blocks" / "csa" / "spec.toml"


def edited(tmp_path, old, new):
    """A copy of the committed spec.toml with one piece of text replaced."""
    text = SPEC.read_text()
    assert old in text, f"the committed spec.toml no longer holds {old!r}"
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# The committed specification
# ----------------------------------------------------------------------------

def test_committed_spec_reads():
    spec = load_spec()
    assert spec.path == SPEC
    assert spec.detector_f == pytest.approx(1e-12)
    assert spec.load_f == pytest.approx(0.5e-12)
    assert spec.shaper_order == 2
    assert spec.vdd_v == pytest.approx((1.14, 1.26))
    assert spec.ibias_a == pytest.approx(1e-6)
    assert spec.design["saturation_mv"] == pytest.approx(20.0)
    assert {"charge_gain", "dc_gain", "enc", "supply_current", "area"} <= set(spec.binding())
    assert "enc_low" not in spec.binding()
    assert "charge_gain_mismatch" not in spec.binding()


def test_charge_gain_bounds_by_hand():
    # 8.5 + 0.01 * 8.5 = 8.585 and 11.5 - 0.01 * 11.5 = 11.385
    assert load_spec().bounds("charge_gain") == pytest.approx((8.585, 11.385))


def test_absolute_and_one_sided_bounds_by_hand():
    spec = load_spec()
    # dc_gain: 50 dB + 6 dB, no upper limit
    least, most = spec.bounds("dc_gain")
    assert least == pytest.approx(56.0) and most == math.inf
    # enc: 400 e- less 10 %, no lower limit
    least, most = spec.bounds("enc")
    assert least == -math.inf and most == pytest.approx(360.0)


def test_margin_moves_both_bounds_inward():
    row = Row("x", "bench.x", -2.0, 4.0, "V", False, 0)
    # -2 + (0.1 + 0.25 * 2) = -1.4 and 4 - (0.1 + 0.25 * 4) = 2.9
    assert Margin(relative=0.25, absolute=0.1).apply(row) == pytest.approx((-1.4, 2.9))


def test_stretch_row_has_no_search_bounds_without_a_margin():
    with pytest.raises(SpecError, match="no margin for row enc_low"):
        load_spec().bounds("enc_low")


# ----------------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="does not exist"):
        load_spec(tmp_path / "spec.toml")


def test_garbled_toml(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('block = "csa"\nlimits = "signoff/csa.limits.toml\n[conditions\n')
    with pytest.raises(SpecError, match="cannot be read"):
        load_spec(path)


def test_file_that_is_not_text(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_bytes(b'block = "csa"\n\xff\xfe\x00garbled\n')
    with pytest.raises(SpecError, match="cannot be read"):
        load_spec(path)


def test_unknown_design_key(tmp_path):
    path = edited(tmp_path, "residue_mv     = 1.0", "residue_mv     = 1.0\nheadroom_mv = 5.0")
    with pytest.raises(SpecError, match=r"\[design\] has unknown headroom_mv"):
        load_spec(path)


def test_margin_that_crosses_the_bounds(tmp_path):
    # charge_gain runs 8.5 to 11.5; 15 % moves them to 9.775 and 9.775, 16 % crosses them
    path = edited(tmp_path, "charge_gain        = { relative = 0.01 }", "charge_gain = { relative = 0.16 }")
    with pytest.raises(SpecError, match="margin of charge_gain leaves no room"):
        load_spec(path)


def limits_copy(tmp_path, old, new):
    text = (PROJECT_ROOT / "signoff" / "csa.limits.toml").read_text()
    assert old in text
    limits = tmp_path / "csa.limits.toml"
    limits.write_text(text.replace(old, new, 1))
    return edited(tmp_path, 'limits = "signoff/csa.limits.toml"', f'limits = "{limits}"')


def test_row_named_twice(tmp_path):
    path = limits_copy(tmp_path, 'name    = "dc_gain_mismatch"', 'name    = "dc_gain"')
    with pytest.raises(SpecError, match="row dc_gain is named twice"):
        load_spec(path)


def test_samples_that_are_not_a_count(tmp_path):
    path = limits_copy(tmp_path, "samples = 40", 'samples = "forty"')
    with pytest.raises(SpecError, match="samples must be a whole number"):
        load_spec(path)


def test_unknown_key(tmp_path):
    path = edited(tmp_path, 'block  = "csa"', 'block  = "csa"\nsearch = "fast"')
    with pytest.raises(SpecError, match="unknown key search"):
        load_spec(path)


def test_missing_condition(tmp_path):
    path = edited(tmp_path, "load_f         = 0.5e-12\n", "")
    with pytest.raises(SpecError, match=r"\[conditions\] misses load_f"):
        load_spec(path)


def test_margin_for_a_row_the_limits_file_lacks(tmp_path):
    path = edited(tmp_path, "[margins]\n", "[margins]\npsrr_low = { relative = 0.1 }\n")
    with pytest.raises(SpecError, match="the limits file has no row psrr_low"):
        load_spec(path)


def test_binding_row_without_a_margin(tmp_path):
    path = edited(tmp_path, "dc_gain            = { absolute = 6.0 }\n", "")
    with pytest.raises(SpecError, match="binding row dc_gain has no margin"):
        load_spec(path)


def test_negative_margin(tmp_path):
    path = edited(tmp_path, "enc                = { relative = 0.10 }", "enc = { relative = -0.10 }")
    with pytest.raises(SpecError, match="margin of enc must not be negative"):
        load_spec(path)


@pytest.mark.parametrize("entry", ["{ relative = 0.1, absolute = 1.0 }", "{ }"])
def test_margin_with_both_or_neither_kind(tmp_path, entry):
    path = edited(tmp_path, "enc                = { relative = 0.10 }", f"enc = {entry}")
    with pytest.raises(SpecError, match="margin of enc must be one of relative or absolute"):
        load_spec(path)


def test_falling_supply_range(tmp_path):
    path = edited(tmp_path, "vdd_v          = [1.14, 1.26]", "vdd_v          = [1.26, 1.14]")
    with pytest.raises(SpecError, match="vdd_v runs from 1.26 down to 1.14"):
        load_spec(path)


def test_limits_file_that_does_not_exist(tmp_path):
    missing = tmp_path / "csa.limits.toml"
    path = edited(tmp_path, 'limits = "signoff/csa.limits.toml"', f'limits = "{missing}"')
    with pytest.raises(SpecError, match=f"{missing} does not exist"):
        load_spec(path)


def test_benches_drive_vref_from_the_conditions():
    import re

    benches = PROJECT_ROOT / "benches" / "csa"
    sources = {path.name: path.read_text() for path in [*sorted(benches.glob("*.sp")), benches / "loop.py"]}
    found = {name: re.findall(r"^VREF\s+vref\s+0\s+(\S+)", text, flags=re.M) for name, text in sources.items()}
    assert len(found) == 10
    assert all(values in (["{v_ref}"], ["{{v_ref}}"]) for values in found.values()), found
    include = (benches / "conditions.spice").read_text()
    assert re.findall(r"^\.param v_ref\s*=\s*(\S+)$", include, flags=re.M) == [f"{load_spec().vref_v:g}"]


# ----------------------------------------------------------------------------
# Mismatch and wiring
# ----------------------------------------------------------------------------

def test_committed_wiring_and_mismatch_read():
    spec = load_spec()
    assert set(spec.wiring) == {"IN", "OUT", "core_out", "fold_out", "fold_ref", "mir", "IN_OUT"}
    assert spec.wiring_f()["fold_out"] == pytest.approx(spec.wiring["fold_out"] * 1e-15)
    assert 0 < spec.design["branch_floor"] < 1 and spec.design["mismatch_sigma"] > 0


def test_missing_wiring_net_fails(tmp_path):
    path = edited(tmp_path, "mir      = 60.0", "")
    with pytest.raises(SpecError, match=r"\[wiring\] misses mir"):
        load_spec(path)


def test_unknown_wiring_net_fails(tmp_path):
    path = edited(tmp_path, "mir      = 60.0", "mir = 25.0\ntail = 10.0")
    with pytest.raises(SpecError, match=r"\[wiring\] has unknown tail"):
        load_spec(path)


def test_negative_wiring_fails(tmp_path):
    path = edited(tmp_path, "mir      = 60.0", "mir = -1.0")
    with pytest.raises(SpecError, match="wiring of mir must not be negative"):
        load_spec(path)


@pytest.mark.parametrize("value", ["1.0", "0.0", "\"half\""])
def test_branch_floor_outside_zero_to_one_fails(tmp_path, value):
    path = edited(tmp_path, "branch_floor   = 0.15", f"branch_floor = {value}")
    with pytest.raises(SpecError, match="branch_floor"):
        load_spec(path)
