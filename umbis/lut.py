# ----------------------------------------------------------------------------
# lut.py : gm/ID tables swept in ngspice
# ----------------------------------------------------------------------------

import hashlib
import json
import math
import os
import re
import shutil
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from umbis import PROJECT_ROOT, UmbisError
from umbis import kit
from umbis.spice import corner_header, fet_header, parse_figures, run_text


class LutError(UmbisError):
    pass


class LutRangeError(LutError):
    """A lookup outside the table's grid or the device's length range."""


FORMAT = "umbis-lut 1"
BUILD = PROJECT_ROOT / "build" / "lut"
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

def _steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


@dataclass(frozen=True)
class Grid:
    """Bias and length points of one table; magnitudes, in V and um."""
    length:    tuple
    vgs:       tuple
    vds:       tuple
    vsb:       tuple
    noise_vgs: tuple
    noise_vds: tuple
    noise_vsb: tuple
    fingers:   tuple

    def as_dict(self):
        return {key: list(getattr(self, key)) for key in self.__dataclass_fields__}

    def check(self, where="grid"):
        for key in self.__dataclass_fields__:
            values = np.asarray(getattr(self, key), dtype=float)
            if values.size == 0:
                raise LutError(f"{where}: {key} is empty")
            if values.size > 1 and np.any(np.diff(values) <= 0):
                raise LutError(f"{where}: {key} must rise")
        for coarse, fine in (("noise_vgs", "vgs"), ("noise_vds", "vds"), ("noise_vsb", "vsb")):
            missing = set(getattr(self, coarse)) - set(getattr(self, fine))
            if missing:
                raise LutError(f"{where}: {coarse} holds {sorted(missing)}, which {fine} does not")
        if min(self.fingers) != 1 or any(int(count) != count for count in self.fingers):
            raise LutError(f"{where}: fingers must be whole numbers from 1")
        if min(self.vds) <= 0:
            raise LutError(f"{where}: vds must stay above zero, where the drain current vanishes")
        return self


# Below about 0.2 V the drain current of a triode or weakly inverted device
# bends too fast in VDS for a 50 mV step, which read id and gm up to 7.7 %
# low there, and gds bends fastest around the saturation knee. The step
# therefore widens from 10 mV to 25 mV and then 50 mV.
VDS   = _steps(0.05, 0.20, 0.01) + _steps(0.225, 0.40, 0.025) + _steps(0.45, 1.30, 0.05)
VSB   = _steps(0.0, 0.90, 0.15)
NOISE_VDS = (0.1, 0.3, 0.6, 0.9, 1.2)
NOISE_VSB = (0.0, 0.3, 0.6, 0.9)
FINGERS   = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)

LVT_VGS    = _steps(-0.20, 1.30, 0.025)
NATIVE_VGS = _steps(-0.50, 1.30, 0.025)


def _grid(length, vgs):
    return Grid(length=tuple(length), vgs=vgs, vds=VDS, vsb=VSB,
                noise_vgs=vgs[::2], noise_vds=NOISE_VDS, noise_vsb=NOISE_VSB, fingers=FINGERS)


@dataclass(frozen=True)
class LutDevice:
    model:        str
    finger_width: float
    grid:         Grid

    @property
    def polarity(self):
        return kit.transistor(self.model).polarity


# Each finger width sits inside one of the kit's width bins, so that the
# tables do not straddle a bin edge. The lengths put a point on every length
# bin edge that the range crosses, and run closer where the threshold rolls
# off fast (the nfet below 0.2 um, the native device below 0.6 um) and where
# a bin of the nfet bends hard just above its lower edge (0.25 um and 2 um).
DEVICES = {
    device.model: device
    for device in (
        LutDevice(kit.NFET_LVT, 1.5, _grid(
            (0.15, 0.16, 0.17, 0.175, 0.18, 0.2, 0.22, 0.245, 0.25, 0.26, 0.275, 0.3, 0.35, 0.4,
             0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.5, 2.0, 2.2, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0), LVT_VGS)),
        LutDevice(kit.PFET_LVT, 2.0, _grid(
            (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.5, 2.0, 2.5,
             3.0, 4.0, 5.0, 6.0, 8.0), LVT_VGS)),
        LutDevice(kit.NFET_NATIVE, 2.0, _grid(
            (0.5, 0.51, 0.52, 0.53, 0.54, 0.55, 0.56, 0.57, 0.58, 0.59, 0.599,
             0.6, 0.65, 0.7, 0.8, 0.9), NATIVE_VGS)),
    )
}

# Some length bins do not meet. At L = 0.6 um the native device's threshold
# jumps by about 0.11 V, and at 0.18 um and 0.25 um the nfet's current at a
# fixed VGS jumps by up to 30 % in weak inversion (about 8 mV of threshold).
# A lookup must not interpolate across such an edge, so the open span between
# the last length of the lower bin and the edge is refused. The nfet's spans
# hold no length on the kit's 5 nm grid. The other lvt edges move the current
# by 6 % or less.
LENGTH_GAPS = {
    kit.NFET_LVT:    ((0.175, 0.18), (0.245, 0.25)),
    kit.NFET_NATIVE: ((0.599, 0.6),),
}

# The CI slice keeps the full VGS, VDS and VSB axes and cuts the lengths and
# the noise grid, so that its lookups interpolate exactly as the full tables
# do. The noise runs take most of a sweep's time, so the slice runs them at
# two VDS and two VSB values only.
SLICE_LENGTHS = {
    kit.NFET_LVT:    (0.15, 0.16, 0.17, 0.175, 0.18, 0.2, 0.22, 0.245, 0.25, 0.26, 0.275, 0.3, 0.35, 0.4,
                      0.5, 0.6, 0.7, 0.85, 1.0),
    kit.PFET_LVT:    (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.5, 2.0),
    kit.NFET_NATIVE: DEVICES[kit.NFET_NATIVE].grid.length,
}


def slice_grid(model):
    full = device(model).grid
    return Grid(length=SLICE_LENGTHS[model], vgs=full.vgs, vds=full.vds, vsb=full.vsb,
                noise_vgs=full.noise_vgs, noise_vds=(0.3, 0.6), noise_vsb=(0.0, 0.3), fingers=full.fingers)


def device(model):
    if model not in DEVICES:
        raise LutError(f"no table is defined for '{model}'; umbis has {', '.join(DEVICES)}")
    return DEVICES[model]


# ----------------------------------------------------------------------------
# Kit identity
# ----------------------------------------------------------------------------

def kit_identity(process, kit_name=kit.DEFAULT_KIT):
    """Path, version and model digest of the kit files that a table is swept from."""
    found = kit.kit(kit_name)
    library = found.spice_lib
    files = [library.parent / "continuous" / "models_fet.spice",
             library.parent / "continuous" / f"parameters_fet_{process}.spice"]
    digest = hashlib.sha256()
    for path in files:
        if not path.is_file():
            raise LutError(f"kit {kit_name} is incomplete: {path} is missing")
        digest.update(path.read_bytes())

    version = {}
    info = found.root / ".config" / "nodeinfo.json"
    try:
        nodeinfo = json.loads(info.read_text())
        version["open_pdks"] = nodeinfo["build"]["open_pdks"]
        version["sky130_fd_pr"] = nodeinfo["reference"]["sky130_fd_pr"]
    except (OSError, ValueError, KeyError, TypeError):
        version["open_pdks"] = "unknown"
    return {"kit": kit_name, "library": str(library), "version": version,
            "model_digest": digest.hexdigest()}


