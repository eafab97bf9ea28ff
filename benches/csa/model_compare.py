#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_compare.py : Verilog-A model beside the extracted csa at tt
# ----------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

# The checkout's own umbis goes first, ahead of the one the venv points at.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from umbis import UmbisError
from umbis.blocks.csa.model import bench_module
from umbis.blocks.csa.spec import csa_conditions
from umbis.kit import corners
from umbis.spice import run_deck

BENCHES = ROOT / "benches" / "csa"
WRAPPER = BENCHES / "csa_model.spice"
CORNER  = "tt"
LIMIT   = 0.05


@dataclass(frozen=True)
class Point:
    """A bench run at the bench conditions, or with one of them moved."""
    bench:       str
    detector_pf: float = None
    peaking_us:  float = None
    charge_fc:   float = None
    reset_us:    float = None


# Runs, the first four at the conditions that the model was fitted at
POINTS = {
    "linearity":     Point("linearity"),
    "charge":        Point("charge"),
    "noise":         Point("noise"),
    "supply":        Point("supply"),
    "noise_0.25pF":  Point("noise", detector_pf=0.25),
    "noise_3pF":     Point("noise", detector_pf=3),
    "charge_0.25pF": Point("charge", detector_pf=0.25),
    "charge_3pF":    Point("charge", detector_pf=3),
    "noise_0.5us":   Point("noise", peaking_us=0.5),
    "noise_2us":     Point("noise", peaking_us=2),
    "charge_3fC":    Point("charge", charge_fc=3),
    "charge_30fC":   Point("charge", charge_fc=30),
    "reset_1us":     Point("charge", reset_us=1),
}
FITTED = ("linearity", "charge", "noise", "supply")

# Figures held to the limit, then figures printed beside them
JUDGED = (
    ("charge gain",              "charge",        "gain_mv_fc",     "mV/fC"),
    ("ENC",                      "noise",         "enc_e",          "e-"),
    ("input range",              "linearity",     "range_fc",       "fC"),
    ("supply current",           "supply",        "idd_ua",         "uA"),
    ("ENC, 0.25 pF",             "noise_0.25pF",  "enc_e",          "e-"),
    ("ENC, 3 pF",                "noise_3pF",     "enc_e",          "e-"),
    ("charge gain, 0.25 pF",     "charge_0.25pF", "gain_mv_fc",     "mV/fC"),
    ("charge gain, 3 pF",        "charge_3pF",    "gain_mv_fc",     "mV/fC"),
    ("ENC, 0.5 us peaking",      "noise_0.5us",   "enc_e",          "e-"),
    ("ENC, 2 us peaking",        "noise_2us",     "enc_e",          "e-"),
    ("charge gain, 3 fC",        "charge_3fC",    "gain_mv_fc",     "mV/fC"),
    ("charge gain, 30 fC",       "charge_30fC",   "gain_mv_fc",     "mV/fC"),
    ("residue, 1 us RST high",   "reset_1us",     "residue_mv",     "mV"),
)
SHOWN = (
    ("hole range",               "linearity",     "range_holes_fc", "fC"),
    ("nonlinearity",             "linearity",     "deviation_pct",  "%"),
    ("reset pedestal",           "charge",        "pedestal_mv",    "mV"),
    ("residue, 4 us RST high",   "charge",        "residue_mv",     "mV"),
)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise UmbisError(f"benches/csa/charge.sp no longer holds {old.strip()!r} once, so it cannot be edited")
    return text.replace(old, new)


def charge_deck(charge_fc):
    """The charge bench with its measured step of charge_fc in place of 10 fC."""
    text = (BENCHES / "charge.sp").read_text()
    text = replace_once(text, "pulse(0 0.5u          {t_measure}", f"pulse(0 {charge_fc / 20:g}u {{t_measure}}")
    return replace_once(text, "let gain_mv_fc = (step-base)*1e3/10", f"let gain_mv_fc = (step-base)*1e3/{charge_fc:g}")


