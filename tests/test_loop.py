# ----------------------------------------------------------------------------
# test_loop.py : loop-gain command, netlist edit and phase margin
# ----------------------------------------------------------------------------

import cmath
import importlib.util
import math
import os
import subprocess
import sys

import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa.spec import csa_conditions
from umbis.kit import corners
from umbis.spice import corner_header

COMMAND = PROJECT_ROOT / "benches" / "csa" / "loop.py"
NETLIST = PROJECT_ROOT / "build" / "csa" / "csa.spice"

specification = importlib.util.spec_from_file_location("loop", COMMAND)
loop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loop)
LoopError = loop.LoopError


# ----------------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------------

CELL = """\
* csa, extracted
.subckt csa IN OUT VREF IBIAS RST VDD VSS
X5 core_out vbp2 pm_out VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2
{follower}
X35 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6
Cw31 OUT core_out 4.5926e-16
.ends csa
"""
FOLLOWER = "X29 OUT core_out VDD VSS sky130_fd_pr__nfet_03v3_nvt ad=0.203 pd=1.98\n+ w=0.7 l=0.9"


def test_edit_moves_only_the_gate():
    original = CELL.format(follower=FOLLOWER)
    edited = loop.probed_netlist(original).splitlines()
    before = loop.logical_lines(original)
    assert len(edited) == len(before)

    changed = [(old, new) for old, new in zip(before, edited) if old != new]
    assert changed == [
        (".subckt csa IN OUT VREF IBIAS RST VDD VSS",
         ".subckt csa_loop IN OUT VREF IBIAS RST VDD VSS core_out core_probe"),
        ("X29 OUT core_out VDD VSS sky130_fd_pr__nfet_03v3_nvt ad=0.203 pd=1.98 w=0.7 l=0.9",
         "X29 OUT core_probe VDD VSS sky130_fd_pr__nfet_03v3_nvt ad=0.203 pd=1.98 w=0.7 l=0.9"),
        (".ends csa", ".ends csa_loop"),
    ]


def test_edit_of_schematic_follower():
    edited = loop.probed_netlist(CELL.format(follower="xfollower_1 VDD core_out OUT VSS sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 nf=1"))
    assert "xfollower_1 VDD core_probe OUT VSS sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 nf=1" in edited


def test_edit_without_follower_fails():
    with pytest.raises(LoopError, match="no sky130_fd_pr__nfet_03v3_nvt instance"):
        loop.probed_netlist(CELL.format(follower="* follower left out"))


def test_edit_with_two_followers_fails():
    second = FOLLOWER.replace("X29", "X30")
    with pytest.raises(LoopError, match="2 sky130_fd_pr__nfet_03v3_nvt instances"):
        loop.probed_netlist(CELL.format(follower=FOLLOWER + "\n" + second))


def test_edit_with_gate_off_core_out_fails():
    with pytest.raises(LoopError, match="gate of X29 is on mir"):
        loop.probed_netlist(CELL.format(follower=FOLLOWER.replace("core_out", "mir")))


def test_edit_without_cell_or_end_fails():
    with pytest.raises(LoopError, match="no subcircuit csa"):
        loop.probed_netlist(CELL.format(follower=FOLLOWER).replace("subckt csa", "subckt tia"))
    with pytest.raises(LoopError, match="has no .ends"):
        loop.probed_netlist(CELL.format(follower=FOLLOWER).replace(".ends csa", ""))


def test_edit_with_probe_net_taken_fails():
    taken = CELL.format(follower=FOLLOWER + "\nC9 core_probe VSS 1f")
    with pytest.raises(LoopError, match="already has a net named core_probe"):
        loop.probed_netlist(taken)


# ----------------------------------------------------------------------------
# Phase margin on made-up responses
# ----------------------------------------------------------------------------

def constant_phase(margin, crossover):
    frequencies = [10 ** (step / 20) for step in range(0, 181)]
    rotation = cmath.exp(1j * math.radians(margin - 180))
    return frequencies, [crossover / frequency * rotation for frequency in frequencies]


@pytest.mark.parametrize("margin", [45.2, 44.8])
def test_margin_near_limit_is_reported_as_is(margin):
    margin_found, crossover = loop.phase_margin(*constant_phase(margin, 2.5e6))
    assert margin_found == pytest.approx(margin, abs=1e-6)
    assert crossover == pytest.approx(2.5e6, rel=1e-6)