# ----------------------------------------------------------------------------
# Sweep decks
# ----------------------------------------------------------------------------

# ngspice prints id, vth and vdsat of a p-channel device in the n-channel
# sense already, so every quantity is stored as printed. cgs and cgd are
# -dQg/dVs and -dQg/dVd, and so negative.
DC_QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")

# Flicker noise is read far below every corner frequency of the grid, where
# it rises above the white level by many decades, and the white level far
# above them.
NOISE_FREQUENCIES = (1e-3, 1e-1, 1e9)


def _instance(model, index):
    return f"@m.x{index}.m{model}"


def vds_segments(values):
    """Splits a VDS axis into runs of equal steps, one ngspice dc sweep each."""
    segments = [[values[0]]]
    for value in values[1:]:
        segment = segments[-1]
        if len(segment) == 1 or math.isclose(value - segment[-1], segment[1] - segment[0], abs_tol=1e-9):
            segment.append(value)
        else:
            segments.append([value])
    return [tuple(segment) for segment in segments]


def deck_text(model, finger_width, grid, vsb, process, temp, kit_name=kit.DEFAULT_KIT):
    sign = 1 if kit.transistor(model).polarity == "n" else -1
    lines = [f"* umbis table sweep of {model}, finger {finger_width:g} um, VSB {vsb:g} V",
             fet_header(process, temp, kit_name),
             "vg g 0 dc 0 ac 1",
             "vd d 0 dc 0",
             f"vb b 0 dc {-sign * vsb:g}"]
    for index, length in enumerate(grid.length, start=1):
        lines += [f"vd{index} d d{index} 0",
                  f"x{index} d{index} g 0 b {model} w={finger_width:g} l={length:g} nf=1",
                  f"h{index} o{index} 0 vd{index} 1"]

    vectors = " ".join([f"{_instance(model, index)}[{quantity}]"
                        for index in range(1, len(grid.length) + 1) for quantity in DC_QUANTITIES]
                       + [f"vd{index}#branch" for index in range(1, len(grid.length) + 1)])
    step_vgs = grid.vgs[1] - grid.vgs[0]
    lines += [".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              f"save {vectors}"]
    for number, segment in enumerate(vds_segments(grid.vds)):
        step_vds = segment[1] - segment[0] if len(segment) > 1 else 1.0
        lines += [f"dc vg {sign * grid.vgs[0]:.6g} {sign * grid.vgs[-1]:.6g} {sign * step_vgs:.6g} "
                  f"vd {sign * segment[0]:.6g} {sign * segment[-1]:.6g} {sign * step_vds:.6g}",
                  f"wrdata dc{number}.txt {vectors}",
                  "destroy all"]
    lines.append("delete all")

    # The drain current noise of instance k flows only through vd{k}, so the
    # CCVS h{k} reads it alone while every terminal is held by a source.
    if any(math.isclose(vsb, value) for value in grid.noise_vsb):
        for index_vds, vds in enumerate(grid.noise_vds):
            lines.append(f"alter vd dc = {sign * vds:.6g}")
            for index_vgs, vgs in enumerate(grid.noise_vgs):
                lines.append(f"alter vg dc = {sign * vgs:.6g}")
                for index in range(1, len(grid.length) + 1):
                    lines += [f"noise v(o{index}) vg dec 1 1e-3 1e9",
                              "let low = noise1.onoise_spectrum[0]",
                              "let mid = noise1.onoise_spectrum[2]",
                              "let high = noise1.onoise_spectrum[12]",
                              f'echo "noise {index} {index_vds} {index_vgs} $&low $&mid $&high"',
                              "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shift_deck(model, finger_width, grid, process, temp, kit_name=kit.DEFAULT_KIT):
    """A deck that prints the kit's threshold shift (delvto) of each L and finger count.

    The kit computes delvto from the total width w = fingers x finger width,
    so a device of many fingers sits a few mV off its single finger at the
    ss and ff corners (and at every corner for the native device). The shift
    depends on geometry alone, so one operating point reads it.
    """
    lines = [f"* umbis threshold shifts of {model}, finger {finger_width:g} um",
             fet_header(process, temp, kit_name),
             "vg g 0 dc 0.5"]
    index = 0
    for length in grid.length:
        for fingers in grid.fingers:
            index += 1
            width = round(fingers * finger_width, 6)
            lines.append(f"x{index} g g 0 0 {model} w={width:g} l={length:g} nf={fingers}")
    lines += [".control", "set num_threads=1", "op"]
    for number in range(1, index + 1):
        lines += [f"let shift_{number} = {_instance(model, number)}[delvto]", f"print shift_{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _shifts_one(model, finger_width, grid, corner, folder, kit_name):
    where = f"{model} threshold shifts at {corner.name}"
    text = shift_deck(model, finger_width, grid, corner.process, corner.temp, kit_name)
    shutil.rmtree(folder, ignore_errors=True)
    figures = parse_figures(run_text(text, where, folder), where)
    count = len(grid.length) * len(grid.fingers)
    try:
        values = [figures[f"shift_{number}"] for number in range(1, count + 1)]
    except KeyError as error:
        raise LutError(f"{where}: ngspice printed no {error.args[0]}") from None
    _clear(folder)
    return np.array(values).reshape(len(grid.length), len(grid.fingers))


def _clear(folder):
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()


def parse_dc(path, model, grid):
    """Reads one wrdata file of a sweep into {quantity: (length, vds, vgs)}."""
    sign = 1 if kit.transistor(model).polarity == "n" else -1
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise LutError(f"{path}: sweep output is unreadable ({error})") from None

    lengths, count_vds, count_vgs = len(grid.length), len(grid.vds), len(grid.vgs)
    expected = 1 + lengths * (len(DC_QUANTITIES) + 1)
    if len(names) != expected or rows.shape != (count_vds * count_vgs, expected):
        raise LutError(f"{path}: expected {count_vds * count_vgs} rows of {expected} columns, "
                       f"found {rows.shape[0]} rows of {rows.shape[1] if rows.ndim == 2 else 0}")
    if not np.all(np.isfinite(rows)):
        raise LutError(f"{path}: sweep output holds a value that is not a number")

    # The scale column is the inner VGS sweep, repeated for each VDS.
    scale = rows[:, 0].reshape(count_vds, count_vgs)
    if not np.allclose(scale, sign * np.asarray(grid.vgs)[None, :], atol=1e-6):
        raise LutError(f"{path}: the VGS column does not follow the grid")

    arrays = {}
    for position, quantity in enumerate(DC_QUANTITIES):
        columns = [1 + index * len(DC_QUANTITIES) + position for index in range(lengths)]
        for index, column in enumerate(columns, start=1):
            if names[column] != f"{_instance(model, index)}[{quantity}]":
                raise LutError(f"{path}: column {column} is {names[column]}, not {quantity} of x{index}")
        arrays[quantity] = rows[:, columns].T.reshape(lengths, count_vds, count_vgs)

    # The drain terminal current adds the substrate current, which the kit's
    # own threshold test at a 3.3 V drain includes and the channel current
    # id leaves out.
    columns = [1 + lengths * len(DC_QUANTITIES) + index for index in range(lengths)]
    for index, column in enumerate(columns, start=1):
        if names[column].lower() not in (f"vd{index}#branch", f"i(vd{index})"):
            raise LutError(f"{path}: column {column} is {names[column]}, not the drain current of x{index}")
    arrays["idrain"] = sign * rows[:, columns].T.reshape(lengths, count_vds, count_vgs)
    if np.any(arrays["id"][:, :, -1] <= 0):
        raise LutError(f"{path}: the drain current at the highest VGS is not positive; "
                       f"the sign convention of the sweep is not the one that umbis reads")
    return arrays


NOISE_LINE = re.compile(r"^noise (\d+) (\d+) (\d+) (\S+) (\S+) (\S+)\s*$", re.M)


def parse_noise(output, grid, where):
    """Reads the echoed noise densities into (length, vds, vgs) arrays of A2/Hz.

    The kit's thermal noise model goes negative deep in triode (the native
    device at VDS = 0.1 V and VGS above 1.1 V), where ngspice prints -nan.
    Such a point is kept as NaN, so that a lookup there fails.
    """
    shape = (len(grid.length), len(grid.noise_vds), len(grid.noise_vgs))
    densities = np.full((3,) + shape, np.nan)
    seen = np.zeros(shape, bool)
    for match in NOISE_LINE.finditer(output):
        index, index_vds, index_vgs = (int(match[number]) for number in (1, 2, 3))
        if not (1 <= index <= shape[0] and index_vds < shape[1] and index_vgs < shape[2]):
            raise LutError(f"{where}: noise line out of the grid: {match[0]!r}")
        values = []
        for number in (4, 5, 6):
            text = match[number]
            if text.lower().lstrip("+-") == "nan":
                values.append(np.nan)
                continue
            try:
                values.append(float(text) ** 2)
            except ValueError:
                raise LutError(f"{where}: noise line is not numeric: {match[0]!r}") from None
        if seen[index - 1, index_vds, index_vgs]:
            raise LutError(f"{where}: noise point printed twice: {match[0]!r}")
        seen[index - 1, index_vds, index_vgs] = True
        densities[:, index - 1, index_vds, index_vgs] = values
    if not seen.all():
        raise LutError(f"{where}: {int(np.sum(~seen))} of {seen.size} noise points were not printed")
    if not np.isfinite(densities).any():
        raise LutError(f"{where}: no noise point is a number")
    return {"noise_low": densities[0], "noise_mid": densities[1], "noise_white": densities[2]}


# ----------------------------------------------------------------------------
# Sweeps and storage
# ----------------------------------------------------------------------------

def table_path(out_dir, model, corner_name, tag=""):
    return Path(out_dir) / f"{model}{tag}_{corner_name}.npz"


def _sweep_one(model, finger_width, grid, corner, vsb, folder, kit_name):
    where = f"{model} at {corner.name}, VSB {vsb:g} V"
    text = deck_text(model, finger_width, grid, vsb, corner.process, corner.temp, kit_name)
    # A folder left by a failed run holds old dc files, which must never be
    # read as this run's.
    shutil.rmtree(folder, ignore_errors=True)
    output = run_text(text, where, folder)
    parts = [parse_dc(folder / f"dc{number}.txt", model, replace(grid, vds=segment))
             for number, segment in enumerate(vds_segments(grid.vds))]
    dc = {quantity: np.concatenate([part[quantity] for part in parts], axis=1) for quantity in parts[0]}
    noise = None
    if any(math.isclose(vsb, value) for value in grid.noise_vsb):
        noise = parse_noise(output, grid, where)
    _clear(folder)
    return dc, noise


def build(models, corners, out_dir=BUILD, workers=1, grids=None, widths=None, kit_name=kit.DEFAULT_KIT, tags=None):
    """Sweeps one table for each model and corner; returns their paths.

    grids and widths map a model to a grid and a finger width other than its
    own, as the CI slice and the kit's reference geometry need.
    """
    if not isinstance(workers, int) or workers < 1:
        raise LutError(f"workers must be a whole number of at least 1, not {workers!r}")
    out_dir = Path(out_dir)
    grids = grids or {}
    widths = widths or {}
    plans = []
    for model in models:
        grid = grids.get(model) or device(model).grid
        grid.check(f"grid of {model}")
        width = widths.get(model, device(model).finger_width if model in DEVICES else None)
        if width is None:
            raise LutError(f"no finger width given for {model}")
        kit.check_transistor(model, width, min(grid.length))
        kit.check_transistor(model, width, max(grid.length))
        for corner in corners:
            plans.append((model, width, grid, corner, kit_identity(corner.process, kit_name)))

    runs = out_dir / "runs"
    jobs = []
    for model, width, grid, corner, _ in plans:
        for index, vsb in enumerate(grid.vsb):
            folder = runs / f"{model}{(tags or {}).get(model, '')}_{corner.name}_vsb{index}"
            jobs.append((_sweep_one, (model, width, grid, corner, vsb, folder, kit_name)))
        jobs.append((_shifts_one, (model, width, grid, corner,
                                   runs / f"{model}{(tags or {}).get(model, '')}_{corner.name}_shifts", kit_name)))

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: job[0](*job[1]), jobs))

    paths = []
    position = 0
    for model, width, grid, corner, identity in plans:
        parts = results[position:position + len(grid.vsb)]
        shifts = results[position + len(grid.vsb)]
        position += len(grid.vsb) + 1
        arrays = {quantity: np.stack([dc[quantity] for dc, _ in parts], axis=1)
                  for quantity in DC_QUANTITIES + ("idrain",)}
        for key in NOISE_KEYS:
            arrays[key] = np.stack([noise[key] for _, noise in parts if noise is not None], axis=1)
        arrays["shift"] = shifts
        header = {
            "format": FORMAT,
            "generator": "umbis lut",
            "model": model,
            "corner": corner.name,
            "process": corner.process,
            "temp": corner.temp,
            "finger_width": width,
            "grid": grid.as_dict(),
            "noise_frequencies": list(NOISE_FREQUENCIES),
            **identity,
        }
        paths.append(_store(table_path(out_dir, model, corner.name, (tags or {}).get(model, "")), header, arrays))
    if runs.is_dir() and not any(runs.iterdir()):
        runs.rmdir()
    return paths


def _store(path, header, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(header, sort_keys=True)), **arrays)
    os.replace(partial, path)
    return path


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def load(path, model, corner, grid=None, finger_width=None, kit_name=kit.DEFAULT_KIT):
    """Reads a table and refuses it unless its header matches what is asked for."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"table {path} does not exist; build it with `umbis lut`")
    try:
        with np.load(path, allow_pickle=False) as stored:
            header = json.loads(str(stored["header"]))
            arrays = {key: np.array(stored[key], dtype=float) for key in stored.files if key != "header"}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"table {path} is truncated or garbled ({error.__class__.__name__}: {error})") from None
    if not isinstance(header, dict):
        raise LutError(f"table {path} has no header")

    grid = grid or device(model).grid
    finger_width = finger_width if finger_width is not None else device(model).finger_width
    identity = kit_identity(corner.process, kit_name)
    expected = {
        "format": FORMAT,
        "model": model,
        "corner": corner.name,
        "process": corner.process,
        "temp": corner.temp,
        "finger_width": finger_width,
        "grid": grid.as_dict(),
        "noise_frequencies": list(NOISE_FREQUENCIES),
        **identity,
    }
    for key, value in expected.items():
        if key not in header:
            raise LutError(f"table {path} has no {key} in its header")
        if not _same(header[key], value):
            raise LutError(f"table {path} was swept for {key} = {header[key]!r}, not {value!r}; "
                           f"sweep it again with `umbis lut`")
    return Table(header, grid, arrays, str(path))


def _same(stored, wanted):
    if isinstance(wanted, dict):
        return isinstance(stored, dict) and stored.keys() == wanted.keys() and \
            all(_same(stored[key], wanted[key]) for key in wanted)
    if isinstance(wanted, (list, tuple)):
        return isinstance(stored, list) and len(stored) == len(wanted) and \
            all(_same(a, b) for a, b in zip(stored, wanted))
    if isinstance(wanted, float) or isinstance(stored, float):
        return isinstance(stored, (int, float)) and not isinstance(stored, bool) and math.isclose(stored, wanted, abs_tol=1e-9)
    return stored == wanted


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

# Interpolated on a log scale, because they span decades over the grid
LOG_QUANTITIES = ("gds", "cgg")
NOISE_KEYS = ("noise_low", "noise_mid", "noise_white")


def _falling_run(ratio):
    """Keeps each gm/ID curve only on its falling branch from the peak.

    Below the peak the ratio falls again into leakage, so one gm/ID would
    have two VGS. The run ends before the first point that does not fall or
    is not a number. Returns the ratio (NaN outside the run) and the run's
    first and last index (the count and -1 where a curve has none).
    """
    ratio = np.array(ratio, dtype=float)
    count = ratio.shape[-1]
    positions = np.arange(count)
    peak = np.argmax(np.where(np.isfinite(ratio), ratio, -np.inf), axis=-1)[..., None]
    previous = np.concatenate([np.full(ratio.shape[:-1] + (1,), np.inf), ratio[..., :-1]], axis=-1)
    breaks = (positions > peak) & ~(ratio < previous)
    breaks |= (positions >= peak) & ~np.isfinite(np.take_along_axis(ratio, peak, axis=-1))
    ratio[(positions < peak) | (np.cumsum(breaks, axis=-1) > 0)] = np.nan
    finite = np.isfinite(ratio)
    found = finite.any(axis=-1)
    first = np.where(found, peak[..., 0], count)
    last = np.where(found, count - 1 - np.argmax(finite[..., ::-1], axis=-1), -1)
    return ratio, first, last


def _bracket(axis, values):
    axis = np.asarray(axis, dtype=float)
    if axis.size == 1:
        return np.zeros(values.shape, int), np.zeros(values.shape)
    lower = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, axis.size - 2)
    weight = (values - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, np.clip(weight, 0.0, 1.0)


@dataclass
class _Curves:
    """Curves over VGS on a (log L, VSB, VDS) grid.

    A query first interpolates whole curves at fixed VGS between its eight
    neighbours, where every quantity is smooth, and only then finds its gm/ID
    on the interpolated curve. Inverting each neighbour first and averaging
    the VGS that they give fails where the threshold moves fast with L (the
    native device near L = 0.55 um) or VSB.
    """
    axes:     tuple
    vgs:      np.ndarray
    log_id:   np.ndarray
    log_gm:   np.ndarray
    fields:   dict
    unusable: np.ndarray

    def corners(self, coordinates):
        brackets = [_bracket(axis, value) for axis, value in zip(self.axes, coordinates)]
        for offsets in np.ndindex(2, 2, 2):
            index = []
            weight = np.ones(coordinates[0].shape)
            for (lower, fraction), offset, axis in zip(brackets, offsets, self.axes):
                index.append(np.minimum(lower + offset, len(axis) - 1))
                weight = weight * (fraction if offset else 1.0 - fraction)
            yield tuple(index), weight

    def curve(self, coordinates):
        """Interpolated log id and gm/ID curves at each query, and the corners used."""
        corners = [(index, weight) for index, weight in self.corners(coordinates) if np.any(weight > 0)]
        count = coordinates[0].shape[0]
        log_id = np.zeros((count, len(self.vgs)))
        log_gm = np.zeros((count, len(self.vgs)))
        bad = np.zeros((count, len(self.vgs)), bool)
        for index, weight in corners:
            used = weight > 0
            log_id += weight[:, None] * self.log_id[index]
            log_gm += weight[:, None] * self.log_gm[index]
            bad |= used[:, None] & self.unusable[index]
        ratio = np.exp(log_gm - log_id)
        ratio[bad] = np.nan
        ratio, first, last = _falling_run(ratio)
        return corners, log_id, ratio, first, last

    def interpolate(self, coordinates, target):
        corners, log_id, ratio, first, last = self.curve(coordinates)
        rows = np.arange(target.shape[0])
        above = np.sum(ratio >= target[:, None], axis=1)
        position = first + above - 1
        inside = (above > 0) & (position < last)
        position = np.clip(position, 0, len(self.vgs) - 2)
        upper = ratio[rows, position]
        lower = ratio[rows, position + 1]
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = np.where(inside, (upper - target) / (upper - lower), 0.0)

        result = {
            "vgs":    self.vgs[position] + fraction * (self.vgs[position + 1] - self.vgs[position]),
            "log_id": log_id[rows, position] + fraction * (log_id[rows, position + 1] - log_id[rows, position]),
        }
        for name, field in self.fields.items():
            value = np.zeros(target.shape[0])
            for index, weight in corners:
                start = field[index + (position,)]
                end = field[index + (position + 1,)]
                value += weight * (start + fraction * (end - start))
            result[name] = value
        for name in result:
            result[name][~inside] = np.nan
        return result

    def at(self, coordinates, vgs, names=None):
        """log id, log gm and the fields (or only names) at a VGS, linear between the grid's VGS points."""
        count = vgs.shape[0]
        step = self.vgs[1] - self.vgs[0]
        position = np.clip(np.floor((vgs - self.vgs[0]) / step).astype(int), 0, len(self.vgs) - 2)
        fraction = (vgs - self.vgs[position]) / step
        names = names or ("log_id", "log_gm") + tuple(self.fields)
        result = {name: np.zeros(count) for name in names}
        bad = np.zeros(count, bool)
        sources = {"log_id": self.log_id, "log_gm": self.log_gm, **self.fields}
        for index, weight in self.corners(coordinates):
            used = weight > 0
            for end in (position, position + 1):
                bad |= used & self.unusable[index + (end,)]
            for name in names:
                start = sources[name][index + (position,)]
                end = sources[name][index + (position + 1,)]
                result[name] += np.where(used, weight * (start + fraction * (end - start)), 0.0)
        for name in names:
            result[name][bad] = np.nan
        return result

    def reach(self, coordinates):
        """Least and greatest gm/ID on the falling run of each interpolated curve."""
        _, _, ratio, first, last = self.curve(coordinates)
        count = ratio.shape[-1]
        rows = np.arange(ratio.shape[0])
        greatest = np.where(first < count, ratio[rows, np.clip(first, 0, count - 1)], np.nan)
        least = np.where(last >= 0, ratio[rows, np.clip(last, 0, count - 1)], np.nan)
        return least, greatest


