# ----------------------------------------------------------------------------
# loop.py : csa loop gain and phase margin, RST low and high
# ----------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL          = "csa"
PROBED_CELL   = "csa_loop"
FOLLOWER      = "sky130_fd_pr__nfet_03v3_nvt"
DRIVE_NET     = "core_out"
LOAD_NET      = "core_probe"

OFFSET_GUARD  = 0.050
POINTS        = 40
START_HZ      = 1.0
STOP_HZ       = 1e9
SECONDS_LIMIT = 600

# Loop gain by double injection, after R. D. Middlebrook, "Measurement of
# loop gain in feedback systems" (International Journal of Electronics,
# 1975). VLOOP injects a voltage in series with the follower's gate and
# ILOOP a current into core_out, one at a time.
PROBE = (f"VLOOP {LOAD_NET} {DRIVE_NET} dc 0 ac 1\n"
         f"ILOOP {'0':<10} {DRIVE_NET} dc 0 ac 0\n")

FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|is not a valid .* line|undefined parameter|"
                     r"unable to open|cannot open|too (few|many) parameters for subcircuit|"
                     r"singular matrix|could not find a valid modelname|unknown subckt",
                     re.I | re.M)
OFFSET_LINE = re.compile(r"^\s*vin_offset_v\s*=\s*(\S+)\s*$", re.M)


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def positional(tokens):
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[:index]
    return tokens


def probed_netlist(text, cell=CELL):
    """Copies the netlist with the follower's gate moved from core_out to core_probe.

    The probed cell is renamed and gains core_out and core_probe as its last ports.
    """
    lines = logical_lines(text)

    # Cell bounds
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]),
                 None)
    if start is None:
        raise LoopError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} has no .ends")

    # Nets already in use
    header = lines[start].split()
    ports = positional(header[2:])
    parameters = header[2 + len(ports):]
    body_nets = set()
    for line in lines[start + 1:end]:
        words = positional(line.split())
        if words and words[0][0].lower() in "xmrcdlqvi":
            body_nets.update(word.lower() for word in words[1:])
    lower_ports = [port.lower() for port in ports]
    for net in (DRIVE_NET, LOAD_NET):
        if net in lower_ports:
            raise LoopError(f"{net} is already a port of {cell}")
    if LOAD_NET in body_nets:
        raise LoopError(f"{cell} already has a net named {LOAD_NET}")

    # Follower instance
    followers = []
    for index in range(start + 1, end):
        words = positional(lines[index].split())
        if len(words) >= 3 and words[0][0].lower() in "xm" and words[-1].lower() == FOLLOWER:
            followers.append(index)
    if not followers:
        raise LoopError(f"{cell} has no {FOLLOWER} instance")
    if len(followers) > 1:
        names = ", ".join(lines[index].split()[0] for index in followers)
        raise LoopError(f"{cell} has {len(followers)} {FOLLOWER} instances ({names}), expected one")

    index = followers[0]
    words = lines[index].split()
    nodes = positional(words)[1:-1]
    if len(nodes) != 4:
        raise LoopError(f"{words[0]} has {len(nodes)} terminals, expected drain, gate, source and bulk")
    if nodes[1].lower() != DRIVE_NET:
        raise LoopError(f"the gate of {words[0]} is on {nodes[1]}, not on {DRIVE_NET}")

    words[2] = LOAD_NET
    lines[index] = " ".join(words)
    lines[start] = " ".join([".subckt", PROBED_CELL, *ports, DRIVE_NET, LOAD_NET, *parameters])
    lines[end] = f".ends {PROBED_CELL}"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def probe_control(data_file, after_op=""):
    return (".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "op\n"
            + after_op +
            f"ac dec {POINTS} {START_HZ:g} {STOP_HZ:g}\n"
            "alter VLOOP acmag=0\n"
            "alter ILOOP acmag=1\n"
            f"ac dec {POINTS} {START_HZ:g} {STOP_HZ:g}\n"
            f"wrdata {data_file} ac1.v({DRIVE_NET}) ac1.v({LOAD_NET}) ac2.i(vloop)\n"
            ".endc\n")


def csa_deck(header, netlist, vdd, rst, data_file):
    # Cf's middle node between the two MIM squares has no DC path, hence the
    # rshunt option. RDC stays in with RST high, where its 10 Gohm is far
    # above the reset path. The header brings the bench conditions.
    control = probe_control(data_file, "let vin_offset_v = v(in)-v(vref)\nprint vin_offset_v\n")
    return f"""csa loop gain, RST at {rst:g} V
.include "{header}"
.include "{netlist}"
.option rshunt=1e15

VDD   vdd   0      {vdd:g}
VREF  vref  0      {{v_ref}}
IB    vdd   ibias  {{i_bias}}
VRST  rst   0      {rst:g}
CDET  in    0      {{c_det}}
COUT  out   0      {{c_load}}
RDC   out   in     10G noisy=0
{PROBE}.nodeset v(in)={{v_ref}} v(out)={{v_ref}}
XDUT  in out vref ibias rst vdd 0 {DRIVE_NET} {LOAD_NET} {PROBED_CELL}

{control}.end
"""