def test_margin_across_the_phase_wrap():
    frequencies = [1e6, 2e6, 4e6]
    gains = [2 * cmath.exp(1j * math.radians(-178)), 0.5 * cmath.exp(1j * math.radians(178)),
             0.1 * cmath.exp(1j * math.radians(170))]
    margin, crossover = loop.phase_margin(frequencies, gains)
    assert margin == pytest.approx(0.0, abs=1e-6)
    assert crossover == pytest.approx(1.4142e6, rel=1e-4)

    gains[0] = 2 * cmath.exp(1j * math.radians(-170))
    margin, _ = loop.phase_margin(frequencies, gains)
    assert margin == pytest.approx(4.0, abs=1e-6)


def three_crossings(first, last):
    frequencies = [1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    levels = [10, 0.1, 0.1, 10, 10, 0.1, 0.01]
    margins = [first, first, 80, 80, last, last, last]
    return frequencies, [level * cmath.exp(1j * math.radians(margin - 180))
                         for level, margin in zip(levels, margins)]


def test_least_margin_over_crossings_in_both_orders():
    margin, crossover = loop.phase_margin(*three_crossings(70, 50))
    assert margin == pytest.approx(50) and crossover == pytest.approx(math.sqrt(1e6 * 1e7))
    margin, crossover = loop.phase_margin(*three_crossings(50, 70))
    assert margin == pytest.approx(50) and crossover == pytest.approx(math.sqrt(1e2 * 1e3))
    assert len(loop.crossings(*three_crossings(50, 70))) == 3


def test_response_without_crossover_fails():
    frequencies, gains = constant_phase(60, 1e12)
    with pytest.raises(LoopError, match="still at or above 0 dB"):
        loop.phase_margin(frequencies, gains)
    frequencies, gains = constant_phase(60, 1e-3)
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        loop.phase_margin(frequencies, gains)


def test_unusable_response_fails():
    frequencies, gains = constant_phase(60, 1e6)
    with pytest.raises(LoopError, match="unusable point"):
        loop.phase_margin(frequencies, gains[:50] + [complex("nan")] + gains[51:])
    with pytest.raises(LoopError, match="at least two points"):
        loop.phase_margin(frequencies, gains[:-1])


# ----------------------------------------------------------------------------
# Probe arithmetic and output reading
# ----------------------------------------------------------------------------

def test_double_injection_removes_loading():
    # Forward path H behind output impedance ZA, loaded by ZB at the break
    forward, drive_z, load_z = -40 + 5j, 3e3 - 2e3j, 7e3 + 1e3j
    load_v = 1 / (1 - forward + drive_z / load_z)
    drive_v = load_v - 1
    node_v = 1 / ((1 - forward) / drive_z + 1 / load_z)
    probe_i = -node_v / load_z
    [gain] = loop.loop_gain([drive_v], [load_v], [probe_i])
    assert gain == pytest.approx(-forward * load_z / (drive_z + load_z), rel=1e-9)
    assert abs(-drive_v / load_v - gain) > 0.1 * abs(gain)


DATA = """\
 frequency       ac1.v(core_out)  ac1.v(core_out)  ac1.v(core_probe) ac1.v(core_probe) ac2.i(vloop)  ac2.i(vloop)
 1.0e+00 -9.0e+01 -1.0e+00  1.0e+00  0.0e+00 -1.0e-12 -1.0e-09
 1.0e+01 -9.0e+01 -1.0e+01  1.0e+00  0.0e+00 -1.0e-11 -1.0e-08
"""


def test_data_is_read_in_columns():
    frequencies, drive, load, current = loop.read_data(DATA, "data")
    assert frequencies == [1.0, 10.0]
    assert drive[1] == complex(-90, -10) and load[0] == 1 and current[1] == complex(-1e-11, -1e-8)


@pytest.mark.parametrize("garbled, reason", [
    ("", "no header line"),
    (DATA.replace("-1.0e+01", "-1.0e+0l"), "cannot read"),
    (DATA.replace(" -1.0e-11 -1.0e-08", " -1.0e-11"), "expected 7 finite numbers"),
    (DATA.replace("-1.0e+01", "nan"), "expected 7 finite numbers"),
    (DATA.replace(" 1.0e+01 -9.0e+01", " 1.0e-01 -9.0e+01"), "do not rise"),
    (DATA.splitlines()[0], "fewer than two"),
])
def test_garbled_data_fails(garbled, reason):
    with pytest.raises(LoopError, match=reason):
        loop.read_data(garbled, "data")


@pytest.mark.parametrize("offset, passes", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_offset_guard(offset, passes):
    log = f"Circuit: csa loop gain\nvin_offset_v = {offset:e}\n"
    if passes:
        assert loop.input_offset(log, "run") == pytest.approx(offset)
    else:
        with pytest.raises(LoopError, match="past the 50 mV guard"):
            loop.input_offset(log, "run")


@pytest.mark.parametrize("log", ["no offset here\n", "vin_offset_v = 1e-3\nvin_offset_v = 2e-3\n",
                                 "vin_offset_v = nan\n", "vin_offset_v = 1e-3x\n"])
def test_missing_or_garbled_offset_fails(log):
    with pytest.raises(LoopError):
        loop.input_offset(log, "run")


# ----------------------------------------------------------------------------
# Hand calculation on a two-pole loop
# ----------------------------------------------------------------------------

# A transconductor drives R1 and C1 at core_out. The load side is RS into C2,
# closed to the transconductor's input through a compensated 1:1 divider.
GM, R1, C1, RS, C2, CF, RF = 1e-3, 1e6, 1e-12, 10e3, 5e-12, 1e-12, 1e9

TOY = f"""two-pole loop for the probe
G1    core_out   0      x  0  {GM:g}
R1    core_out   0      {R1:g}
C1    core_out   0      {C1:g}
{loop.PROBE}RS    core_probe y      {RS:g}
C2    y          0      {C2:g}
CF    y          x      {CF:g}
RF    y          x      {RF:g}
CX    x          0      {CF:g}
RX    x          0      {RF:g}
"""


def hand_loop_gain(frequency):
    s = 2j * math.pi * frequency
    half = 1 / (1 / RF + s * CF)
    middle = 1 / (s * C2 + 1 / (2 * half))
    load = RS + middle
    drive = 1 / (1 / R1 + s * C1 + 1 / load)
    return GM * drive * middle / load * 0.5


def test_probe_matches_hand_calculation(tmp_path):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand_loop_gain(middle)) > 1 else (low, middle)
    hand_crossover = low
    hand_margin = 180 + math.degrees(cmath.phase(hand_loop_gain(low)))

    deck = TOY + loop.probe_control("toy.txt") + ".end\n"
    frequencies, gains, _ = loop.run_probe(deck, tmp_path, "toy")
    margin, crossover = loop.phase_margin(frequencies, gains)
    print(f"margin {margin:.2f} deg at {crossover / 1e6:.3f} MHz, hand {hand_margin:.2f} deg at {hand_crossover / 1e6:.3f} MHz")
    assert margin == pytest.approx(hand_margin, abs=1.0)
    assert crossover == pytest.approx(hand_crossover, rel=0.02)


def test_failed_simulation_fails(tmp_path):
    deck = TOY.replace("G1 ", "XG1 ") + loop.probe_control("toy.txt") + ".end\n"
    with pytest.raises(LoopError, match="ngspice failed"):
        loop.run_probe(deck, tmp_path, "toy")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LoopError, match="ngspice is not on PATH"):
        loop.run_probe(TOY + loop.probe_control("toy.txt") + ".end\n", tmp_path, "toy")


# ----------------------------------------------------------------------------
# Command on the schematic
# ----------------------------------------------------------------------------

def run_command(folder, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(COMMAND)], cwd=PROJECT_ROOT, env=environment,
                          capture_output=True, text=True, timeout=900)


def test_command_without_netlist_fails(tmp_path):
    done = run_command(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    assert done.returncode != 0 and "SIGNOFF_NETLIST is not set" in done.stderr
    assert done.stdout == ""


def test_schematic_margins_at_tt(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make schematic first")
    typical = next(corner for corner in corners() if corner.name == "tt")
    header = tmp_path / "header.spice"
    header.write_text(corner_header(typical) + csa_conditions().spice())

    done = run_command(tmp_path, SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=f"{typical.vdd:g}")
    assert done.returncode == 0, done.stderr

    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[name] = float(value)
    print(figures)
    assert set(figures) == {"phase_margin_deg", "crossover_mhz", "phase_margin_reset_deg", "crossover_reset_mhz"}
    assert figures["phase_margin_deg"] > 45
    assert figures["phase_margin_reset_deg"] > 45
    assert 0.5 < figures["crossover_mhz"] < 20 and 0.5 < figures["crossover_reset_mhz"] < 20