class Table:
    """One device at one corner: per-finger figures over L, VSB, VDS and VGS."""

    def __init__(self, header, grid, arrays, where="table"):
        self.header = header
        self.grid = grid
        self.where = where
        self.model = header["model"]
        self.corner = header["corner"]
        self.temp = float(header["temp"])
        self.finger_width = float(header["finger_width"])

        shape = (len(grid.length), len(grid.vsb), len(grid.vds), len(grid.vgs))
        noise_shape = (len(grid.length), len(grid.noise_vsb), len(grid.noise_vds), len(grid.noise_vgs))
        for key in DC_QUANTITIES + ("idrain",) + NOISE_KEYS:
            wanted = noise_shape if key in NOISE_KEYS else shape
            if key not in arrays:
                raise LutError(f"{where}: the table holds no {key}")
            if arrays[key].shape != wanted:
                raise LutError(f"{where}: {key} has shape {arrays[key].shape}, not {wanted}")
            if key not in NOISE_KEYS and not np.all(np.isfinite(arrays[key])):
                raise LutError(f"{where}: {key} holds a value that is not a number")
            if key in NOISE_KEYS and not np.any(np.isfinite(arrays[key])):
                raise LutError(f"{where}: {key} holds no number")
        if "shift" not in arrays or arrays["shift"].shape != (len(grid.length), len(grid.fingers)):
            raise LutError(f"{where}: the table holds no threshold shift of shape "
                           f"{(len(grid.length), len(grid.fingers))}")
        if not np.all(np.isfinite(arrays["shift"])):
            raise LutError(f"{where}: shift holds a value that is not a number")
        self.arrays = arrays

        log_length = np.log(np.asarray(grid.length))
        log_id = np.log(np.maximum(arrays["id"], 1e-30))
        log_gm = np.log(np.maximum(arrays["gm"], 1e-30))
        fields = {name: self._scale(name, arrays[name]) for name in DC_QUANTITIES if name not in ("id", "gm")}
        unusable = (arrays["id"] <= 0) | (arrays["gm"] <= 0)
        self.curves = _Curves((log_length, np.asarray(grid.vsb), np.asarray(grid.vds)),
                              np.asarray(grid.vgs), log_id, log_gm, fields, unusable)

        # Noise sits on a coarser grid that is a subset of the DC one.
        take_vsb = [grid.vsb.index(value) for value in grid.noise_vsb]
        take_vds = [grid.vds.index(value) for value in grid.noise_vds]
        take_vgs = [grid.vgs.index(value) for value in grid.noise_vgs]
        subset = np.ix_(range(len(grid.length)), take_vsb, take_vds, take_vgs)
        gm = arrays["gm"][subset]
        white = arrays["noise_white"]
        flicker_low = arrays["noise_low"] - white
        flicker_mid = arrays["noise_mid"] - white
        low, mid, _ = NOISE_FREQUENCIES
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            gamma = white / (4 * BOLTZMANN * (self.temp + 273.15) * gm)
            exponent = np.log(flicker_low / flicker_mid) / math.log(mid / low)
            flicker = flicker_low * low ** exponent / gm ** 2 * self.finger_width
        noise_unusable = ~(np.isfinite(gamma) & np.isfinite(exponent) & np.isfinite(flicker)
                           & (flicker_low > 0) & (flicker_mid > 0)) | unusable[subset]
        noise_fields = {"white_gamma": np.where(noise_unusable, 0.0, gamma),
                        "log_flicker_w": np.log(np.where(noise_unusable, 1.0, flicker)),
                        "flicker_exponent": np.where(noise_unusable, 0.0, exponent)}
        self.noise_curves = _Curves((log_length, np.asarray(grid.noise_vsb), np.asarray(grid.noise_vds)),
                                    np.asarray(grid.noise_vgs), log_id[subset], log_gm[subset],
                                    noise_fields, noise_unusable)

    @staticmethod
    def _scale(name, values):
        if name in LOG_QUANTITIES:
            return np.log(np.maximum(values, 1e-30))
        return values

    # ------------------------------------------------------------------------
    # Range
    # ------------------------------------------------------------------------

    def _check_range(self, length, gm_id, vds, vsb, fingers):
        device_limits = kit.transistor(self.model)
        if np.any(fingers < 1) or np.any(fingers != np.round(fingers)):
            raise LutRangeError(f"{self.model}: fingers must be whole numbers of at least 1")
        if np.any(fingers > max(self.grid.fingers)):
            raise LutRangeError(f"{self.model}: {int(np.max(fingers))} fingers is above the table's "
                                f"most ({max(self.grid.fingers)})")
        lower = (
            (length, device_limits.length_min, "L", "um", "the kit's shortest"),
            (length, min(self.grid.length), "L", "um", "the table's shortest"),
            (vds, min(self.grid.vds), "VDS", "V", "the table's lowest"),
            (vsb, min(self.grid.vsb), "VSB", "V", "the table's lowest"),
        )
        for values, bound, name, unit, what in lower:
            if np.any(values < bound - 1e-12):
                raise LutRangeError(f"{self.model}: {name} = {np.min(values):g} {unit} is below "
                                    f"{what} ({bound:g} {unit})")
        if np.any(length >= device_limits.length_max):
            raise LutRangeError(f"{self.model}: L = {np.max(length):g} um is at or above the kit's "
                                f"longest ({device_limits.length_max:g} um, exclusive)")
        upper = (
            (length, max(self.grid.length), "L", "um", "the table's longest"),
            (vds, max(self.grid.vds), "VDS", "V", "the table's highest"),
            (vsb, max(self.grid.vsb), "VSB", "V", "the table's highest"),
        )
        for values, bound, name, unit, what in upper:
            if np.any(values > bound + 1e-12):
                raise LutRangeError(f"{self.model}: {name} = {np.max(values):g} {unit} is above "
                                    f"{what} ({bound:g} {unit})")
        for shortest, longest in LENGTH_GAPS.get(self.model, ()):
            caught = (length > shortest + 1e-12) & (length < longest - 1e-12)
            if np.any(caught):
                raise LutRangeError(f"{self.model}: L = {length[caught][0]:g} um falls between {shortest:g} um "
                                    f"and the kit's length bin edge at {longest:g} um, across which "
                                    f"the model jumps")
        if np.any(~np.isfinite(gm_id)) or np.any(gm_id <= 0):
            raise LutRangeError(f"{self.model}: gm/ID must be a positive number")

    def covers(self, length, vds, vsb):
        """Whether each point lies on the grid, inside the length range and outside a gap."""
        device_limits = kit.transistor(self.model)
        outside_gaps = np.ones(length.shape, bool)
        for shortest, longest in LENGTH_GAPS.get(self.model, ()):
            outside_gaps &= ~((length > shortest + 1e-12) & (length < longest - 1e-12))
        return (outside_gaps & (length >= max(device_limits.length_min, min(self.grid.length)) - 1e-12)
                & (length <= max(self.grid.length) + 1e-12) & (length < device_limits.length_max)
                & (vds >= min(self.grid.vds) - 1e-12) & (vds <= max(self.grid.vds) + 1e-12)
                & (vsb >= min(self.grid.vsb) - 1e-12) & (vsb <= max(self.grid.vsb) + 1e-12))

    def _noise_coordinates(self, length, vds, vsb):
        # The noise grid is coarser than the DC one. Outside its VDS and VSB
        # span the nearest edge is taken, because both noise terms change
        # little with VDS in saturation and with VSB.
        return (np.log(length),
                np.clip(vsb, min(self.grid.noise_vsb), max(self.grid.noise_vsb)),
                np.clip(vds, min(self.grid.noise_vds), max(self.grid.noise_vds)))

    def reach(self, length, vds, vsb=0.0):
        """Least and greatest gm/ID for which both the DC and the noise lookups work."""
        length, vds, vsb = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float))
                                                 for value in (length, vds, vsb)))
        length, vds, vsb = (value.ravel() for value in (length, vds, vsb))
        least, greatest = self.curves.reach((np.log(length), vsb, vds))
        noise_least, noise_greatest = self.noise_curves.reach(self._noise_coordinates(length, vds, vsb))
        return np.fmax(least, noise_least), np.fmin(greatest, noise_greatest)

    # ------------------------------------------------------------------------
    # Lookup
    # ------------------------------------------------------------------------

    def lookup(self, length, gm_id, vds, vsb=0.0, fingers=1, strict=True):
        """Per-width figures at (L um, gm/ID 1/V, VDS V, VSB V) of a device of fingers.

        Every figure but VGS and vth is that of one finger divided by its
        width, and holds for any finger count. VGS and vth carry the kit's
        threshold shift of the whole device's width. Arrays broadcast. With
        strict set, any point outside the grid, the device's length range or
        the gm/ID reach raises LutRangeError naming the bound; without it,
        such points come back as NaN.
        """
        values = [np.asarray(value, dtype=float) for value in (length, gm_id, vds, vsb, fingers)]
        length, gm_id, vds, vsb, fingers = np.broadcast_arrays(*values)
        shape = length.shape
        length, gm_id, vds, vsb, fingers = (value.ravel() for value in (length, gm_id, vds, vsb, fingers))
        if strict:
            self._check_range(length, gm_id, vds, vsb, fingers)
        inside = (self.covers(length, vds, vsb) & np.isfinite(gm_id) & (gm_id > 0)
                  & (fingers >= 1) & (fingers <= max(self.grid.fingers)))
        safe_length = np.where(inside, length, min(self.grid.length))
        safe_vds = np.where(inside, vds, min(self.grid.vds))
        safe_vsb = np.where(inside, vsb, min(self.grid.vsb))
        safe_gm_id = np.where(inside, gm_id, 1.0)

        dc = self.curves.interpolate((np.log(safe_length), safe_vsb, safe_vds), safe_gm_id)
        noise = self.noise_curves.interpolate(self._noise_coordinates(safe_length, safe_vds, safe_vsb),
                                              safe_gm_id)
        missing = inside & ~(np.isfinite(dc["vgs"]) & np.isfinite(noise["white_gamma"]))
        if strict and np.any(missing):
            self._reach_error(length, gm_id, vds, vsb, missing)

        shift = self.shift(safe_length, np.where(inside, fingers, 1))
        width = self.finger_width
        current = np.exp(dc["log_id"]) / width
        gm = gm_id * current
        gds = np.exp(dc["gds"]) / width
        cgg = np.exp(dc["cgg"]) / width
        figures = {
            "vgs":              dc["vgs"] + shift,
            "id_w":             current,
            "gm_w":             gm,
            "gds_w":            gds,
            "gm_gds":           gm / gds,
            "gmb_gm":           dc["gmbs"] / width / gm,
            "cgg_w":            cgg,
            "cgs_w":            -dc["cgs"] / width,
            "cgd_w":            -dc["cgd"] / width,
            "cdd_w":            dc["cdd"] / width,
            "ft":               gm / (2 * math.pi * cgg),
            "vth":              dc["vth"] + shift,
            "vdsat":            dc["vdsat"],
            "white_gamma":      noise["white_gamma"],
            "flicker_w":        np.exp(noise["log_flicker_w"]),
            "flicker_exponent": noise["flicker_exponent"],
        }
        usable = inside & ~missing
        return {name: np.where(usable, value, np.nan).reshape(shape) for name, value in figures.items()}

    def current_at(self, length, vgs, vds, vsb, fingers):
        """Current and gm per width, and gds per width, at a VGS; NaN outside the grid. For solvers."""
        length, vgs, vds, vsb, fingers = (np.asarray(value, dtype=float).ravel()
                                          for value in np.broadcast_arrays(length, vgs, vds, vsb, fingers))
        shift = self.shift(length, fingers)
        effective = vgs - shift
        dc = self.curves.at((np.log(length), vsb, vds), np.clip(effective, self.grid.vgs[0], self.grid.vgs[-1]),
                            ("log_id", "log_gm", "gds"))
        outside = (effective < self.grid.vgs[0]) | (effective > self.grid.vgs[-1])
        width = self.finger_width
        values = [np.exp(dc["log_id"]) / width, np.exp(dc["log_gm"]) / width, np.exp(dc["gds"]) / width]
        return tuple(np.where(outside, np.nan, value) for value in values)

    def at_vgs(self, length, vgs, vds, vsb=0.0, fingers=1, strict=True):
        """Per-width figures at a VGS (a magnitude) of a device of fingers.

        The bias solve of a circuit model needs the current at a given VGS,
        where lookup() takes gm/ID. The device of several fingers sits at the
        one finger's VGS less the kit's threshold shift. Points outside the
        grid raise LutRangeError with strict set and give NaN without it.
        """
        values = [np.asarray(value, dtype=float) for value in (length, vgs, vds, vsb, fingers)]
        length, vgs, vds, vsb, fingers = np.broadcast_arrays(*values)
        shape = length.shape
        length, vgs, vds, vsb, fingers = (value.ravel() for value in (length, vgs, vds, vsb, fingers))
        if strict:
            self._check_range(length, np.ones_like(length), vds, vsb, fingers)
        inside = (self.covers(length, vds, vsb) & np.isfinite(vgs)
                  & (fingers >= 1) & (fingers <= max(self.grid.fingers)))
        safe_length = np.where(inside, length, min(self.grid.length))
        shift = self.shift(safe_length, np.where(inside, fingers, 1))
        effective = vgs - shift
        low, high = min(self.grid.vgs), max(self.grid.vgs)
        if strict and np.any(inside & ((effective < low - 1e-12) | (effective > high + 1e-12))):
            index = int(np.flatnonzero(inside & ((effective < low - 1e-12) | (effective > high + 1e-12)))[0])
            raise LutRangeError(f"{self.model}: VGS = {vgs[index]:g} V is outside the table's "
                                f"{low:g} to {high:g} V (after a threshold shift of {shift[index] * 1e3:.2f} mV)")
        inside &= (effective >= low - 1e-12) & (effective <= high + 1e-12)
        effective = np.clip(np.where(inside, effective, low), low, high)
        safe_vds = np.where(inside, vds, min(self.grid.vds))
        safe_vsb = np.where(inside, vsb, min(self.grid.vsb))

        dc = self.curves.at((np.log(safe_length), safe_vsb, safe_vds), effective)
        noise_vgs = np.clip(effective, min(self.grid.noise_vgs), max(self.grid.noise_vgs))
        noise = self.noise_curves.at(self._noise_coordinates(safe_length, safe_vds, safe_vsb), noise_vgs)
        width = self.finger_width
        current = np.exp(dc["log_id"]) / width
        gm = np.exp(dc["log_gm"]) / width
        gds = np.exp(dc["gds"]) / width
        cgg = np.exp(dc["cgg"]) / width
        figures = {
            "id_w":             current,
            "gm_w":             gm,
            "gds_w":            gds,
            "gmb_w":            dc["gmbs"] / width,
            "gm_id":            gm / current,
            "cgg_w":            cgg,
            "cgs_w":            -dc["cgs"] / width,
            "cgd_w":            -dc["cgd"] / width,
            "cdd_w":            dc["cdd"] / width,
            "vth":              dc["vth"] + shift,
            "vdsat":            dc["vdsat"],
            "white_gamma":      noise["white_gamma"],
            "flicker_w":        np.exp(noise["log_flicker_w"]),
            "flicker_exponent": noise["flicker_exponent"],
        }
        return {name: np.where(inside, value, np.nan).reshape(shape) for name, value in figures.items()}

    def shift(self, length, fingers):
        """Threshold shift of a device of fingers against one finger, in V.

        Interpolated linearly in log L and in 1/fingers, since the kit's
        expression holds 1/w and 1/w2 terms.
        """
        length = np.asarray(length, dtype=float)
        fingers = np.asarray(fingers, dtype=float)
        lower, weight = _bracket(np.log(self.grid.length), np.log(length))
        upper = np.minimum(lower + 1, len(self.grid.length) - 1)
        # delvto adds to the signed threshold, so a p-channel |VGS| moves
        # the other way.
        sign = 1.0 if kit.transistor(self.model).polarity == "n" else -1.0
        table = sign * (self.arrays["shift"] - self.arrays["shift"][:, :1])
        by_length = table[lower] * (1 - weight)[:, None] + table[upper] * weight[:, None]
        # Linear in 1/fingers on a rising axis (1/fingers falls), held at the ends as np.interp does.
        axis = (1.0 / np.asarray(self.grid.fingers, dtype=float))[::-1]
        rows = by_length[:, ::-1]
        wanted = np.clip(1.0 / np.broadcast_to(fingers, length.shape).ravel(), axis[0], axis[-1])
        if axis.size == 1:
            return rows[:, 0]
        lower = np.clip(np.searchsorted(axis, wanted, side="right") - 1, 0, axis.size - 2)
        fraction = (wanted - axis[lower]) / (axis[lower + 1] - axis[lower])
        picked = np.arange(rows.shape[0])
        return rows[picked, lower] * (1 - fraction) + rows[picked, lower + 1] * fraction

    def _reach_error(self, length, gm_id, vds, vsb, missing):
        index = int(np.flatnonzero(missing)[0])
        least, greatest = (float(value[0]) for value in self.reach(length[index], vds[index], vsb[index]))
        where = f"L = {length[index]:g} um, VDS = {vds[index]:g} V, VSB = {vsb[index]:g} V"
        if gm_id[index] > greatest:
            bound = f"above the greatest gm/ID that the table reaches there ({greatest:.4g} /V)"
        elif gm_id[index] < least:
            bound = (f"below the least gm/ID that the table reaches there ({least:.4g} /V, "
                     f"at VGS = {max(self.grid.vgs):g} V or the end of the falling run)")
        else:
            bound = f"outside the table's reach there ({least:.4g} to {greatest:.4g} /V)"
        raise LutRangeError(f"{self.model}: gm/ID = {gm_id[index]:g} /V at {where} is {bound}")


