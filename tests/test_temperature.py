# ----------------------------------------------------------------------------
# test_temperature.py : xhigh_po body temperature scaling
# ----------------------------------------------------------------------------

import re

import pytest

from umbis import kit, temperature
from umbis.spice import corner_header, parse_figures, run_text

CORNERS = {corner.name: corner for corner in kit.corners()}
SEGMENT = "sky130_fd_pr__res_xhigh_po_0p35"


# ----------------------------------------------------------------------------
# Coefficients from the kit
# ----------------------------------------------------------------------------

# tc1 is -1.47e-3 - 5e-7 times the corner's sheet resistance: 2000 ohm
# nominal, 2300 at res high (ss) and 1700 at res low (ff).
@pytest.mark.parametrize("name, tc1", [("tt", -2.47e-3), ("ss_cold", -2.62e-3), ("ff_hot", -2.32e-3)])
def test_coefficients_follow_the_corner_sheet(name, tc1):
    found = temperature.body_coefficients(CORNERS[name])
    assert found.tc1 == pytest.approx(tc1, rel=1e-9)
    assert found.tc2 == pytest.approx(2.7e-6, rel=1e-9)
    assert found.tnom == 25.0
    assert found.length_offset == pytest.approx(0.0592)


def test_factor_by_hand():
    found = temperature.BodyCoefficients(-2.62e-3, 2.7e-6, 25.0, 0.0592)
    assert found.factor(-20) == pytest.approx(1 + 2.62e-3 * 45 + 2.7e-6 * 45 ** 2, rel=1e-12)
    assert found.factor(85) == pytest.approx(1 - 2.62e-3 * 60 + 2.7e-6 * 60 ** 2, rel=1e-12)
    assert found.factor(25) == 1.0
    # Colder reads higher, hotter lower
    assert found.factor(-20) > 1 > found.factor(85)


def test_length_scales_the_body_only():
    found = temperature.BodyCoefficients(-2.62e-3, 2.7e-6, 25.0, 0.0592)
    factor = found.factor(-20)
    assert found.length(50, -20) - 0.0592 == pytest.approx(factor * (50 - 0.0592), rel=1e-12)
    with pytest.raises(temperature.TemperatureError, match="end allowance"):
        found.length(0.05, -20)


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

def test_expression_of_numbers_and_names():
    assert temperature.evaluate("{-1.47e-3-5e-7*rs}", {"rs": 2300.0}, "x") == pytest.approx(-2.62e-3)
    assert temperature.evaluate("{2000.0+corner_factor*-300.0}", {"corner_factor": 1.0}, "x") == 1700.0


@pytest.mark.parametrize("text, message", [
    ("{1.47e-3*gauss(0,1,1)}", "more than numbers"),
    ("{1.47e-3*unknown}", "not set"),
    ("{1.47e-3*}", "cannot read"),
    ("{1/0}", "division by zero"),
])
def test_garbled_expression_fails(text, message):
    with pytest.raises(temperature.TemperatureError, match=message):
        temperature.evaluate(text, {}, "x")


def _kit_copy(tmp_path, corner, edit):
    """A corner header whose models_resistors.spice is an edited copy."""
    header = corner_header(corner)
    source = re.search(r"^\.include\s+(\S*models_resistors\.spice)\s*$", header, re.M)[1]
    copy = tmp_path / "models_resistors.spice"
    copy.write_text(edit(open(source).read()))
    return header.replace(source, str(copy))


def test_missing_body_model_fails(tmp_path):
    header = _kit_copy(tmp_path, CORNERS["tt"], lambda text: text.replace(".model resbody r", "* .model resbody r"))
    with pytest.raises(temperature.TemperatureError, match="0 .model resbody"):
        temperature.body_coefficients(CORNERS["tt"], header=header)


def test_missing_tc2_fails(tmp_path):
    header = _kit_copy(tmp_path, CORNERS["tt"],
                       lambda text: re.sub(r"(\.model resbody r[^\n]*?)tc2 = 2\.7e-6", r"\1", text))
    with pytest.raises(temperature.TemperatureError, match="no tc2"):
        temperature.body_coefficients(CORNERS["tt"], header=header)


def test_missing_kit_file_fails(tmp_path):
    header = corner_header(CORNERS["tt"])
    header = re.sub(r"^\.include\s+\S*models_resistors\.spice", f".include {tmp_path / 'models_resistors.spice'}",
                    header, flags=re.M)
    with pytest.raises(temperature.TemperatureError, match="does not exist"):
        temperature.body_coefficients(CORNERS["tt"], header=header)


