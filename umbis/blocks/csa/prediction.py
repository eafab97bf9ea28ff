# ----------------------------------------------------------------------------
# prediction.py : CSA predictions beside ngspice runs of the schematic
# ----------------------------------------------------------------------------

import csv
import hashlib
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from umbis import PROJECT_ROOT, UmbisError, kit, lut
from umbis.blocks.csa import model
from umbis.blocks.csa.devices import TOPOLOGY
from umbis.checks import compare_predictions
from umbis.spice import bench_text, parse_figures, run_deck, run_text

BENCHES = PROJECT_ROOT / "benches" / "csa"

# The reset switch is off with RST low, so its gm is a leakage figure that
# no model is built to predict.
SKIPPED = ("reset_switch",)


class PredictionError(UmbisError):
    pass


def part_names(sizing):
    names = []
    for device in sizing.transistors:
        if device.role in SKIPPED:
            continue
        for side, *_ in TOPOLOGY[device.role]:
            names.append((f"{device.role}_{side}" if side else device.role, device.model))
    return names


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def op_deck(sizing):
    """The supply bench's circuit with one instance of every part printed at the operating point."""
    source = (BENCHES / "supply.sp").read_text()
    if "\n.control" not in source:
        raise PredictionError("benches/csa/supply.sp has no control block to replace")
    lines = [source.split("\n.control")[0], ".control", "set num_threads=1", "op"]
    for name, device_model in part_names(sizing):
        instance = f"@m.xdut.x{name}_1.m{device_model}"
        lines += [f"let {name}_gm = {instance}[gm]", f"let {name}_id = {instance}[id]",
                  f"print {name}_gm {name}_id"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(netlist, sizing, corner, folder, conditions):
    """{(kind, item): (value, unit)} from ngspice on the netlist at one corner.

    conditions is the text of the bench conditions include.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictionError(f"netlist {netlist} does not exist; run make schematic first")
    folder = Path(folder)
    text = bench_text(op_deck(sizing), corner, netlist, conditions=conditions)
    where = f"operating point at {corner.name}"
    figures = parse_figures(run_text(text, where, folder / "op"), where)
    found = {}
    for name, _ in part_names(sizing):
        if f"{name}_gm" not in figures:
            raise PredictionError(f"{where}: ngspice printed no gm of {name}")
        found[("gm", name)] = (figures[f"{name}_gm"], "S")

    benches = (("supply", "idd_ua", "supply", "uA"), ("openloop", "dc_gain_db", "dc_gain", "dB"),
               ("noise", "enc_e", "enc", "e-"))
    for bench, figure, kind, unit in benches:
        values = run_deck(BENCHES / f"{bench}.sp", corner, netlist, folder / bench, conditions=conditions)
        if figure not in values:
            raise PredictionError(f"the {bench} bench printed no {figure} at {corner.name}")
        found[(kind, f"{bench}.{figure}")] = (values[figure], unit)
    return found


def predicted(prediction, sizing):
    """The same keys from a model prediction, gm for one instance of each part."""
    found = {}
    for name, _ in part_names(sizing):
        point = prediction.points[name]
        found[("gm", name)] = (point.gm / point.units, "S")
    figures = prediction.figures
    found[("supply", "supply.idd_ua")] = (figures["supply.idd_ua"].value, "uA")
    found[("dc_gain", "openloop.dc_gain_db")] = (figures["openloop.dc_gain_db"].value, "dB")
    found[("enc", "noise.enc_e")] = (figures["noise.enc_e"].value, "e-")
    return found


def check(sizing, corner, tables, netlist, folder, conditions):
    """Comparisons of the model against ngspice at one corner, both under the same conditions."""
    prediction = model.predict(sizing, corner, tables, Path(folder) / "model", conditions=conditions)
    simulated = simulate(netlist, sizing, corner, folder, conditions.spice())
    return prediction, compare_predictions(corner.name, predicted(prediction, sizing), simulated)


# ----------------------------------------------------------------------------
# Extracted sign-off figures
# ----------------------------------------------------------------------------

SIGNOFF_COLUMNS = ["row", "where", "value", "unit", "netlist"]


RUN    = re.compile(r"^[0-9a-f]{7,40}$")
DIGEST = re.compile(r"^[0-9a-f]{64}$")


def signoff_lines(path, error=PredictionError):
    """(line number, row, where, value, unit) of every line of a sign-off's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise error(f"sign-off values {path} do not exist; run signoff run signoff/csa.toml first")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"sign-off values {path} cannot be read ({reason})") from None

    reader = csv.reader(text.splitlines())
    if next(reader, None) != SIGNOFF_COLUMNS:
        raise error(f"{path} does not start with the columns {', '.join(SIGNOFF_COLUMNS)}")
    lines = []
    for number, line in enumerate(reader, start=2):
        if len(line) != len(SIGNOFF_COLUMNS):
            raise error(f"{path}, line {number}: {len(line)} fields, not {len(SIGNOFF_COLUMNS)}")
        row, where, value, unit, _ = line
        try:
            figure = float(value)
        except ValueError:
            raise error(f"{path}, line {number}: {row} at {where} is not a number: {value!r}") from None
        if not math.isfinite(figure):
            raise error(f"{path}, line {number}: {row} at {where} is {value}")
        lines.append((number, row, where, figure, unit))
    return lines


def run_name(run, values_path, error=PredictionError, root=PROJECT_ROOT):
    """The run's commit cut to 7 digits: --run where given, else the HEAD of root when every tracked
    input that the run's report.json records has the same sha256 at HEAD."""
    if run is not None:
        run = str(run).strip().lower()
        if not RUN.match(run):
            raise error(f"--run must be a commit of 7 to 40 hex digits, not {run!r}")
        return run[:7]

    report = Path(values_path).parent.parent / "report.json"
    inputs = report_inputs(report, error)
    head = _git(root, error, "rev-parse", "HEAD").decode().strip()
    tracked = [path for path in inputs if _tracked(root, head, path)]
    if not tracked:
        raise error(f"{report} records no input that git tracks in {root}, so the run must be given with --run")
    for path in tracked:
        found = hashlib.sha256(_git(root, error, "cat-file", "blob", f"{head}:{path}")).hexdigest()
        if found != inputs[path]:
            raise error(f"{path} at HEAD ({head[:7]}) differs from the one that {report} records, "
                        "so the run must be given with --run")
    return head[:7]


def report_inputs(report, error=PredictionError):
    """{path: sha256} of the inputs that a sign-off's report.json records."""
    report = Path(report)
    if not report.is_file():
        raise error(f"{report} does not exist, so the run must be given with --run")
    try:
        found = json.loads(report.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as reason:
        raise error(f"{report} cannot be read as JSON ({reason})") from None
    inputs = found.get("inputs") if isinstance(found, dict) else None
    if not isinstance(inputs, dict) or not inputs:
        raise error(f"{report} records no inputs, so the run must be given with --run")
    for path, digest in inputs.items():
        if not isinstance(digest, str) or not DIGEST.match(digest):
            raise error(f"{report}: the input {path} has no sha256 but {digest!r}")
    return inputs


def _git(root, error, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as reason:
        raise error(f"git {arguments[0]} cannot run in {root} ({reason})") from None
    if done.returncode != 0:
        message = done.stderr.decode(errors="replace").strip().splitlines()
        raise error(f"git {' '.join(arguments)} failed in {root}: {message[-1] if message else done.returncode}")
    return done.stdout


def _tracked(root, head, path):
    done = subprocess.run(["git", "-C", str(root), "cat-file", "-e", f"{head}:{path}"], capture_output=True)
    return done.returncode == 0


def signoff_values(path, corners, limits_path=None):
    """{corner: {figure: (value, unit)}} of the corner rows in a sign-off's values.csv."""
    figure_of = {}
    for figure, rows in limits(limits_path).items():
        for name, *_ in rows:
            figure_of[name] = figure
    found = {corner: {} for corner in corners}
    for _, row, where, value, unit in signoff_lines(path):
        if row in figure_of and where in found:
            found[where][figure_of[row]] = (value, unit)
    empty = [corner for corner, figures in found.items() if not figures]
    if empty:
        raise PredictionError(f"{path} holds no corner row at {', '.join(empty)}")
    return found


def check_extracted(sizing, corner, tables, values, wiring, folder, conditions):
    """Comparisons of the model, with its wiring budget, against the extracted sign-off figures at one corner."""
    prediction = model.predict(sizing, corner, tables, Path(folder) / "model_wired", wiring, conditions=conditions)
    figures = prediction.figures
    shared = sorted(name for name in values if name in figures)
    if not shared:
        raise PredictionError(f"no sign-off figure at {corner.name} is one the model gives")
    kind = lambda name: name.split(".", 1)[1]
    predicted_values = {(kind(name), name): (figures[name].value, figures[name].unit) for name in shared}
    simulated = {(kind(name), name): values[name] for name in shared}
    return prediction, compare_predictions(corner.name, predicted_values, simulated)


# ----------------------------------------------------------------------------
# Tables and limits
# ----------------------------------------------------------------------------

def tables_for(sizing, corners, folder=model.TABLES, workers=1):
    """{corner name: tables}, sweeping the sizing's tables where they are missing or stale."""
    result = {}
    stale = []
    for corner in corners:
        try:
            result[corner.name] = model.load_tables(sizing, corner, folder)
        except lut.LutError:
            stale.append(corner)
    if stale:
        model.build_tables(sizing, stale, folder, workers)
        for corner in stale:
            result[corner.name] = model.load_tables(sizing, corner, folder)
    return result


def limits(path=None):
    """{figure: [(row, least, greatest, stretch)]} of the specification's corner rows."""
    path = Path(path) if path else kit.limits_path()
    try:
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PredictionError(f"limits file {path} cannot be read ({error})") from None
    found = {}
    for row in rows:
        if not isinstance(row, dict) or "samples" in row or "figure" not in row:
            continue
        found.setdefault(row["figure"], []).append(
            (row.get("name", row["figure"]), row.get("min", -math.inf), row.get("max", math.inf),
             bool(row.get("stretch"))))
    return found


def margin(value, row):
    """Distance to the nearer limit of a row in the figure's unit; negative past it."""
    _, least, greatest, _ = row
    return min(value - least, greatest - value)
