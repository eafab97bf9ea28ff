# ----------------------------------------------------------------------------
# test_linearity.py : post-processing of the linearity bench
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import shutil
import subprocess

import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa.spec import csa_conditions
from umbis.kit import corners
from umbis.spice import run_deck

DECK = PROJECT_ROOT / "benches" / "csa" / "linearity.sp"
SCRIPT = PROJECT_ROOT / "benches" / "csa" / "linearity.py"
NETLIST = PROJECT_ROOT / "build" / "csa" / "csa.spice"

spec = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

CHARGES        = linearity.CHARGES_FC
TOP            = max(CHARGES)
BELOW_TOP      = sorted(CHARGES)[-2]
SLOPE_V_PER_FC = 0.01
BASE_V         = 0.27


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def straight(slope=SLOPE_V_PER_FC, charges=CHARGES):
    return {charge: slope * charge for charge in charges}


def leverage(charges, row, column):
    """Element of the hat matrix of a straight-line fit over charges."""
    count = len(charges)
    mean = sum(charges) / count
    spread = sum((charge - mean) ** 2 for charge in charges)
    return 1 / count + (row - mean) * (column - mean) / spread


def log_text(peaks, bases, hole_peaks=None, hole_bases=None, top="3.000000e+01"):
    """A run log as ngspice writes it, with the top charge of the deviation in fC. The holes repeat the
    electrons unless given."""
    hole_peaks = peaks if hole_peaks is None else hole_peaks
    hole_bases = bases if hole_bases is None else hole_bases
    lines = ["Circuit: csa linearity", ""]
    lines += [f"{f'base_{charge}fc':<20}=  {value:e}" for charge, value in bases.items()]
    lines += [f"{f'top_{charge}fc':<20}=  {value:e} at=  1.0e-05" for charge, value in peaks.items()]
    lines += [f"{f'hole_base_{charge}fc':<20}=  {value:e}" for charge, value in hole_bases.items()]
    lines += [f"{f'hole_low_{charge}fc':<20}=  {-value:e} at=  3.0e-04" for charge, value in hole_peaks.items()]
    lines += [f"peak_{charge}fc = {value:e}" for charge, value in peaks.items()]
    lines += [f"hole_peak_{charge}fc = {value:e}" for charge, value in hole_peaks.items()]
    lines += [f"deviation_top_fc = {top}"] if top is not None else []
    return "\n".join(lines) + "\n"


def write_log(folder, peaks, bases, hole_peaks=None, hole_bases=None, top="3.000000e+01"):
    (folder / "run.log").write_text(log_text(peaks, bases, hole_peaks, hole_bases, top))
    return folder


