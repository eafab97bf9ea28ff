# ----------------------------------------------------------------------------
# spice.py : ngspice runs on kit corners
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from umbis import UmbisError
from umbis.kit import DEFAULT_KIT, kit as find_kit


class SpiceError(UmbisError):
    pass


# Passive corners are named "nom" in the parameter files and "typical" in
# the legacy rescap files, so each is mapped once here.
PARAMETER_NAMES = {"typical": "nom", "low": "low", "high": "high"}
RESCAP_NAMES = {"typical": "typical", "low": "low", "high": "high"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# A transient op is ngspice's last resort after gmin and source stepping, and
# it can stop on an unsettled state, so it fails the run like an error.
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|source stepping failed|transient op started", re.I | re.M)


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------

def logical_lines(text):
    """The lines of a SPICE text with every + continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


# ----------------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------------

def corner_header(corner, mismatch=False, kit_name=DEFAULT_KIT):
    library = find_kit(kit_name).spice_lib
    section = corner.process + ("_mm" if mismatch else "")
    text = library.read_text()
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SpiceError(f"{library} has no section {section}")

    body = found[1]
    body = body.replace("res_nom", f"res_{PARAMETER_NAMES[corner.res]}")
    body = body.replace("cap_nom", f"cap_{PARAMETER_NAMES[corner.cap]}")
    body = body.replace("res_typical__cap_typical",
                        f"res_{RESCAP_NAMES[corner.res]}__cap_{RESCAP_NAMES[corner.cap]}")
    body = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {library.parent / match[1]}", body, flags=re.M)
    return f"* corner {corner.name}\n{body}\n.temp {corner.temp:g}\n"


# The FET models load in a tenth of a second on their own, against about four
# seconds for the whole section, so the table sweeps take only these files.
FET_INCLUDES = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$")


def fet_header(process, temp, kit_name=DEFAULT_KIT):
    """The FET part of a process section of the kit's combined library."""
    library = find_kit(kit_name).spice_lib
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise SpiceError(f"{library} has no section {process}")

    lines = []
    for line in found[1].splitlines():
        if line.startswith(".param"):
            lines.append(line)
            continue
        include = re.match(r"^\.include\s+(\S+)", line)
        if include and FET_INCLUDES.search(include[1]):
            lines.append(f".include {library.parent / include[1]}")
    models = [line for line in lines if line.endswith("models_fet.spice")]
    if len(models) != 1:
        raise SpiceError(f"{library} section {process} does not include models_fet.spice once")
    return f"* {process} FET models at {temp:g} C\n" + "\n".join(lines) + f"\n.temp {temp:g}\n"


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def bench_text(source, corner, netlist, seed=None, conditions=""):
    """A bench deck's text made ready to run: the corner, the bench conditions and the netlist
    after its title line, and {vdd} set as signoff sets it."""
    title, _, rest = source.partition("\n")
    header = corner_header(corner, mismatch=seed is not None)
    if seed is not None:
        header += f".option seed={int(seed)}\n"
    text = "\n".join([title, header, conditions, f".include {Path(netlist).resolve()}", rest])
    return text.replace("{vdd}", f"{corner.vdd:g}")


def run_deck(deck, corner, netlist, folder=None, seconds_limit=600, seed=None, osdi=None, conditions=""):
    """Runs a bench deck at one corner and returns its printed figures.

    With a seed, the corner's mismatch section is taken and ngspice draws its
    mismatch from that seed. osdi names a compiled Verilog-A model to load.
    conditions is the text of the bench conditions include (.param lines and
    the shaper), which signoff gives through its [spice] include.
    """
    deck = Path(deck)
    netlist = Path(netlist)
    for path in (deck, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} does not exist")

    text = bench_text(deck.read_text(), corner, netlist, seed, conditions)
    output = run_text(text, f"{deck.name} at {corner.name}", folder,
                      prefix=f"umbis_{deck.stem}_{corner.name}_", seconds_limit=seconds_limit, osdi=osdi)
    return parse_figures(output, f"{deck.name} at {corner.name}")


def run_text(text, where, folder=None, prefix="umbis_", seconds_limit=600, osdi=None):
    """Runs one deck in its own folder on one thread and returns ngspice's output."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    if osdi is not None and not Path(osdi).is_file():
        raise SpiceError(f"compiled model {osdi} does not exist")

    # A run folder made here is removed after a clean run and kept after a
    # failed one, so its log can be read.
    own_folder = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix=prefix))
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice 45 loads a compiled model from the start-up file with osdi,
    # before the deck is read. It refuses pre_osdi there, which works only
    # inside a control block.
    init = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    if osdi is not None:
        init += f"osdi {Path(osdi).resolve()}\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text)

    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=seconds_limit)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{where} ran past {seconds_limit} s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)

    if done.returncode != 0 or FAILURE.search(output):
        raise SpiceError(f"{where} failed; see {folder / 'run.log'}")
    if own_folder:
        shutil.rmtree(folder, ignore_errors=True)
    return output


def parse_figures(output, where="output"):
    figures = {}
    for line in output.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise SpiceError(f"{where}: figure {found[1]} is not a number: {found[2]!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: figure {found[1]} is {found[2]}")
        figures[found[1]] = value
    return figures


# ----------------------------------------------------------------------------
# Worker pool
# ----------------------------------------------------------------------------

def cores():
    """Cores that this process may run on, which taskset or a cpuset can narrow."""
    return len(os.sched_getaffinity(0))


def run_many(jobs, workers=None, conditions=""):
    """Runs (deck, corner, netlist) jobs under the same bench conditions, one folder and one thread each."""
    workers = workers or max(1, min(len(jobs), cores(), 8))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run_deck(*job, conditions=conditions), jobs))