def test_header_without_parameters_fails():
    header = re.sub(r"^\.include\s+\S*parameters_res_\w+\.spice\s*$", "", corner_header(CORNERS["tt"]), flags=re.M)
    with pytest.raises(temperature.TemperatureError, match="0 resistor parameter files"):
        temperature.body_coefficients(CORNERS["tt"], header=header)


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

NETLIST = f"""* csa, extracted
.subckt csa IN OUT VSS
X3 a rst_mid VSS {SEGMENT} l=50
X4 rst_mid b VSS
+ {SEGMENT} l=25.5
X5 mid OUT sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
R1 a b 1k
.ends csa
"""


def test_copy_scales_every_segment_and_nothing_else():
    found = temperature.BodyCoefficients(-2.62e-3, 2.7e-6, 25.0, 0.0592)
    text, count = temperature.scaled_netlist(NETLIST, found, -20)
    assert count == 2
    lengths = [float(value) for value in re.findall(rf"{SEGMENT} l=(\S+)", text)]
    assert lengths == pytest.approx([found.length(50, -20), found.length(25.5, -20)], rel=1e-6)
    assert "sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85" in text
    assert "R1 a b 1k" in text


@pytest.mark.parametrize("line", [f"X9 a b VSS {SEGMENT} l={{len}}", f"X9 a b VSS {SEGMENT} l=50 l=20",
                                  f"X9 a b VSS {SEGMENT} w=0.35"])
def test_segment_without_one_plain_length_fails(line):
    found = temperature.BodyCoefficients(-2.62e-3, 2.7e-6, 25.0, 0.0592)
    with pytest.raises(temperature.TemperatureError, match="one plain l="):
        temperature.scaled_netlist(NETLIST.replace(".ends csa", line + "\n.ends csa"), found, -20)


# ----------------------------------------------------------------------------
# Against ngspice and a plain resistor
# ----------------------------------------------------------------------------

def _resistances(tmp_path, corner, lines):
    deck = "\n".join(["* xhigh_po body", corner_header(corner), *lines, ".control", "set num_threads=1", "op",
                      *[f"let r{index} = -0.1/v{index}#branch\nprint r{index}" for index in range(len(lines))],
                      ".endc", ".end", ""])
    figures = parse_figures(run_text(deck, f"resistors at {corner.name}", tmp_path), "resistors")
    return [figures[f"r{index}"] for index in range(len(lines))]


def test_ngspice_still_drops_the_body_coefficients(tmp_path):
    """If ngspice ever applies tc1 and tc2 to the body, the scaled copies count the drift twice."""
    line = [f"v0 a 0 dc 0.1\nx0 a 0 0 {SEGMENT} l=50"]
    cold = _resistances(tmp_path / "cold", CORNERS["ss_cold"], line)[0]
    hot = _resistances(tmp_path / "hot", CORNERS["ss_hot"], line)[0]
    assert hot == pytest.approx(cold, rel=1e-3)


def test_scaled_segment_against_a_plain_resistor(tmp_path):
    """At ss_cold a scaled 50 um segment reads within 0.5 % of a plain resistor with the kit's body
    coefficients, set at ngspice's value of the unscaled segment at tnom, and the unscaled one
    does not."""
    corner = CORNERS["ss_cold"]
    found = temperature.body_coefficients(corner)
    at_tnom = _resistances(tmp_path / "nominal", kit.Corner(**{**corner.__dict__, "temp": found.tnom}),
                           [f"v0 a 0 dc 0.1\nx0 a 0 0 {SEGMENT} l=50"])[0]
    lines = [f"v0 a 0 dc 0.1\nx0 a 0 0 {SEGMENT} l=50",
             f"v1 b 0 dc 0.1\nx1 b 0 0 {SEGMENT} l={found.length(50, corner.temp):.6f}",
             f"v2 c 0 dc 0.1\nr2 c 0 plainbody r={at_tnom:.7g}\n"
             f".model plainbody r tc1={found.tc1:g} tc2={found.tc2:g} tnom={found.tnom:g}"]
    unscaled, scaled, plain = _resistances(tmp_path / "cold", corner, lines)
    assert scaled == pytest.approx(plain, rel=5e-3)
    assert plain / unscaled == pytest.approx(found.factor(corner.temp), rel=5e-3)
    assert abs(unscaled / plain - 1) > 0.08
