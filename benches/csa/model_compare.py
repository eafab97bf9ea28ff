#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_compare.py : Verilog-A model beside the extracted csa at tt
# ----------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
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

# Figures held to the limit, then figures printed beside them
JUDGED = (
    ("charge gain",    "charge",    "gain_mv_fc",     "mV/fC"),
    ("ENC",            "noise",     "enc_e",          "e-"),
    ("input range",    "linearity", "range_fc",       "fC"),
    ("supply current", "supply",    "idd_ua",         "uA"),
)
SHOWN = (
    ("hole range",     "linearity", "range_holes_fc", "fC"),
    ("nonlinearity",   "linearity", "deviation_pct",  "%"),
    ("reset pedestal", "charge",    "pedestal_mv",    "mV"),
    ("reset residue",  "charge",    "residue_mv",     "mV"),
)


def run_bench(bench, netlist, folder, osdi=None):
    corner = next(corner for corner in corners() if corner.name == CORNER)
    figures = run_deck(BENCHES / f"{bench}.sp", corner, netlist, folder, osdi=osdi,
                       conditions=csa_conditions().spice())
    if bench == "linearity":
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
    """Rows of (label, unit, extracted, model, difference), the difference None where not judged."""
    rows = []
    for figures, judged in ((JUDGED, True), (SHOWN, False)):
        for label, bench, name, unit in figures:
            extracted = results.get((bench, "extracted"), {}).get(name)
            model = results.get((bench, "model"), {}).get(name)
            if extracted is None or model is None:
                raise UmbisError(f"the {bench} bench printed no {name}")
            rows.append((label, unit, extracted, model, difference(model, extracted) if judged else None))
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

    # Each bench runs once on each side, the model through the wrapper that
    # takes the subcircuit's place.
    benches = sorted({bench for _, bench, _, _ in JUDGED + SHOWN})
    jobs = [(bench, side) for bench in benches for side in ("extracted", "model")]

    def job(item):
        bench, side = item
        folder = arguments.folder / side / bench
        if side == "model":
            return run_bench(bench, WRAPPER, folder, osdi=arguments.osdi)
        return run_bench(bench, arguments.netlist, folder)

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
    print(f"{'figure':<16} {'unit':<6} {'extracted':>11} {'model':>11} {'difference':>11}")
    failed = []
    for label, unit, extracted, model, share in rows:
        if share is None:
            note = f"{'':>11}  not judged"
        else:
            note = f"{share:+11.2%}"
            if abs(share) > LIMIT:
                failed.append(label)
                note += f"  over {LIMIT * 100:g} %"
        print(f"{label:<16} {unit:<6} {extracted:>11.5g} {model:>11.5g} {note}")

    if failed:
        sys.exit(f"model_compare.py: {', '.join(failed)} differ by more than {LIMIT * 100:g} %")
    print(f"model_compare.py: every judged figure within {LIMIT * 100:g} %")


if __name__ == "__main__":
    main()
