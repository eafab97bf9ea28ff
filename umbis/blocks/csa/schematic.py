# ----------------------------------------------------------------------------
# schematic.py : CSA schematic generator and netlist writer
# ----------------------------------------------------------------------------

import contextlib
import copy
import io
import os
import re
from pathlib import Path

import hdl21 as h
from sky130_hdl21 import primitives

from umbis import UmbisError, kit
from umbis.blocks.csa.devices import PORTS, TOPOLOGY, CsaSizing, load_sizing

CELL = "csa"


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# sky130-hdl21's parameter classes write m, mult and mf on every instance, and
# MOS area expressions in w and nf. The kit's cap_mim_m3_1 has no mf, which
# ngspice drops without a word, so each kit device is declared again with
# exactly the parameters that the kit's subcircuit takes.

@h.paramclass
class MosParams:
    w  = h.Param(dtype=float, desc="Width of all fingers together (um)")
    l  = h.Param(dtype=float, desc="Length (um)")
    nf = h.Param(dtype=int, desc="Fingers")


@h.paramclass
class MimParams:
    w = h.Param(dtype=float, desc="Width (um)")
    l = h.Param(dtype=float, desc="Length (um)")


@h.paramclass
class ResistorParams:
    l = h.Param(dtype=float, desc="Length (um)")


def _redeclare(primitive, params):
    return h.ExternalModule(
        name=primitive.name,
        domain=primitive.domain,
        desc=primitive.desc,
        port_list=copy.deepcopy(primitive.port_list),
        paramtype=params,
        spicetype=primitive.spicetype,
    )


KIT_MODULES = {
    kit.NFET_LVT:                      _redeclare(primitives.NMOS_1p8V_LOW, MosParams),
    kit.PFET_LVT:                      _redeclare(primitives.PMOS_1p8V_LOW, MosParams),
    kit.NFET_NATIVE:                   _redeclare(primitives.NMOS_3p3V_NAT, MosParams),
    kit.MIM_CAP:                       _redeclare(primitives.MIM_M3, MimParams),
    kit.XHIGH_0P35:                    _redeclare(primitives.PM_PREC_0p35, ResistorParams),
    kit.XHIGH_0P69:                    _redeclare(primitives.PM_PREC_0p69, ResistorParams),
    kit.XHIGH_1P41:                    _redeclare(primitives.PM_PREC_1p41, ResistorParams),
    kit.XHIGH_2P85:                    _redeclare(primitives.PM_PREC_2p85, ResistorParams),
    kit.XHIGH_5P73:                    _redeclare(primitives.PM_PREC_5p73, ResistorParams),
}

for _model, _module in KIT_MODULES.items():
    assert _module.name == _model, f"sky130-hdl21 names {_module.name} where umbis expects {_model}"


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

@h.paramclass
class CsaParams:
    sizing = h.Param(dtype=CsaSizing, desc="Sizes read from the block's sizing file")


@h.generator
def Csa(params: CsaParams) -> h.Module:
    sizing = params.sizing
    csa = h.Module(name=CELL)
    nets = {name: csa.add(h.Port(name=name)) for name in PORTS}

    def net(name):
        if name not in nets:
            nets[name] = csa.add(h.Signal(name=name))
        return nets[name]

    # Transistors
    for device in sizing.transistors:
        mos = KIT_MODULES[device.model](MosParams(w=device.total_width, l=device.l, nf=device.nf))
        for side, drain, gate, source, bulk in TOPOLOGY[device.role]:
            if source == "rst_mid" and sizing.reset_resistor is None:
                source = "OUT"
            stem = f"{device.role}_{side}" if side else device.role
            for index in range(1, device.count + 1):
                instance = mos(d=net(drain), g=net(gate), s=net(source), b=net(bulk))
                csa.add(instance, name=f"{stem}_{index}")

    # Feedback and compensation capacitors, top plate first
    mim = KIT_MODULES[kit.MIM_CAP]
    cf = mim(MimParams(w=sizing.cf.w, l=sizing.cf.l))
    cc = mim(MimParams(w=sizing.cc.w, l=sizing.cc.l))
    csa.add(cf(p=net("cf_mid"), n=net("OUT")), name="cf_out")
    csa.add(cf(p=net("cf_mid"), n=net("IN")), name="cf_in")
    csa.add(cc(p=net("core_out"), n=net("VSS")), name="cc")

    # Reset resistor, segments in series from rst_mid to OUT
    resistor = sizing.reset_resistor
    if resistor is not None:
        segment = KIT_MODULES[resistor.model](ResistorParams(l=resistor.segment_length))
        ends = ["rst_mid"] + [f"rst_seg_{index}" for index in range(1, resistor.segments)] + ["OUT"]
        for index in range(1, resistor.segments + 1):
            instance = segment(p=net(ends[index - 1]), n=net(ends[index]), b=net("VSS"))
            csa.add(instance, name=f"reset_res_{index}")

    return csa


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist(sizing, title):
    module = Csa(CsaParams(sizing=sizing))

    # Hdl21 suffixes a generated module's name with a hash of its parameters,
    # so the top is given back the cell name that LVS and the testbenches use.
    module.name = CELL

    raw = io.StringIO()
    h.netlist(module, raw, fmt="ngspice")
    return f"* {title}\n\n" + _tidy(raw.getvalue())


def _tidy(text):
    """Joins continuation lines, drops the netlister's placeholder comments and
    writes plain numbers bare, so netgen and ngspice read the same values."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.startswith("*") or not line:
            continue
        else:
            lines.append(line)

    result = []
    for line in lines:
        line = re.sub(r"=\s*'([-+0-9.eE]+)'", r"=\1", " ".join(line.split()))
        if line.upper().startswith(".SUBCKT "):
            line = ".subckt " + line[8:]
            result.append("")
        elif line.upper() == ".ENDS":
            line = f".ends {CELL}"
        result.append(line)

    header = f".subckt {CELL} {' '.join(PORTS)}"
    if header not in result:
        raise UmbisError(f"netlister wrote no '{header}' line")
    return "\n".join(result).lstrip() + "\n"


def write_schematic(sizing_path, out_path):
    """Writes the netlist through a temporary file, so that a failure leaves
    no netlist behind, not even one from an earlier sizing."""
    out_path = Path(out_path)
    if out_path.is_dir():
        raise UmbisError(f"cannot write the netlist {out_path}, because it is a folder")
    place = next(path for path in out_path.parents if path.exists())
    if not place.is_dir():
        raise UmbisError(f"cannot write the netlist {out_path}, because {place} is a file, not a folder")
    if not os.access(place, os.W_OK | os.X_OK):
        raise UmbisError(f"cannot write the netlist {out_path}, because {place} is not writable")

    try:
        sizing = load_sizing(sizing_path)
        text = netlist(sizing, f"{CELL} : charge-sensitive amplifier from {sizing_path}")
    except Exception:
        _discard(out_path)
        raise

    temporary = out_path.with_name(f".{out_path.name}.{os.getpid()}")
    try:
        out_path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        os.replace(temporary, out_path)
    except OSError as error:
        _discard(temporary)
        raise UmbisError(f"cannot write the netlist {out_path} ({error.strerror})") from None
    except BaseException:
        _discard(temporary)
        raise
    return out_path


def _discard(path):
    """Removes path if it is there.

    A read-only file system refuses even the removal of a missing file, and
    that error must not hide the one being reported.
    """
    with contextlib.suppress(OSError):
        path.unlink(missing_ok=True)