def deck_text(point):
    """Deck text and conditions include of one point."""
    from umbis.blocks.csa.reset_temperature import ResetTemperatureError, reset_deck

    conditions = csa_conditions()
    if point.detector_pf is not None:
        conditions = replace(conditions, detector_f=point.detector_pf * 1e-12)
    if point.peaking_us is not None:
        conditions = replace(conditions, peaking_s=point.peaking_us * 1e-6)
    if point.charge_fc is not None:
        return charge_deck(point.charge_fc), conditions.spice()
    if point.reset_us is not None:
        try:
            return reset_deck(point.reset_us), conditions.spice()
        except ResetTemperatureError as error:
            raise UmbisError(str(error)) from None
    return (BENCHES / f"{point.bench}.sp").read_text(), conditions.spice()


def run_point(name, netlist, folder, osdi=None):
    point = POINTS[name]
    corner = next(corner for corner in corners() if corner.name == CORNER)
    text, conditions = deck_text(point)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{point.bench}.sp"
    deck.write_text(text)
    figures = run_deck(deck, corner, netlist, folder, osdi=osdi, conditions=conditions)
    if point.bench == "linearity":
        post = bench_module("linearity")
        try:
            figures.update(post.figures(folder))
        except post.LinearityError as error:
            raise UmbisError(f"linearity at {folder}: {error}") from None
    return figures


def difference(model, extracted):
    if extracted == 0:
        return 0.0 if model == 0 else float("inf")
    return (model - extracted) / abs(extracted)


def judge(results):
    """Rows of (label, unit, extracted, model, difference, fitted), the difference None where not judged."""
    rows = []
    for figures, judged in ((JUDGED, True), (SHOWN, False)):
        for label, point, name, unit in figures:
            extracted = results.get((point, "extracted"), {}).get(name)
            model = results.get((point, "model"), {}).get(name)
            if extracted is None or model is None:
                raise UmbisError(f"the {point} run printed no {name}")
            rows.append((label, unit, extracted, model, difference(model, extracted) if judged else None,
                         point in FITTED))
    return rows


def main():
    parser = argparse.ArgumentParser(description="The CSA's Verilog-A model beside its extracted netlist at tt.")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "csa" / "csa.osdi",
                        help="compiled model (default build/csa/csa.osdi)")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "signoff" / "csa" / "netlists" / "csa.spice",
                        help="extracted netlist (default build/signoff/csa/netlists/csa.spice)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "csa" / "model_compare",
                        help="run folders (default build/csa/model_compare)")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once (default 1)")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        sys.exit(f"model_compare.py: --workers must be at least 1, not {arguments.workers}")
    for path, what in ((arguments.osdi, "compiled model"), (arguments.netlist, "extracted netlist")):
        if not path.is_file():
            sys.exit(f"model_compare.py: {what} {path} does not exist")

    # Each point runs once on each side, the model through the wrapper that
    # takes the subcircuit's place.
    jobs = [(point, side) for point in POINTS for side in ("extracted", "model")]

    def job(item):
        point, side = item
        folder = arguments.folder / side / point
        if side == "model":
            return run_point(point, WRAPPER, folder, osdi=arguments.osdi)
        return run_point(point, arguments.netlist, folder)

    try:
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = dict(zip(jobs, pool.map(job, jobs)))
    except UmbisError as error:
        sys.exit(f"model_compare.py: {error}")

    try:
        rows = judge(results)
    except UmbisError as error:
        sys.exit(f"model_compare.py: {error}")

    # Table
    print(f"model_compare.py: {arguments.osdi} against {arguments.netlist} at {CORNER}")
    print(f"{'figure':<24} {'unit':<6} {'extracted':>11} {'model':>11} {'difference':>11}  point")
    failed = []
    for label, unit, extracted, model, share, fitted in rows:
        if share is None:
            note = f"{'':>11}  not judged"
        else:
            note = f"{share:+11.2%}  {'fitted' if fitted else 'not fitted'}"
            if abs(share) > LIMIT:
                failed.append(label)
                note += f", over {LIMIT * 100:g} %"
        print(f"{label:<24} {unit:<6} {extracted:>11.5g} {model:>11.5g} {note}")

    if failed:
        sys.exit(f"model_compare.py: {', '.join(failed)} differ by more than {LIMIT * 100:g} %")
    print(f"model_compare.py: every judged figure within {LIMIT * 100:g} %")


if __name__ == "__main__":
    main()