# ----------------------------------------------------------------------------
# Accuracy against direct simulation
# ----------------------------------------------------------------------------

# Relative limits of a lookup against an operating point of the same device
TOLERANCES = {"id": 0.05, "gm": 0.05, "gds": 0.05, "cgg": 0.10}
LEAST_GM_ID = 3.0
MOST_FINGERS = 8


def check_draw(count, seed):
    """Refuses a point count or seed that no draw can use."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise LutError(f"the number of random points must be a whole number of at least 1, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise LutError(f"the seed must be a whole number of at least 0, not {seed!r}")


@dataclass(frozen=True)
class Point:
    length:  float
    fingers: int
    gm_id:   float
    vds:     float
    vsb:     float


def draw_points(table, count, seed, vds=None):
    """Random points inside a table's grid and its gm/ID reach, from a fixed seed.

    L is drawn on a log scale, VDS (over the table's span, or the span given
    as vds) and VSB uniformly, and gm/ID uniformly between LEAST_GM_ID (or
    the strong-inversion end) and the weak-inversion peak that every
    neighbouring curve reaches.
    """
    check_draw(count, seed)
    grid = table.grid
    low_vds, high_vds = vds or (min(grid.vds), max(grid.vds))
    if not min(grid.vds) <= low_vds < high_vds <= max(grid.vds):
        raise LutError(f"{table.where}: the VDS span {low_vds:g} to {high_vds:g} V is not inside "
                       f"the table's {min(grid.vds):g} to {max(grid.vds):g} V")
    generator = np.random.default_rng(seed)
    points = []
    # A draw whose reach is empty (a triode corner of the grid) is drawn
    # again; the count of draws is bounded so that a broken table fails.
    for _ in range(count * 20):
        if len(points) == count:
            break
        length = float(np.exp(generator.uniform(math.log(min(grid.length)), math.log(max(grid.length)))))
        drain_voltage = float(generator.uniform(low_vds, high_vds))
        vsb = float(generator.uniform(min(grid.vsb), max(grid.vsb)))
        fingers = int(generator.integers(1, MOST_FINGERS + 1))
        if not table.covers(np.array([length]), np.array([drain_voltage]), np.array([vsb]))[0]:
            continue
        least, greatest = (float(value[0]) for value in table.reach(length, drain_voltage, vsb))
        low = max(least, LEAST_GM_ID)
        high = greatest
        if not high > low:
            continue
        gm_id = float(generator.uniform(low, high))
        points.append(Point(round(length, 4), fingers, gm_id, drain_voltage, vsb))
    if len(points) < count:
        raise LutError(f"{table.where}: only {len(points)} of {count} random points fell inside the table's reach")
    return points


def predict_points(table, points):
    """The table's figures for each point, for the whole device of its fingers."""
    lengths, gm_ids, vds, vsb = (np.array([getattr(point, key) for point in points])
                                 for key in ("length", "gm_id", "vds", "vsb"))
    fingers = np.array([point.fingers for point in points])
    figures = table.lookup(lengths, gm_ids, vds, vsb, fingers)
    width = fingers * table.finger_width
    return [{"vgs": float(figures["vgs"][index]),
             "id":  float(figures["id_w"][index] * width[index]),
             "gm":  float(figures["gm_w"][index] * width[index]),
             "gds": float(figures["gds_w"][index] * width[index]),
             "cgg": float(figures["cgg_w"][index] * width[index])}
            for index in range(len(points))]


