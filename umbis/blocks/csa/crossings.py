# ----------------------------------------------------------------------------
# crossings.py : CSA benches at the corner crossings outside CI
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from umbis import PROJECT_ROOT, UmbisError
from umbis.blocks.csa.spec import csa_conditions
from umbis.kit import Corner
from umbis.spice import SpiceError, corner_header, cores, parse_figures, run_deck

BENCHES = PROJECT_ROOT / "benches" / "csa"
RUNS    = PROJECT_ROOT / "build" / "crossings"
DECKS   = ("supply", "openloop", "noise", "charge", "psrr")

FIGURES = (
    ("supply",    "idd_ua",                 "supply current (uA)"),
    ("openloop",  "dc_gain_db",             "open-loop gain (dB)"),
    ("noise",     "enc_e",                  "ENC (e-)"),
    ("charge",    "gain_mv_fc",             "charge gain (mV/fC)"),
    ("charge",    "pedestal_mv",            "reset pedestal (mV)"),
    ("charge",    "residue_mv",             "reset residue (mV)"),
    ("linearity", "range_fc",               "input range (fC)"),
    ("linearity", "range_capped",           "input range capped (0 or 1)"),
    ("linearity", "deviation_pct",          "nonlinearity (%)"),
    ("linearity", "range_holes_fc",         "input range for holes (fC)"),
    ("linearity", "range_holes_capped",     "input range for holes capped (0 or 1)"),
    ("loop",      "phase_margin_deg",       "phase margin, RST low (deg)"),
    ("loop",      "phase_margin_reset_deg", "phase margin, RST high (deg)"),
    ("psrr",      "psrr_10k_db",            "PSRR at 10 kHz (dB)"),
)

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The five CI corners pair each process with its own supply, temperature and
# passive corner. These are the other pairings that the operating range allows.
CROSSINGS = (
    Corner("ff_hot_low_supply",    "ff", 1.14, 85,  "low",     "low"),
    Corner("ss_cold_high_supply",  "ss", 1.26, -20, "high",    "high"),
    Corner("ss_cold_low_passive",  "ss", 1.14, -20, "low",     "low"),
    Corner("ss_hot_low_passive",   "ss", 1.14, 85,  "low",     "low"),
    Corner("ff_cold_high_passive", "ff", 1.26, -20, "high",    "high"),
    Corner("ff_hot_high_passive",  "ff", 1.26, 85,  "high",    "high"),
    Corner("sf_cold_low_supply",   "sf", 1.14, -20, "typical", "typical"),
    Corner("sf_cold_high_supply",  "sf", 1.26, -20, "typical", "typical"),
    Corner("sf_hot_low_supply",    "sf", 1.14, 85,  "typical", "typical"),
    Corner("sf_hot_high_supply",   "sf", 1.26, 85,  "typical", "typical"),
    Corner("fs_cold_low_supply",   "fs", 1.14, -20, "typical", "typical"),
    Corner("fs_cold_high_supply",  "fs", 1.26, -20, "typical", "typical"),
    Corner("fs_hot_low_supply",    "fs", 1.14, 85,  "typical", "typical"),
    Corner("fs_hot_high_supply",   "fs", 1.26, 85,  "typical", "typical"),
)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _script(script, folder, **variables):
    """Runs a bench's post script or command the way the sign-off would."""
    environment = dict(os.environ, **variables)
    done = subprocess.run([sys.executable, str(BENCHES / script)], cwd=PROJECT_ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    (folder / f"{Path(script).stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{script} failed in {folder}: {done.stderr.strip()[-300:]}")
    return parse_figures(done.stdout, f"{script} in {folder}")


def run_corner(netlist, corner, folder, seed=None, conditions=None):
    """{bench.figure: value} of every bench at one corner, with the kit's mismatch drawn from seed if given.

    conditions is the text of the bench conditions include, by default the CSA's own.
    """
    conditions = csa_conditions().spice() if conditions is None else conditions
    folder.mkdir(parents=True, exist_ok=True)
    table = {}
    for deck in DECKS:
        for name, value in run_deck(BENCHES / f"{deck}.sp", corner, netlist, folder / deck, seed=seed,
                                    conditions=conditions).items():
            table[f"{deck}.{name}"] = value

    run = folder / "linearity"
    run_deck(BENCHES / "linearity.sp", corner, netlist, run, seed=seed, conditions=conditions)
    for name, value in _script("linearity.py", run, SIGNOFF_DIR=str(run)).items():
        table[f"linearity.{name}"] = value

    # The loop bench takes the conditions from its header, as under signoff
    run = folder / "loop"
    run.mkdir(exist_ok=True)
    header = run / "header.spice"
    header.write_text(corner_header(corner, mismatch=seed is not None)
                      + (f".option seed={int(seed)}\n" if seed is not None else "") + conditions)
    figures = _script("loop.py", run, SIGNOFF_NETLIST=str(Path(netlist).resolve()), SIGNOFF_HEADER=str(header),
                      SIGNOFF_DIR=str(run), SIGNOFF_VDD=f"{corner.vdd:g}", SIGNOFF_CORNER=corner.name)
    for name, value in figures.items():
        table[f"loop.{name}"] = value
    return table


def run_crossings(netlist, corners=CROSSINGS, workers=None, folder=None, samples=0):
    """{run name: {bench.figure: value}} of every bench at every crossing.

    With samples, each crossing runs instead with the kit's mismatch at seeds
    1 to samples, and the runs are named corner/sample N.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise UmbisError(f"netlist {netlist} does not exist")
    if workers is not None and workers < 1:
        raise UmbisError(f"workers must be at least 1, not {workers}")
    workers = workers or max(1, min(len(corners), cores(), 8))

    # Corner folders are emptied first, so no file of an earlier run is read
    # as this run's.
    # The post scripts run from the project root, so the folder they are given
    # must not be relative to where the command was started.
    folder = Path(folder or RUNS).resolve()
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise UmbisError(f"samples must be a whole number, not {samples!r}")
    jobs = [(corner, None, corner.name) for corner in corners] if not samples else [
        (corner, seed, f"{corner.name}/sample {seed}") for corner in corners for seed in range(1, samples + 1)]
    for corner in corners:
        run = folder / corner.name
        try:
            if run.is_dir():
                shutil.rmtree(run)
            run.mkdir(parents=True)
        except OSError as error:
            raise UmbisError(f"cannot make the run folder {run} ({error.strerror})") from None

    conditions = csa_conditions().spice()
    try:
        with ThreadPoolExecutor(workers) as pool:
            results = list(pool.map(
                lambda job: run_corner(netlist, job[0], folder / job[2].replace("/sample ", "/sample_"), job[1],
                                       conditions),
                jobs))
    except SpiceError as error:
        raise UmbisError(f"a crossing run failed: {error}") from None

    table = dict(zip((name for _, _, name in jobs), results))
    for name, figures in table.items():
        missing = [f"{bench}.{figure}" for bench, figure, _ in FIGURES if f"{bench}.{figure}" not in figures]
        if missing:
            raise UmbisError(f"{name}: the benches printed no {', '.join(missing)}")
    return table


def sample_spread(table, corners):
    """Markdown table of the least and greatest value of every figure over the samples of each crossing."""
    head = "| Figure | " + " | ".join(f"{corner.name} least | {corner.name} greatest" for corner in corners) + " |"
    lines = [head, "|---" * (2 * len(corners) + 1) + "|"]
    for bench, name, label in FIGURES:
        cells = []
        for corner in corners:
            values = [figures[f"{bench}.{name}"] for run, figures in table.items()
                      if run.startswith(f"{corner.name}/sample ")]
            if not values:
                raise UmbisError(f"no samples of {corner.name} in the table")
            cells += [f"{min(values):.4g}", f"{max(values):.4g}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def markdown(table, corners=CROSSINGS):
    head = "| Figure | " + " | ".join(corner.name for corner in corners) + " |"
    lines = [head, "|---" * (len(corners) + 1) + "|"]
    for bench, name, label in FIGURES:
        values = [f"{table[corner.name][f'{bench}.{name}']:.4g}" for corner in corners]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"
