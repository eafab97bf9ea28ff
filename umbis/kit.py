# ----------------------------------------------------------------------------
# kit.py : SKY130 paths, device limits and corners
# ----------------------------------------------------------------------------

import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from umbis import PROJECT_ROOT, UmbisError


class KitError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------

DEFAULT_KIT = "sky130A"
KITS        = (DEFAULT_KIT,)

KIT_FILES = {
    "spice_lib":    "libs.tech/combined/sky130.lib.spice",
    "magicrc":      "libs.tech/magic/{name}.magicrc",
    "magic_tech":   "libs.tech/magic/{name}.tech",
    "netgen_setup": "libs.tech/netgen/{name}_setup.tcl",
    "klayout_tech": "libs.tech/klayout",
}


@dataclass(frozen=True)
class Kit:
    name:         str
    root:         Path
    spice_lib:    Path
    magicrc:      Path
    magic_tech:   Path
    netgen_setup: Path
    klayout_tech: Path


def kit(name=DEFAULT_KIT, pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; umbis knows {', '.join(KITS)}")

    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")

    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed: {root} does not exist")

    paths = {key: root / pattern.format(name=name) for key, pattern in KIT_FILES.items()}
    for key, path in paths.items():
        if not path.exists():
            raise KitError(f"kit {name} is incomplete: {path} is missing")

    return Kit(name=name, root=root, **paths)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

MODEL_PREFIX = "sky130_fd_pr__"

NFET_LVT    = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT    = "sky130_fd_pr__pfet_01v8_lvt"
NFET_NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM_CAP     = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_0P35  = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_0P69  = "sky130_fd_pr__res_xhigh_po_0p69"
XHIGH_1P41  = "sky130_fd_pr__res_xhigh_po_1p41"
XHIGH_2P85  = "sky130_fd_pr__res_xhigh_po_2p85"
XHIGH_5P73  = "sky130_fd_pr__res_xhigh_po_5p73"
XHIGH_BODY  = "sky130_fd_pr__res_xhigh_po"


@dataclass(frozen=True)
class TransistorModel:
    model:        str
    polarity:     str
    width_min:    float
    width_max:    float
    length_min:   float
    length_max:   float
    thick_oxide:  bool


# Limits are the span of the kit's model bins, in um, for the width of one
# finger. ngspice picks no bin at exactly the upper edge, so both maxima are
# exclusive (an nfet_03v3_nvt of L = 0.908 um does not load).
TRANSISTORS = {
    device.model: device
    for device in (
        TransistorModel(NFET_LVT,    "n", 0.42, 1010.0, 0.15, 20.2,  False),
        TransistorModel(PFET_LVT,    "p", 0.42, 1010.0, 0.35, 20.2,  False),
        TransistorModel(NFET_NATIVE, "n", 0.42, 101.0,  0.5,  0.908, True),
    )
}

# Width of the poly of each extra-high-sheet resistor, in um
XHIGH_RESISTORS = {
    XHIGH_0P35: 0.35,
    XHIGH_0P69: 0.69,
    XHIGH_1P41: 1.41,
    XHIGH_2P85: 2.85,
    XHIGH_5P73: 5.73,
}


# Threshold mismatch per square root of gate area (mV um): the relative spread
# of drain current over 200 instances with the kit's mismatch models (tt,
# 27 C, VDS 0.6 V, seed 7) over the nominal gm/ID times the root of the area.
# nfet_01v8_lvt 1.5/0.5, 1.5/2 and 3/1 um at VGS 0.40 V gave 6.02, 6.04 and
# 6.01, and 1.5/0.5 um at 0.55 V gave 5.99; pfet_01v8_lvt 2/2, 0.42/1.5 and
# 2/0.6 um at VSG 0.50 to 0.55 V gave 10.44, 10.52 and 10.54, and 2/2 um at
# 0.70 V gave 9.60. tests/test_mismatch.py repeats one point of each.
THRESHOLD_MISMATCH = {
    NFET_LVT: 6.0,
    PFET_LVT: 10.5,
}


def current_spread(model, gm_over_id, width, length):
    """Relative standard deviation of a device's drain current from threshold mismatch (Pelgrom)."""
    if model not in THRESHOLD_MISMATCH:
        raise KitError(f"no threshold mismatch is known for '{model}'")
    return gm_over_id * THRESHOLD_MISMATCH[model] * 1e-3 / (width * length) ** 0.5


def short_name(model):
    return model.removeprefix(MODEL_PREFIX)


def transistor(model):
    if model not in TRANSISTORS:
        raise KitError(f"'{model}' is not one of the transistors umbis uses: {', '.join(TRANSISTORS)}")
    return TRANSISTORS[model]


def check_transistor(model, width, length):
    device = transistor(model)
    if not device.width_min <= width < device.width_max:
        raise KitError(
            f"{model}: finger width {width} um is outside the kit's models "
            f"({device.width_min} um up to {device.width_max} um)"
        )
    if not device.length_min <= length < device.length_max:
        raise KitError(
            f"{model}: length {length} um is outside the kit's models "
            f"({device.length_min} um up to {device.length_max} um)"
        )
    return device


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typical", "low", "high")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typical"
    cap:     str = "typical"


def limits_path(block="csa"):
    return PROJECT_ROOT / "signoff" / f"{block}.limits.toml"


def corners(path=None):
    path = Path(path) if path else limits_path()
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except FileNotFoundError:
        raise KitError(f"limits file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {path} is not valid TOML: {error}") from None

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"limits file {path} lists no [[corner]]")

    result = []
    for index, entry in enumerate(entries, start=1):
        where = f"{path}, corner {index}"
        if not isinstance(entry, dict):
            raise KitError(f"{where}: expected a [[corner]] table")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise KitError(f"{where}: missing {', '.join(missing)}")

        corner = Corner(
            name=entry["name"],
            process=entry["process"],
            vdd=_number(entry["vdd"], f"{where}: vdd"),
            temp=_number(entry["temp"], f"{where}: temp"),
            res=entry.get("res", "typical"),
            cap=entry.get("cap", "typical"),
        )
        if not isinstance(corner.name, str) or not corner.name:
            raise KitError(f"{where}: name must be a word")
        if corner.process not in PROCESSES:
            raise KitError(f"{where}: process '{corner.process}' is not one of {', '.join(PROCESSES)}")
        for passive in ("res", "cap"):
            if getattr(corner, passive) not in PASSIVE_CORNERS:
                raise KitError(f"{where}: {passive} must be one of {', '.join(PASSIVE_CORNERS)}")
        if corner.vdd <= 0:
            raise KitError(f"{where}: vdd must be positive")
        result.append(corner)

    names = [corner.name for corner in result]
    if len(set(names)) != len(names):
        raise KitError(f"limits file {path} names a corner twice")
    return result


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{what} must be a number, not {value!r}")
    return float(value)