def simulate_points(model, finger_width, points, predicted, corner, folder=None, kit_name=kit.DEFAULT_KIT):
    """An ngspice operating point of each device at the VGS that the table gave.

    The deck takes the whole corner section of the kit's library, not the
    FET-only header of the sweeps, so that the two paths stay apart.
    """
    sign = 1 if kit.transistor(model).polarity == "n" else -1
    lines = [f"* umbis table accuracy of {model} at {corner.name}", corner_header(corner, kit_name=kit_name)]
    for index, (point, figures) in enumerate(zip(points, predicted), start=1):
        width = round(point.fingers * finger_width, 6)
        lines += [f"vg{index} g{index} 0 dc {sign * figures['vgs']:.9g}",
                  f"vd{index} d{index} 0 dc {sign * point.vds:.9g}",
                  f"vb{index} b{index} 0 dc {-sign * point.vsb:.9g}",
                  f"x{index} d{index} g{index} 0 b{index} {model} w={width:g} l={point.length:g} nf={point.fingers}"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(1, len(points) + 1):
        for quantity in ("id", "gm", "gds", "cgg"):
            lines.append(f"let {quantity}_{index} = {_instance(model, index)}[{quantity}]")
        lines.append(" ".join(["print"] + [f"{quantity}_{index}" for quantity in ("id", "gm", "gds", "cgg")]))
    lines += [".endc", ".end", ""]
    where = f"{model} accuracy at {corner.name}"
    figures = parse_figures(run_text("\n".join(lines), where, folder), where)
    result = []
    for index in range(1, len(points) + 1):
        try:
            result.append({quantity: figures[f"{quantity}_{index}"] for quantity in ("id", "gm", "gds", "cgg")})
        except KeyError as error:
            raise LutError(f"{where}: the operating point printed no {error.args[0]}") from None
    return result


@dataclass
class Accuracy:
    """Relative errors of the table against simulation, point by point."""
    errors:     dict
    tolerances: dict

    def median(self, quantity):
        return float(np.median(self.errors[quantity]))

    def worst(self, quantity):
        index = int(np.argmax(self.errors[quantity]))
        return index, float(self.errors[quantity][index])

    def misses(self):
        """(point index, quantity, error) of every figure past its limit."""
        found = []
        for quantity, errors in self.errors.items():
            for index, error in enumerate(errors):
                if not error <= self.tolerances[quantity]:
                    found.append((index, quantity, float(error)))
        return sorted(found)

    def lines(self):
        rows = [f"{'quantity':<9} {'limit':>6} {'median':>8} {'worst':>8}  worst point"]
        for quantity in self.errors:
            index, error = self.worst(quantity)
            rows.append(f"{quantity:<9} {self.tolerances[quantity]:>6.0%} {self.median(quantity):>8.2%} "
                        f"{error:>8.2%}  {index}")
        return rows


def compare(predicted, simulated, tolerances=None):
    """Relative error |table - simulation| / |simulation| of each figure.

    A missing figure, a count that differs, or a value that is not a
    positive number fails, because a gap must never read as agreement.
    """
    tolerances = dict(TOLERANCES if tolerances is None else tolerances)
    if len(predicted) != len(simulated):
        raise LutError(f"{len(predicted)} predicted points against {len(simulated)} simulated")
    if not predicted:
        raise LutError("no points to compare")
    errors = {quantity: [] for quantity in tolerances}
    for index, (table, simulation) in enumerate(zip(predicted, simulated)):
        for quantity in tolerances:
            try:
                value, reference = float(table[quantity]), float(simulation[quantity])
            except KeyError:
                raise LutError(f"point {index}: {quantity} is missing") from None
            except (TypeError, ValueError):
                raise LutError(f"point {index}: {quantity} is not a number") from None
            if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
                raise LutError(f"point {index}: {quantity} is {value!r} in the table and {reference!r} "
                               f"in simulation; both must be positive numbers")
            errors[quantity].append(abs(value - reference) / reference)
    return Accuracy({quantity: np.array(values) for quantity, values in errors.items()}, tolerances)


# ----------------------------------------------------------------------------
# Threshold by the kit's own method
# ----------------------------------------------------------------------------

# The kit's model regression test drives the drain from 3.3 V through 100 ohm
# and extrapolates the drain current between VGS = 0.85 V and 0.98 V to zero.
KIT_METHOD = {"supply": 3.3, "resistance": 100.0, "low": 0.85, "high": 0.98}


def kit_threshold(table, length, supply=3.3, resistance=100.0, low=0.85, high=0.98, iterations=50):
    """Threshold from a table by the kit's linear extrapolation, at VSB = 0, in V."""
    grid = table.grid
    if not any(math.isclose(length, value) for value in grid.length):
        raise LutError(f"{table.where}: L = {length:g} um is not on the table's grid")
    if not math.isclose(grid.vsb[0], 0.0):
        raise LutError(f"{table.where}: the table holds no VSB = 0")
    for vgs in (low, high):
        if not grid.vgs[0] <= vgs <= grid.vgs[-1]:
            raise LutError(f"{table.where}: VGS = {vgs:g} V is outside the table's {grid.vgs[0]:g} to {grid.vgs[-1]:g} V")
    index = [math.isclose(length, value) for value in grid.length].index(True)
    current = table.arrays["idrain"][index, 0]
    vgs_axis = np.asarray(grid.vgs)
    vds_axis = np.asarray(grid.vds)

    def drain_current(vgs, vds):
        if not vds_axis[0] <= vds <= vds_axis[-1]:
            raise LutError(f"{table.where}: the kit's drain bias needs VDS = {vds:.3f} V, "
                           f"outside the table's {vds_axis[0]:g} to {vds_axis[-1]:g} V")
        by_vgs = np.array([np.interp(vgs, vgs_axis, row) for row in current])
        return float(np.interp(vds, vds_axis, by_vgs))

    currents = []
    for vgs in (low, high):
        vds = supply
        for _ in range(iterations):
            value = drain_current(vgs, vds)
            vds = supply - resistance * value
        if abs(drain_current(vgs, vds) - value) > 1e-6 * abs(value):
            raise LutError(f"{table.where}: the drain bias at VGS = {vgs:g} V did not settle in {iterations} steps")
        currents.append(value)
    current_low, current_high = currents
    if not current_high > current_low:
        raise LutError(f"{table.where}: the drain current does not rise from VGS = {low:g} V to {high:g} V")
    return (low - high) / (current_high - current_low) * current_high + high


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot(table, path, vds=0.6, vsb=0.0):
    """gm/ID against current density and gm/gds against gm/ID, one curve per few lengths."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    grid = table.grid
    if vds not in grid.vds or vsb not in grid.vsb:
        raise LutError(f"{table.where}: VDS = {vds:g} V and VSB = {vsb:g} V must be grid points to plot")
    index_vds, index_vsb = grid.vds.index(vds), grid.vsb.index(vsb)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 4), layout="constrained")
    step = max(1, len(grid.length) // 6)
    for index in range(0, len(grid.length), step):
        current = table.arrays["id"][index, index_vsb, index_vds]
        gm = table.arrays["gm"][index, index_vsb, index_vds]
        gds = table.arrays["gds"][index, index_vsb, index_vds]
        ratio, first, last = _falling_run(gm / current)
        keep = np.isfinite(ratio)
        label = f"L = {grid.length[index]:g} um"
        left.semilogx(current[keep] / table.finger_width, ratio[keep], label=label)
        right.semilogy(ratio[keep], (gm / gds)[keep], label=label)
    left.set_xlabel("ID / W (A/um)")
    left.set_ylabel("gm / ID (1/V)")
    right.set_xlabel("gm / ID (1/V)")
    right.set_ylabel("gm / gds")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    right.legend(fontsize="small")
    figure.suptitle(f"{table.model}, {table.corner}, finger {table.finger_width:g} um, "
                    f"VDS = {vds:g} V, VSB = {vsb:g} V")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return path