def run_probe(deck, folder, name):
    """Runs one probe deck, which writes NAME.txt, and returns its frequencies, loop gain and log."""
    if shutil.which("ngspice") is None:
        raise LoopError("ngspice is not on PATH")
    folder = Path(folder)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    # Outside signoff no start-up file is given, so the kit's hsa mode is set
    # in the run folder.
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=SECONDS_LIMIT)
    except subprocess.TimeoutExpired:
        raise LoopError(f"{name}: ngspice ran past {SECONDS_LIMIT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = FAILURE.search(log)
    if done.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit code {done.returncode}"
        raise LoopError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    if not data.is_file():
        raise LoopError(f"{name}: ngspice wrote no {data.name}")
    frequencies, drive, load, current = read_data(data.read_text(), data.name)
    return frequencies, loop_gain(drive, load, current), log


def read_data(text, where):
    frequencies, drive, load, current = [], [], [], []
    lines = text.splitlines()
    if not lines or "frequency" not in lines[0].lower():
        raise LoopError(f"{where}: no header line")
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{where}, line {number}: cannot read {line.strip()!r}") from None
        if len(values) != 7 or not all(map(math.isfinite, values)):
            raise LoopError(f"{where}, line {number}: expected 7 finite numbers, got {line.strip()!r}")
        frequencies.append(values[0])
        drive.append(complex(values[1], values[2]))
        load.append(complex(values[3], values[4]))
        current.append(complex(values[5], values[6]))
    if len(frequencies) < 2:
        raise LoopError(f"{where}: fewer than two frequencies")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError(f"{where}: frequencies do not rise")
    return frequencies, drive, load, current


def loop_gain(drive, load, current):
    """Combines the two injections into the loop gain, positive at DC for negative feedback.

    drive and load are v(core_out) and v(core_probe) under the voltage
    injection, current is i(VLOOP) under the 1 A current injection.
    """
    gains = []
    for drive_v, load_v, probe_i in zip(drive, load, current, strict=True):
        if load_v == 0 or probe_i == 0:
            raise LoopError("a probe response is exactly zero, so the loop gain is undefined")
        voltage_ratio = -drive_v / load_v
        current_ratio = (1 + probe_i) / -probe_i
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise LoopError("the two injection ratios cancel, so the loop gain is undefined")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def crossings(frequencies, gains):
    """Every 0 dB crossing as (frequency, phase margin in deg), interpolated in log f."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise LoopError("the response needs at least two points and one gain for each frequency")
    levels = []
    for frequency, gain in zip(frequencies, gains):
        if not (math.isfinite(frequency) and frequency > 0 and cmath.isfinite(gain) and gain != 0):
            raise LoopError(f"unusable point at {frequency!r} Hz: {gain!r}")
        levels.append(20 * math.log10(abs(gain)))

    found = []
    for index in range(len(levels) - 1):
        before, after = levels[index], levels[index + 1]
        if (before > 0) == (after > 0):
            continue
        share = before / (before - after)
        low, high = frequencies[index], frequencies[index + 1]
        frequency = low * (high / low) ** share
        phase = cmath.phase(gains[index]) + share * cmath.phase(gains[index + 1] / gains[index])
        margin = (math.degrees(phase) + 180) % 360
        if margin > 180:
            margin -= 360
        found.append((frequency, margin))
    return found


def phase_margin(frequencies, gains):
    """Least phase margin over the 0 dB crossings, and its frequency."""
    found = crossings(frequencies, gains)
    if abs(gains[-1]) >= 1:
        raise LoopError(f"the loop gain is still at or above 0 dB at {frequencies[-1]:g} Hz, the top of the sweep")
    if not found:
        raise LoopError("the loop gain never crosses 0 dB in the sweep")
    frequency, margin = min(found, key=lambda crossing: crossing[1])
    return margin, frequency


def input_offset(log, where):
    found = OFFSET_LINE.findall(log)
    if len(found) != 1:
        raise LoopError(f"{where}: expected one vin_offset_v line in the log, found {len(found)}")
    try:
        offset = float(found[0])
    except ValueError:
        raise LoopError(f"{where}: cannot read vin_offset_v = {found[0]!r}") from None
    if not math.isfinite(offset):
        raise LoopError(f"{where}: vin_offset_v is {found[0]}")
    # A DC solution away from VREF means the loop sits on a rail, where its
    # loop gain is not the circuit's.
    if abs(offset) > OFFSET_GUARD:
        raise LoopError(f"{where}: V(IN) - VREF = {offset * 1e3:.1f} mV, past the {OFFSET_GUARD * 1e3:g} mV "
                        "guard, so the operating point is not the closed loop's")
    return offset


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"${name} is not set; run this through signoff")
    return value


def main():
    netlist = Path(environment_path("SIGNOFF_NETLIST"))
    header = Path(environment_path("SIGNOFF_HEADER"))
    folder = Path(environment_path("SIGNOFF_DIR"))
    try:
        vdd = float(environment_path("SIGNOFF_VDD"))
    except ValueError:
        raise LoopError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    for path in (netlist, header):
        if not path.is_file():
            raise LoopError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    probed = folder / "loop_cells.spice"
    probed.write_text(probed_netlist(netlist.read_text()))

    results = []
    for name, rst in (("loop_rst_low", 0.0), ("loop_rst_high", vdd)):
        deck = csa_deck(header.resolve(), probed.resolve(), vdd, rst, f"{name}.txt")
        frequencies, gains, log = run_probe(deck, folder, name)
        input_offset(log, name)
        results.append(phase_margin(frequencies, gains))

    (margin, crossover), (reset_margin, reset_crossover) = results
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"phase_margin_reset_deg = {reset_margin:.3f}")
    print(f"crossover_reset_mhz = {reset_crossover / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
