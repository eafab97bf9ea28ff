# ----------------------------------------------------------------------------
# reset_temperature.py : reset path with the resistor's drift put back
# ----------------------------------------------------------------------------

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from umbis import PROJECT_ROOT, UmbisError, kit
from umbis.blocks.csa.spec import csa_conditions, load_spec
from umbis.temperature import body_coefficients, scaled_netlist

BENCHES = PROJECT_ROOT / "benches" / "csa"
RUNS    = PROJECT_ROOT / "build" / "reset_temperature"

SWEEP_US = (0.25, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0)
VARIANTS = ("simulated", "scaled")

# Rows of the specification that the two reruns print
ROW_FIGURES = ("charge.gain_mv_fc", "loop.phase_margin_reset_deg")


class ResetTemperatureError(UmbisError):
    pass


@dataclass(frozen=True)
class Judged:
    name:      str
    corner:    str
    simulated: float
    scaled:    float
    least:     float
    greatest:  float
    unit:      str

    @property
    def missed(self):
        return not (self.least <= self.scaled <= self.greatest)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def reset_deck(reset_us):
    """The charge bench with its second, measured reset shortened to reset_us.

    t_reset of the conditions would shorten the first reset as well, and
    with it the baseline that the residue is read against, so the deck is
    edited instead.
    """
    text = (BENCHES / "charge.sp").read_text()
    if "{q_range/20n} {t_range}" not in text:
        raise ResetTemperatureError("benches/csa/charge.sp no longer puts q_range on Cf before its second reset")
    old = ".param t_clear   = {t_reset}"
    if text.count(old) != 1:
        raise ResetTemperatureError(f"benches/csa/charge.sp no longer holds {old!r} once, so it cannot be retimed")
    return text.replace(old, f".param t_clear   = {reset_us:g}u")


