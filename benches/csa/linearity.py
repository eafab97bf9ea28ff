#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# linearity.py : input range and nonlinearity from shaper peaks
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

CHARGES_FC       = (1, 5, 10, 20, 30, 35, 40, 45, 50, 55, 60, 65, 70, 80)
RANGE_TOLERANCE  = 0.02
BASELINE_LIMIT_V = 5e-3
FEWEST_CHARGES   = 3

KINDS  = ("peak", "base", "hole_peak", "hole_base")
FIGURE = re.compile(r"^\s*((?:hole_)?(?:peak|base))_(\w+?)fc\s*=(.*)$")
TOP    = re.compile(r"^\s*deviation_top_fc\s*=(.*)$", re.M)


class LinearityError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def number(name, text):
    """A printed figure as a finite float."""
    try:
        value = float(text)
    except ValueError:
        raise LinearityError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise LinearityError(f"{name} is not a number: {text!r}")
    return value


def read_figures(text, charges=CHARGES_FC):
    """Returns {kind: {charge in fC: volts}} for the peaks and baselines of either sign."""
    found = {kind: {} for kind in KINDS}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        kind, label, value_text = match[1], match[2], match[3].strip()
        name = f"{kind}_{label}fc"
        if not label.isdigit():
            raise LinearityError(f"{name} names no whole charge in fC")
        value = number(name, value_text)
        charge = int(label)
        if charge in found[kind]:
            raise LinearityError(f"{name} is printed twice")
        found[kind][charge] = value

    for kind, values in found.items():
        unknown = sorted(set(values) - set(charges))
        if unknown:
            raise LinearityError(f"{kind}_{unknown[0]}fc is not a charge of the bench")
        missing = [charge for charge in charges if charge not in values]
        if missing:
            raise LinearityError(f"{kind}_{missing[0]}fc is missing")
    if len(found["peak"]) < FEWEST_CHARGES:
        raise LinearityError(f"{len(found['peak'])} charges found, at least {FEWEST_CHARGES} are needed")

    # A peak at or below zero means no signal or the wrong sense, and would
    # make the relative figures meaningless. The deck gives a hole's peak as
    # the depth of its dip, so both signs must be positive here.
    for kind in ("peak", "hole_peak"):
        for charge, peak in found[kind].items():
            if peak <= 0:
                raise LinearityError(f"{kind}_{charge}fc is not positive: {peak:g} V")
    return found


def read_top_charge(text, charges=CHARGES_FC):
    """The charge in fC up to which the deck asks for the nonlinearity, one of the bench's charges."""
    found = TOP.findall(text)
    if not found:
        raise LinearityError("deviation_top_fc is missing")
    if len(found) > 1:
        raise LinearityError("deviation_top_fc is printed twice")
    value = number("deviation_top_fc", found[0].strip())

    # The deck prints q_range in fC to 7 digits
    charge = min(charges, key=lambda charge: abs(charge - value))
    if not math.isclose(value, charge, rel_tol=1e-6):
        raise LinearityError(f"deviation_top_fc = {value:g} fC is not a charge of the bench")
    return charge


# ----------------------------------------------------------------------------
# Least-squares line
# ----------------------------------------------------------------------------

def fit_line(points):
    """Returns slope and intercept of the least-squares line through (q, peak)."""
    if len(points) < 2:
        raise LinearityError("a line needs at least two charges")
    count = len(points)
    mean_charge = sum(charge for charge, _ in points) / count
    mean_peak = sum(peak for _, peak in points) / count
    spread = sum((charge - mean_charge) ** 2 for charge, _ in points)
    product = sum((charge - mean_charge) * (peak - mean_peak) for charge, peak in points)
    slope = product / spread
    return slope, mean_peak - slope * mean_charge