def run_script(folder):
    return subprocess.run(["python3", str(SCRIPT)], cwd=PROJECT_ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def printed(stdout):
    results = {}
    for line in stdout.splitlines():
        name, _, value = line.partition("=")
        results[name.strip()] = float(value)
    return results


def clipped(limit_v, charges=CHARGES):
    """Peaks of 10 mV/fC that clip softly at limit_v, as tanh does."""
    return {charge: limit_v * math.tanh(SLOPE_V_PER_FC * charge / limit_v) for charge in charges}


def flat(charges=CHARGES):
    return {charge: BASE_V for charge in charges}


# ----------------------------------------------------------------------------
# Straight line
# ----------------------------------------------------------------------------

def test_linear_peaks_give_full_range_and_no_deviation():
    peaks = straight()
    assert linearity.input_range(peaks) == TOP
    assert linearity.deviation(peaks, 30) == pytest.approx(0, abs=1e-9)


# ----------------------------------------------------------------------------
# Range tolerance
# ----------------------------------------------------------------------------

def low_top_peak(ratio):
    """Linear peaks with the top peak lowered until it sits ratio off its fitted line."""
    # A drop d at the top leaves a residual d (1 - h) there and pulls the
    # line at the top down by d h, with h the point's own leverage.
    own = leverage(CHARGES, TOP, TOP)
    line = SLOPE_V_PER_FC * TOP
    drop = ratio * line / ((1 - own) + ratio * own)
    peaks = straight()
    peaks[TOP] -= drop
    return peaks


def test_top_peak_just_past_tolerance_cuts_range():
    peaks = low_top_peak(0.021)
    assert linearity.range_ratio(peaks, TOP) == pytest.approx(0.021, rel=1e-9)
    assert linearity.input_range(peaks) == BELOW_TOP


def test_top_peak_just_inside_tolerance_keeps_range():
    peaks = low_top_peak(0.019)
    assert linearity.range_ratio(peaks, TOP) == pytest.approx(0.019, rel=1e-9)
    assert linearity.input_range(peaks) == TOP


def test_range_is_largest_passing_charge_not_first_failure():
    # A high 1 fC peak fails every short fit but the first and the full one,
    # so the range is the top charge and not 5 fC.
    peaks = straight()
    peaks[1] += 0.021
    assert all(linearity.range_ratio(peaks, charge) > 0.02 for charge in CHARGES[2:-1])
    assert linearity.range_ratio(peaks, TOP) <= 0.02
    assert linearity.input_range(peaks) == TOP


# ----------------------------------------------------------------------------
# Range between two charges and at the end of the sweep
# ----------------------------------------------------------------------------

def test_range_between_two_charges(tmp_path):
    # Clipping at 1 V leaves the 50 fC fit at 1.84 % and the 55 fC fit at
    # 2.28 %, and every fit above it further out.
    peaks = clipped(1.0)
    assert linearity.range_ratio(peaks, 50) == pytest.approx(0.01838, abs=1e-5)
    assert linearity.range_ratio(peaks, 55) == pytest.approx(0.02279, abs=1e-5)
    assert all(linearity.range_ratio(peaks, charge) > 0.02 for charge in CHARGES if charge > 50)

    done = run_script(write_log(tmp_path, peaks, flat()))
    assert done.returncode == 0, done.stderr
    results = printed(done.stdout)
    assert results["range_fc"] == 50
    assert results["range_capped"] == 0
    assert "top charge" not in done.stderr


def test_range_never_left_is_capped(tmp_path):
    done = run_script(write_log(tmp_path, straight(), flat(), clipped(1.0)))
    assert done.returncode == 0, done.stderr
    results = printed(done.stdout)
    assert results["range_fc"] == TOP
    assert results["range_capped"] == 1
    assert results["range_holes_capped"] == 0
    assert f"range_fc is the top charge of the sweep, as the fit up to {TOP} fC stays within 2 %" in done.stderr
    assert "range_holes_fc is the top charge" not in done.stderr


def test_holes_range_between_two_charges(tmp_path):
    # Clipping at 0.6 V leaves the 30 fC fit at 1.53 % and the 35 fC fit at
    # 2.19 %.
    holes = clipped(0.6)
    assert linearity.range_ratio(holes, 30) == pytest.approx(0.01531, abs=1e-5)
    assert linearity.range_ratio(holes, 35) == pytest.approx(0.02192, abs=1e-5)
    assert all(linearity.range_ratio(holes, charge) > 0.02 for charge in CHARGES if charge > 30)

    results = linearity.figures(write_log(tmp_path, clipped(1.0), flat(), holes))
    assert results["range_fc"] == 50
    assert results["range_holes_fc"] == 30
    assert results["range_capped"] == results["range_holes_capped"] == 0


def test_holes_range_never_left_is_capped(tmp_path):
    done = run_script(write_log(tmp_path, clipped(1.0), flat(), straight()))
    assert done.returncode == 0, done.stderr
    results = printed(done.stdout)
    assert results["range_holes_fc"] == TOP
    assert results["range_holes_capped"] == 1
    assert results["range_capped"] == 0
    assert "range_holes_fc is the top charge of the sweep" in done.stderr


# ----------------------------------------------------------------------------
# Deviation up to the top charge
# ----------------------------------------------------------------------------

def bent_top(percent, charges=(10, 20, 30)):
    """Peaks bent by k (1, -2, 1) at three evenly spaced charges, the last the top, which leaves the
    fitted line alone."""
    step = percent / 100 * SLOPE_V_PER_FC * charges[-1] / 2
    peaks = straight()
    for charge, weight in zip(charges, (1, -2, 1)):
        peaks[charge] += weight * step
    return peaks


def test_deviation_just_past_two_percent():
    assert linearity.deviation(bent_top(2.1), 30) == pytest.approx(2.1, rel=1e-9)


def test_deviation_just_inside_two_percent():
    assert linearity.deviation(bent_top(1.9), 30) == pytest.approx(1.9, rel=1e-9)


def test_deviation_ignores_charges_above_30_fc():
    peaks = bent_top(1.0)
    peaks[35] *= 0.5
    peaks[TOP] *= 0.5
    assert linearity.deviation(peaks, 30) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("percent", [2.1, 1.9])
def test_deviation_up_to_the_top_charge_of_the_run(tmp_path, percent):
    # Bent at 35, 40 and 45 fC, the peaks lie on their line up to 30 fC, so
    # only a top charge of 45 fC read from the log gives the bend.
    peaks = bent_top(percent, (35, 40, 45))
    write_log(tmp_path, peaks, flat(), straight(), top="4.500000e+01")
    assert linearity.figures(tmp_path)["deviation_pct"] == pytest.approx(percent, rel=1e-6)
    write_log(tmp_path, peaks, flat(), straight())
    assert linearity.figures(tmp_path)["deviation_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("charge, worst_at", [(1, 1), (30, 20)])
def test_largest_deviation_of_a_lifted_end(charge, worst_at):
    # A lift at 1 fC leaves its largest residual there. The line follows a
    # lift at 30 fC, the charge of most leverage, so closely that the largest
    # residual is left at 20 fC.
    fitted = [q for q in CHARGES if q <= 30]
    lift = 0.003
    peaks = straight()
    peaks[charge] += lift
    residuals = {q: lift * ((q == charge) - leverage(fitted, q, charge)) for q in fitted}
    assert max(residuals, key=lambda q: abs(residuals[q])) == worst_at
    line = SLOPE_V_PER_FC * 30 + lift * leverage(fitted, 30, charge)
    assert linearity.deviation(peaks, 30) == pytest.approx(100 * abs(residuals[worst_at]) / line, rel=1e-9)


# ----------------------------------------------------------------------------
# Baselines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("steps_mv, largest_mv", [((1.2, 0.3), 1.2), ((0.3, -1.2), 1.2)])
def test_largest_baseline_step_either_order(steps_mv, largest_mv):
    bases = {1: BASE_V, 2: BASE_V + steps_mv[0] / 1e3, 5: BASE_V + (steps_mv[0] + steps_mv[1]) / 1e3}
    assert linearity.baseline_shift(bases) == pytest.approx(largest_mv / 1e3, rel=1e-9)


@pytest.mark.parametrize("moved_mv", [4.9, -4.9])
def test_baseline_inside_limit_passes(moved_mv):
    bases = flat()
    bases[40] += moved_mv / 1e3
    assert linearity.baseline_shift(bases) == pytest.approx(abs(moved_mv) / 1e3, rel=1e-9)


@pytest.mark.parametrize("moved_mv", [5.1, -5.1])
def test_baseline_just_past_limit_fails(moved_mv):
    bases = flat()
    bases[40] += moved_mv / 1e3
    with pytest.raises(linearity.LinearityError, match="moved"):
        linearity.baseline_shift(bases)


def test_running_sum_baseline_fails(tmp_path):
    # Without a reset before each charge the baseline climbs with the sum of
    # the earlier charges.
    bases = {}
    total = 0
    for charge in CHARGES:
        bases[charge] = BASE_V + total * SLOPE_V_PER_FC
        total += charge
    write_log(tmp_path, straight(), bases)
    with pytest.raises(linearity.LinearityError, match=f"base_{CHARGES[1]}fc moved"):
        linearity.figures(tmp_path)


@pytest.mark.parametrize("moved_mv", [5.1, -5.1])
def test_hole_baseline_past_limit_fails(tmp_path, moved_mv):
    hole_bases = flat()
    hole_bases[TOP] += moved_mv / 1e3
    write_log(tmp_path, straight(), flat(), straight(), hole_bases)
    with pytest.raises(linearity.LinearityError, match=f"hole_base_{TOP}fc moved"):
        linearity.figures(tmp_path)


def test_step_from_electrons_to_holes_counts():
    hole_bases = {charge: BASE_V + 2e-3 for charge in CHARGES}
    assert linearity.baseline_shift(flat(), hole_bases) == pytest.approx(2e-3, rel=1e-9)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_run_log_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="does not exist"):
        linearity.figures(tmp_path)


def test_missing_run_log_exits_non_zero(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "run.log does not exist" in done.stderr
    assert "range_fc" not in done.stdout


def test_missing_folder_variable_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run(["python3", str(SCRIPT)], cwd=PROJECT_ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_peak_fails(tmp_path):
    peaks = straight()
    del peaks[35]
    write_log(tmp_path, peaks, flat(), straight())
    with pytest.raises(linearity.LinearityError, match="^peak_35fc is missing"):
        linearity.figures(tmp_path)


def test_missing_baseline_fails(tmp_path):
    bases = flat()
    del bases[40]
    write_log(tmp_path, straight(), bases, straight(), flat())
    with pytest.raises(linearity.LinearityError, match="^base_40fc is missing"):
        linearity.figures(tmp_path)


def test_missing_hole_peak_fails(tmp_path):
    holes = straight()
    del holes[35]
    write_log(tmp_path, straight(), flat(), holes)
    with pytest.raises(linearity.LinearityError, match="hole_peak_35fc is missing"):
        linearity.figures(tmp_path)


def test_missing_hole_baseline_fails(tmp_path):
    hole_bases = flat()
    del hole_bases[40]
    write_log(tmp_path, straight(), flat(), straight(), hole_bases)
    with pytest.raises(linearity.LinearityError, match="hole_base_40fc is missing"):
        linearity.figures(tmp_path)


def test_missing_top_charge_fails(tmp_path):
    write_log(tmp_path, straight(), flat(), top=None)
    with pytest.raises(linearity.LinearityError, match="^deviation_top_fc is missing"):
        linearity.figures(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode != 0 and "deviation_top_fc is missing" in done.stderr
    assert "deviation_pct" not in done.stdout


@pytest.mark.parametrize("garbled, message", [
    ("3.0e+01x", "is not a number"), ("nan", "is not a number"), ("", "is not a number"),
    ("3.200000e+01", "= 32 fC is not a charge of the bench"),
    ("3.000100e+01", "= 30.001 fC is not a charge of the bench")])
def test_garbled_top_charge_fails(tmp_path, garbled, message):
    write_log(tmp_path, straight(), flat(), top=garbled)
    with pytest.raises(linearity.LinearityError, match=f"^deviation_top_fc {message}"):
        linearity.figures(tmp_path)


def test_repeated_top_charge_fails():
    text = log_text(straight(), flat()) + "deviation_top_fc = 4.000000e+01\n"
    with pytest.raises(linearity.LinearityError, match="^deviation_top_fc is printed twice"):
        linearity.read_top_charge(text)


def test_log_without_holes_fails():
    text = "".join(line + "\n" for line in log_text(straight(), flat()).splitlines() if "hole" not in line)
    with pytest.raises(linearity.LinearityError, match="hole_peak_1fc is missing"):
        linearity.read_figures(text)


@pytest.mark.parametrize("kind", ["peak", "hole_peak"])
@pytest.mark.parametrize("garbled", ["2.7e-03x", "nan", "inf", "failed", ""])
def test_garbled_number_fails(kind, garbled):
    text = log_text(straight(), flat()).replace(f"\n{kind}_10fc = 1.000000e-01", f"\n{kind}_10fc = {garbled}")
    assert f"\n{kind}_10fc = {garbled}\n" in text
    with pytest.raises(linearity.LinearityError, match=f"^{kind}_10fc is not a number"):
        linearity.read_figures(text)


@pytest.mark.parametrize("kind", ["peak", "hole_peak"])
def test_garbled_charge_name_fails(kind):
    text = log_text(straight(), flat()) + f"{kind}_tenfc = 0.1\n"
    with pytest.raises(linearity.LinearityError, match=f"^{kind}_tenfc names no whole charge"):
        linearity.read_figures(text)


@pytest.mark.parametrize("kind", ["peak", "hole_peak"])
def test_repeated_peak_fails(kind):
    text = log_text(straight(), flat()) + f"{kind}_5fc = 0.05\n"
    with pytest.raises(linearity.LinearityError, match=f"^{kind}_5fc is printed twice"):
        linearity.read_figures(text)


@pytest.mark.parametrize("kind", ["peak", "hole_peak"])
def test_unknown_charge_fails(kind):
    text = log_text(straight(), flat()) + f"{kind}_90fc = 0.9\n"
    with pytest.raises(linearity.LinearityError, match=f"^{kind}_90fc is not a charge"):
        linearity.read_figures(text)


def test_negative_peak_fails():
    peaks = straight()
    peaks[5] = -peaks[5]
    with pytest.raises(linearity.LinearityError, match="^peak_5fc is not positive"):
        linearity.read_figures(log_text(peaks, flat(), straight()))


def test_hole_dip_of_wrong_sense_fails():
    # A hole that lifts the shaper output gives a negative depth.
    holes = straight()
    holes[5] = -holes[5]
    with pytest.raises(linearity.LinearityError, match="hole_peak_5fc is not positive"):
        linearity.read_figures(log_text(straight(), flat(), holes))


def test_two_charges_fail_and_three_pass():
    two, three = (1, 2), (1, 2, 5)
    with pytest.raises(linearity.LinearityError, match="2 charges found"):
        linearity.read_figures(log_text(straight(charges=two), flat(two)), two)
    found = linearity.read_figures(log_text(straight(charges=three), flat(three)), three)
    assert all(sorted(found[kind]) == [1, 2, 5] for kind in linearity.KINDS)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def test_figures_match_hand_calculation(tmp_path):
    # Peaks of 10 q - 0.065 q^2 mV at 10, 20, 30 and 40 fC are 93.5, 174.0,
    # 241.5 and 296.0 mV.
    #
    # Up to 30 fC the mean charge is 20 fC and the mean peak 509/3 mV. The
    # slope is (241.5 - 93.5) / 20 = 7.4 mV/fC, so the line is 95.667,
    # 169.667 and 243.667 mV. The worst residual is 174 - 169.667 = 13/3 mV
    # at 20 fC, and the deviation is (13/3) / (731/3) = 1.7784 %. The same
    # ratio holds the range at 30 fC.
    #
    # Up to 40 fC the mean charge is 25 fC and the mean peak 201.25 mV, with
    # Sxx = 500 fC^2 and Sxy = 3375 mV fC. The slope is 6.75 mV/fC and the
    # intercept 32.5 mV, so the line is 100, 167.5, 235 and 302.5 mV. Every
    # residual is 6.5 mV, and 6.5 / 302.5 = 2.149 % puts 40 fC out of range.
    #
    # Baselines of 270.0, 271.2, 270.9 and 271.0 mV step by 1.2, 0.3 and
    # 0.1 mV, so the largest shift is 1.2 mV.
    charges = (10, 20, 30, 40)
    peaks = {charge: (10 * charge - 0.065 * charge**2) / 1e3 for charge in charges}
    bases = {10: 0.2700, 20: 0.2712, 30: 0.2709, 40: 0.2710}

    slope, intercept = linearity.fit_line(sorted(peaks.items()))
    assert slope == pytest.approx(6.75e-3, rel=1e-9)
    assert intercept == pytest.approx(32.5e-3, rel=1e-9)
    assert linearity.range_ratio(peaks, 40) == pytest.approx(6.5 / 302.5, rel=1e-9)

    write_log(tmp_path, peaks, bases)
    results = linearity.figures(tmp_path, charges)
    assert results["range_fc"] == results["range_holes_fc"] == 30
    assert results["range_capped"] == results["range_holes_capped"] == 0
    assert results["deviation_pct"] == pytest.approx(100 * 13 / 731, rel=1e-6)
    assert results["baseline_shift_mv"] == pytest.approx(1.2, rel=1e-6)


# ----------------------------------------------------------------------------
# Bench on the schematic
# ----------------------------------------------------------------------------

def test_schematic_range_at_typical(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    if shutil.which("python3") is None:
        pytest.fail("python3 is not on PATH, and signoff runs the script with it")
    typical = next(corner for corner in corners() if corner.name == "tt")

    run_deck(DECK, typical, NETLIST, tmp_path, conditions=csa_conditions().spice())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr

    results = printed(done.stdout)
    print(done.stdout)
    assert set(results) == {"range_fc", "range_capped", "deviation_pct", "baseline_shift_mv",
                            "range_holes_fc", "range_holes_capped"}
    assert all(math.isfinite(value) for value in results.values())
    assert results["range_fc"] >= 30
    assert results["range_capped"] == results["range_holes_capped"] == 0