def netlist_copies(netlist, corners, folder):
    """{(corner, variant): path} of the netlist as extracted and with every xhigh_po body scaled for
    each corner's temperature, and {corner: factor}."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ResetTemperatureError(f"extracted netlist {netlist} does not exist")
    text = netlist.read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies, factors = {}, {}
    for corner in corners:
        coefficients = body_coefficients(corner)
        scaled, count = scaled_netlist(text, coefficients, corner.temp)
        if count == 0:
            raise ResetTemperatureError(f"{netlist} holds no xhigh_po segment to scale")
        path = folder / f"csa_{corner.name}_scaled.spice"
        path.write_text(scaled)
        copies[(corner.name, "simulated")] = netlist.resolve()
        copies[(corner.name, "scaled")] = path.resolve()
        factors[corner.name] = coefficients.factor(corner.temp)
    return copies, factors


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _charge(job):
    from umbis.spice import run_deck

    reset_us, corner, netlist, folder = job
    if folder.is_dir():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "bench.sp"
    deck.write_text(reset_deck(reset_us))
    figures = run_deck(deck, corner, netlist, folder / "run", conditions=csa_conditions().spice())
    missing = [name for name in ("gain_mv_fc", "pedestal_mv", "residue_mv") if name not in figures]
    if missing:
        raise ResetTemperatureError(f"the {reset_us:g} us reset run at {corner.name} printed no {', '.join(missing)}")
    return figures


def _loop(job):
    from umbis.blocks.csa.model import bench_module
    from umbis.spice import corner_header

    corner, netlist, folder = job
    bench = bench_module("loop")
    if folder.is_dir():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner) + csa_conditions().spice())
    probed = folder / "loop_cells.spice"
    try:
        probed.write_text(bench.probed_netlist(Path(netlist).read_text()))
        deck = bench.csa_deck(header.resolve(), probed.resolve(), corner.vdd, corner.vdd, "loop_rst_high.txt")
        frequencies, gains, log = bench.run_probe(deck, folder, "loop_rst_high")
        bench.input_offset(log, f"loop_rst_high at {corner.name}")
        margin, _ = bench.phase_margin(frequencies, gains)
    except bench.LoopError as error:
        raise ResetTemperatureError(f"the RST-high loop run at {corner.name}: {error}") from None
    return margin


def run(netlist, corners, times_us, folder=RUNS, workers=2, loops=True):
    """Charge runs at every reset time and RST-high loop runs, each corner on the netlist as
    extracted and on its scaled copy.

    Returns {(corner, reset_us, variant): figures}, {(corner, variant): phase margin} and
    {corner: factor}.
    """
    folder = Path(folder).resolve()
    copies, factors = netlist_copies(netlist, corners, folder / "netlists")
    charge_keys = [(corner, reset_us, variant) for corner in corners for reset_us in times_us for variant in VARIANTS]
    charge_jobs = [(reset_us, corner, copies[(corner.name, variant)],
                    folder / "charge" / f"{corner.name}_{reset_us:g}us_{variant}")
                   for corner, reset_us, variant in charge_keys]
    loop_keys = [(corner, variant) for corner in corners for variant in VARIANTS] if loops else []
    loop_jobs = [(corner, copies[(corner.name, variant)], folder / "loop" / f"{corner.name}_{variant}")
                 for corner, variant in loop_keys]

    with ThreadPoolExecutor(max(1, workers)) as pool:
        charges = pool.map(_charge, charge_jobs)
        margins = pool.map(_loop, loop_jobs)
        try:
            charges, margins = list(charges), list(margins)
        except UmbisError as error:
            raise ResetTemperatureError(str(error)) from None

    points = {(corner.name, reset_us, variant): figures
              for (corner, reset_us, variant), figures in zip(charge_keys, charges)}
    loop_margins = {(corner.name, variant): margin for (corner, variant), margin in zip(loop_keys, margins)}
    return points, loop_margins, factors


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def rows(limits_path=None):
    """(row, figure, least, greatest) of the binding corner rows that the reruns print."""
    from umbis.blocks.csa.prediction import limits

    found = []
    for figure, entries in limits(limits_path).items():
        if figure not in ROW_FIGURES:
            continue
        for name, least, greatest, stretch in entries:
            if not stretch:
                found.append((name, figure, least, greatest))
    missing = [figure for figure in ROW_FIGURES if figure not in {entry[1] for entry in found}]
    if missing:
        raise ResetTemperatureError(f"the limits give no binding row of {', '.join(missing)}")
    return found


def judge(points, margins, corners, reset_us, residue_mv, row_list):
    """Every judged figure at every corner: the residue after reset_us against the sizing's bound,
    and the rows that the reruns print, each with the scaled figure deciding."""
    judged = []
    for corner in corners:
        pair = [points.get((corner, reset_us, variant)) for variant in VARIANTS]
        if None in pair:
            raise ResetTemperatureError(f"no {reset_us:g} us reset run at {corner} on both netlists")
        simulated, scaled = (abs(figures["residue_mv"]) for figures in pair)
        judged.append(Judged("residue", corner, simulated, scaled, -math.inf, residue_mv, "mV"))

        for name, figure, least, greatest in row_list:
            if figure == "charge.gain_mv_fc":
                simulated, scaled = (figures["gain_mv_fc"] for figures in pair)
                unit = "mV/fC"
            else:
                found = [margins.get((corner, variant)) for variant in VARIANTS]
                if None in found:
                    raise ResetTemperatureError(f"no RST-high loop run at {corner} on both netlists")
                simulated, scaled = found
                unit = "deg"
            judged.append(Judged(name, corner, simulated, scaled, least, greatest, unit))
    return judged


def shortest_reset(points, corner, times_us, limit, variant="scaled"):
    """The shortest reset time of the sweep from which on every longer one leaves at most limit."""
    found = None
    for reset_us in sorted(times_us, reverse=True):
        figures = points.get((corner, reset_us, variant))
        if figures is None:
            raise ResetTemperatureError(f"no {reset_us:g} us reset run at {corner} on the {variant} netlist")
        if abs(figures["residue_mv"]) > limit:
            break
        found = reset_us
    return found


def check(netlist, folder=RUNS, workers=2, times_us=None):
    """Runs and judges; returns the judged figures, the runs and the corner factors."""
    spec = load_spec()
    corners = kit.corners()
    reset_us = round(spec.conditions.reset_high_s * 1e6, 6)
    times_us = tuple(sorted(set(times_us or ()) | {reset_us}))
    points, margins, factors = run(netlist, corners, times_us, folder, workers)
    judged = judge(points, margins, [corner.name for corner in corners], reset_us, spec.design["residue_mv"],
                   rows())
    return judged, points, margins, factors, reset_us