def worst_residual(points):
    """Largest distance of the peaks from their line, and the line at the top charge."""
    slope, intercept = fit_line(points)
    worst = max(abs(peak - (slope * charge + intercept)) for charge, peak in points)
    top = max(charge for charge, _ in points)
    return worst, slope * top + intercept


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def range_ratio(peaks, top_fc):
    """Worst deviation of the peaks up to top_fc from their line, over the line at top_fc."""
    points = sorted((charge, peak) for charge, peak in peaks.items() if charge <= top_fc)
    worst, line_top = worst_residual(points)
    if line_top <= 0:
        return math.inf
    return worst / line_top


def input_range(peaks):
    """Largest charge whose peaks, from the smallest up to it, stay within 2 % of their line."""
    if len(peaks) < FEWEST_CHARGES:
        raise LinearityError(f"{len(peaks)} charges found, at least {FEWEST_CHARGES} are needed")

    # Two points lie on their own line, so the range is never below the
    # second charge.
    charges = sorted(peaks)
    inside = [charge for charge in charges[1:] if range_ratio(peaks, charge) <= RANGE_TOLERANCE]
    return max(inside)


def deviation(peaks, top_fc):
    """Largest deviation of the peaks up to top_fc from their line, in % of the line at top_fc."""
    if top_fc not in peaks:
        raise LinearityError(f"peak_{top_fc}fc is missing")
    points = sorted((charge, peak) for charge, peak in peaks.items() if charge <= top_fc)
    if len(points) < FEWEST_CHARGES:
        raise LinearityError(f"{len(points)} charges up to {top_fc} fC, at least {FEWEST_CHARGES} are needed")
    worst, line_top = worst_residual(points)
    if line_top <= 0:
        raise LinearityError(f"the fitted line is not positive at {top_fc} fC")
    return 100 * worst / line_top


def baseline_shift(bases, hole_bases=None):
    """Largest change of the OUT baseline from one charge to the next, in volts, holes after electrons."""
    ordered = [(f"base_{charge}fc", bases[charge]) for charge in sorted(bases)]
    ordered += [(f"hole_base_{charge}fc", hole_bases[charge]) for charge in sorted(hole_bases or {})]
    if len(ordered) < 2:
        raise LinearityError("a baseline shift needs at least two charges")

    # A baseline that wanders means the bench or the block did not reset
    # before a charge, so the peaks are not comparable.
    first = ordered[0][1]
    for name, value in ordered:
        moved = value - first
        if abs(moved) > BASELINE_LIMIT_V:
            raise LinearityError(f"{name} moved {moved * 1e3:+.3f} mV from the first baseline, "
                                 f"more than {BASELINE_LIMIT_V * 1e3:g} mV")
    return max(abs(later - earlier) for (_, earlier), (_, later) in zip(ordered, ordered[1:]))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def figures(folder, charges=CHARGES_FC):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise LinearityError(f"{log} does not exist")
    text = log.read_text(errors="replace")
    found = read_figures(text, charges)
    top = read_top_charge(text, charges)
    shift = baseline_shift(found["base"], found["hole_base"])
    electrons = input_range(found["peak"])
    holes = input_range(found["hole_peak"])

    # A flag of 1 means that the fit through every charge stays within 2 %, so
    # the range printed is the top charge of the sweep and the real range is
    # at least that.
    return {
        "range_fc": electrons,
        "range_capped": int(electrons == max(charges)),
        "deviation_pct": deviation(found["peak"], top),
        "baseline_shift_mv": shift * 1e3,
        "range_holes_fc": holes,
        "range_holes_capped": int(holes == max(charges)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("linearity.py: SIGNOFF_DIR is not set")
    try:
        results = figures(folder)
    except LinearityError as error:
        sys.exit(f"linearity.py: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for name, flag in (("range_fc", "range_capped"), ("range_holes_fc", "range_holes_capped")):
        if results[flag]:
            print(f"linearity.py: {name} is the top charge of the sweep, as the fit up to "
                  f"{results[name]:g} fC stays within 2 %", file=sys.stderr)


if __name__ == "__main__":
    main()
