# ----------------------------------------------------------------------------
# test_symbol.py : CSA xschem symbol against the netlist's pin order
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from umbis import PROJECT_ROOT
from umbis.blocks.csa.devices import PORTS
from umbis.blocks.csa.symbol import PINS, XSCHEM_VERSION, SymbolError, symbol_text, write_symbol
from umbis.cli import main

TOP = Path(__file__).parent / "cases" / "csa_top.sch"
SIZING = PROJECT_ROOT / "blocks" / "csa" / "sizing.json"
COMMITTED = PROJECT_ROOT / "blocks" / "csa" / "csa.sym"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def xschem():
    path = shutil.which("xschem")
    if path is None:
        pytest.fail("xschem is not on PATH, so the symbol cannot be netlisted")
    return path


def run_xschem(folder, *arguments):
    """Runs xschem in batch mode with a HOME of its own, because CI has an
    empty HOME and xschem exits with 1 when it finds no .xschem folder there."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "HOME": str(home)}
    done = subprocess.run([xschem(), "-q", "-x", "--pipe", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"xschem exited with {done.returncode}:\n{done.stdout}\n{done.stderr}")
    return done


def netlist_top(folder, symbol):
    """The csa_top netlist, with symbol saved as csa.sym beside the schematic
    that places it by that name."""
    design = folder / "design"
    design.mkdir(parents=True)
    shutil.copy(TOP, design / "csa_top.sch")
    (design / "csa.sym").write_text(symbol)
    out = folder / "netlist"
    out.mkdir()
    run_xschem(design, "-n", "-s", "--tcl", "set undo_type memory", "-o", str(out), "-N", "csa_top.spice",
               "csa_top.sch")
    path = out / "csa_top.spice"
    if not path.is_file():
        pytest.fail(f"xschem wrote no {path}")
    return path.read_text()


def instance_pins(text):
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["x1"]]
    assert len(rows) == 1, f"expected one x1 line, found {len(rows)}"
    assert rows[0][-1] == "csa"
    return rows[0][1:-1]


def subckt_pins(text):
    rows = [line.split() for line in text.splitlines() if line.split()[:2] == [".subckt", "csa"]]
    assert len(rows) == 1, f"expected one .subckt csa line, found {len(rows)}"
    return rows[0][2:]


def differences(instance, ports):
    """Pins of the instance line that differ from the .subckt line, place by place."""
    if len(instance) != len(ports):
        return [f"{len(instance)} pins on the instance line, {len(ports)} on the .subckt line"]
    return [f"pin {place}: {port} on the .subckt line, {net} on the instance line"
            for place, (port, net) in enumerate(zip(ports, instance), start=1) if port != net]


def schematic_ports(folder):
    out = folder / "csa.spice"
    assert main(["schematic", "--sizing", str(SIZING), "--out", str(out)]) == 0
    return subckt_pins(out.read_text())


def swapped(text, first, second):
    """The symbol with the pin boxes of first and second exchanged in the file."""
    lines = text.splitlines(keepends=True)
    places = [index for index, line in enumerate(lines)
              if line.startswith("B 5 ") and re.search(rf"\{{name=({first}|{second}) ", line)]
    assert len(places) == 2
    one, two = places
    lines[one], lines[two] = lines[two], lines[one]
    return "".join(lines)


def pin_boxes(text):
    """Pin name, xschem direction and centre of each pin box, in file order."""
    boxes = []
    for line in text.splitlines():
        found = re.fullmatch(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}", line)
        if found:
            x1, y1, x2, y2 = map(float, found.groups()[:4])
            boxes.append((found[5], found[6], (x1 + x2) / 2, (y1 + y2) / 2))
    return boxes


# ----------------------------------------------------------------------------
# Netlisted pin order
# ----------------------------------------------------------------------------

def test_instance_pins_follow_the_subckt_line(tmp_path):
    ports = schematic_ports(tmp_path)
    instance = instance_pins(netlist_top(tmp_path / "xschem", symbol_text()))
    assert ports == list(PORTS)
    assert differences(instance, ports) == []


def test_swapped_pins_are_caught(tmp_path):
    ports = schematic_ports(tmp_path)
    text = swapped(symbol_text(), "VREF", "IBIAS")
    (tmp_path / "csa_swapped.sym").write_text(text)
    instance = instance_pins(netlist_top(tmp_path / "xschem", text))
    assert differences(instance, ports) == [
        "pin 3: VREF on the .subckt line, IBIAS on the instance line",
        "pin 4: IBIAS on the .subckt line, VREF on the instance line",
    ]


def test_symbol_has_no_subckt_of_its_own(tmp_path):
    lines = netlist_top(tmp_path, symbol_text()).lower().splitlines()
    assert [line for line in lines if line.split()[:2] == [".subckt", "csa"]] == []


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="xschem is not on PATH"):
        netlist_top(tmp_path, symbol_text())


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def test_committed_symbol_is_the_generated_one():
    assert COMMITTED.read_bytes() == symbol_text().encode()


def test_two_runs_write_the_same_bytes(tmp_path):
    write_symbol(tmp_path / "one.sym")
    write_symbol(tmp_path / "two.sym")
    assert (tmp_path / "one.sym").read_bytes() == (tmp_path / "two.sym").read_bytes()


def test_header_names_the_command():
    lines = symbol_text().splitlines()
    assert lines[0] == f"v {{xschem version={XSCHEM_VERSION} file_version=1.2"
    assert lines[1].startswith("* Generated by `umbis symbol`")


def test_header_version_is_the_installed_series(tmp_path):
    done = subprocess.run([xschem(), "--version"], capture_output=True, text=True)
    found = re.search(r"XSCHEM V(\d+\.\d+)\.\d+", done.stdout + done.stderr)
    assert found, "xschem --version printed no version"
    assert XSCHEM_VERSION.rsplit(".", 1)[0] == found[1]


def test_xschem_saves_the_symbol_unchanged(tmp_path):
    source = tmp_path / "csa.sym"
    write_symbol(source)
    saved = tmp_path / "saved.sym"
    run_xschem(tmp_path, "--command", f"xschem saveas {{{saved}}} symbol", source.name)
    assert saved.read_bytes() == source.read_bytes()


def test_pins_sit_on_their_sides():
    expected = {"IN": ("in", "left"), "OUT": ("out", "right"), "VREF": ("in", "left"),
                "IBIAS": ("in", "left"), "RST": ("in", "left"), "VDD": ("inout", "top"),
                "VSS": ("inout", "bottom")}
    boxes = pin_boxes(symbol_text())
    found = {}
    for name, direction, x, y in boxes:
        if abs(x) > abs(y):
            found[name] = (direction, "left" if x < 0 else "right")
        else:
            found[name] = (direction, "top" if y < 0 else "bottom")
    assert [name for name, _, _, _ in boxes] == list(PORTS)
    assert found == expected
    assert len({(x, y) for _, _, x, y in boxes}) == len(boxes)


# ----------------------------------------------------------------------------
# Pin table faults
# ----------------------------------------------------------------------------

def without(name):
    return tuple(row for row in PINS if row[0] != name)


def replaced(name, row):
    return tuple(row if old[0] == name else old for old in PINS)


def exchanged(first, second):
    rows = list(PINS)
    one = next(index for index, row in enumerate(rows) if row[0] == first)
    two = next(index for index, row in enumerate(rows) if row[0] == second)
    rows[one], rows[two] = rows[two], rows[one]
    return tuple(rows)


@pytest.mark.parametrize("pins, message", [
    (without("RST"),                                  "lacks RST"),
    (replaced("IBIAS", ("VREF", "input", "left")),   "lists VREF 2 times"),
    (replaced("IN", ("IN", "inptu", "left")),         "direction 'inptu'"),
    (replaced("OUT", ("OUT", "output", "left")),      "must be right"),
    (replaced("VDD", ("VDD", "supply", "left")),      "must be top or bottom"),
    (replaced("RST", ("RESET", "input", "left")),     "RESET, which the csa subcircuit does not have"),
    (exchanged("VREF", "IBIAS"),                       "subcircuit's order is IN OUT VREF IBIAS"),
    (PINS[:-1] + (("VSS", "supply"),),                "row 7 must be"),
    ((),                                               "lacks IN, OUT, VREF, IBIAS, RST, VDD, VSS"),
], ids=["missing", "duplicate", "direction", "output_side", "supply_side", "unknown", "order", "short_row",
        "empty"])
def test_bad_pin_table_is_refused(tmp_path, pins, message):
    out = tmp_path / "csa.sym"
    out.write_text("older symbol\n")
    with pytest.raises(SymbolError, match=re.escape(message)):
        write_symbol(out, pins)
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_writes_the_symbol(tmp_path, capsys):
    out = tmp_path / "views" / "csa.sym"
    assert main(["symbol", "--out", str(out)]) == 0
    assert out.read_text() == symbol_text()
    assert f"wrote {out}" in capsys.readouterr().out


def test_command_refuses_a_folder(tmp_path, capsys):
    assert main(["symbol", "--out", str(tmp_path)]) == 1
    assert "because it is a folder" in capsys.readouterr().err


def test_command_refuses_a_path_through_a_file(tmp_path, capsys):
    (tmp_path / "plain").write_text("")
    assert main(["symbol", "--out", str(tmp_path / "plain" / "csa.sym")]) == 1
    assert "is a file, not a folder" in capsys.readouterr().err
