# ----------------------------------------------------------------------------
# test_enc.py : ENC of CR-RC^n shaping against hand and ngspice
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from umbis.enc import (ELECTRON_CHARGE, EncError, enc_closed_form, enc_from_spectrum, shaper_gain,
                       step_peak)
from umbis.spice import parse_figures, run_text

BOLTZMANN = 1.380649e-23
CELSIUS   = 273.15

CAPACITANCE  = 1.2e-12
PEAKING_TIME = 1e-6
FREQUENCIES  = np.logspace(0, 10, 4001)


def volts_squared(enc, capacitance, order):
    """Shaper output noise in V^2 that an ENC in electrons stands for, per volt of step."""
    return (enc * ELECTRON_CHARGE * step_peak(order) / capacitance) ** 2


# ----------------------------------------------------------------------------
# Shaper
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, 2, 4])
def test_gain_matches_transfer_function(order):
    tau = PEAKING_TIME / order
    s = 2j * np.pi * FREQUENCIES
    direct = np.abs(s * tau / (1 + s * tau) ** (order + 1))
    assert np.allclose(shaper_gain(FREQUENCIES, PEAKING_TIME, order), direct, rtol=1e-12, atol=0)


@pytest.mark.parametrize("order", [1, 2, 4])
def test_step_peak_matches_step_response(order):
    time = np.linspace(0, 5 * order, 200001)
    response = time**order * np.exp(-time) / math.factorial(order)
    assert step_peak(order) == pytest.approx(response.max(), rel=1e-9)
    assert time[response.argmax()] == pytest.approx(order, rel=1e-4)


# ----------------------------------------------------------------------------
# White noise through CR-RC^2
# ----------------------------------------------------------------------------

# The squared gain of CR-RC^2 integrates to 1/(32 tau) over frequency.

def test_closed_form_white_integral():
    tau = PEAKING_TIME / 2
    terms = enc_closed_form(white_density=1e-16, flicker_density=0, flicker_exponent=1,
                            capacitance=CAPACITANCE, peaking_time=PEAKING_TIME, order=2)
    integral = volts_squared(terms.white, CAPACITANCE, 2) / 1e-16
    assert integral == pytest.approx(1 / (32 * tau), rel=1e-9)


def test_spectrum_white_integral():
    tau = PEAKING_TIME / 2
    enc = enc_from_spectrum(FREQUENCIES, np.full(FREQUENCIES.size, 1e-16), CAPACITANCE, PEAKING_TIME, 2)
    integral = volts_squared(enc, CAPACITANCE, 2) / 1e-16
    assert integral == pytest.approx(1 / (32 * tau), rel=0.005)


# ----------------------------------------------------------------------------
# Closed form against spectrum form
# ----------------------------------------------------------------------------

TERMS = {
    "white":        dict(white_density=1e-16),
    "flicker 1":    dict(flicker_density=1e-12, flicker_exponent=1.0),
    "flicker 0.85": dict(flicker_density=1e-12, flicker_exponent=0.85),
    "parallel":     dict(current_density=1e-30),
}


@pytest.mark.parametrize("order", [1, 2, 4])
@pytest.mark.parametrize("term", list(TERMS))
def test_closed_form_matches_spectrum(term, order):
    densities = dict(white_density=0.0, flicker_density=0.0, flicker_exponent=1.0, current_density=0.0)
    densities.update(TERMS[term])
    closed = enc_closed_form(capacitance=CAPACITANCE, peaking_time=PEAKING_TIME, order=order, **densities)

    voltage = (densities["white_density"]
               + densities["flicker_density"] / FREQUENCIES ** densities["flicker_exponent"])
    sampled = enc_from_spectrum(FREQUENCIES, voltage, CAPACITANCE, PEAKING_TIME, order,
                                current_density=densities["current_density"])

    part = closed.parallel if term == "parallel" else getattr(closed, term.split()[0])
    assert part > 0
    assert closed.total == pytest.approx(part, rel=1e-12)
    assert sampled == pytest.approx(part, rel=0.01)


# ----------------------------------------------------------------------------
# Hand-calculated case
# ----------------------------------------------------------------------------

def test_hand_case():
    # C_T = 1.2 pF, t_p = 1 us, order 2, so tau = 0.5 us and the peak is 2 e^-2
    peak = 2 * math.exp(-2)
    assert peak == pytest.approx(0.2706706, rel=1e-6)

    # White, 10 nV/rtHz: 1e-16 V^2/Hz * 1/(32 tau) = 1e-16 * 62 500 Hz = 6.25e-12 V^2,
    # 2.5 uV rms, times 1.2 pF is 3.0e-18 C, over the peak and q is 69.178 e
    white = 1.2e-12 * 2.5e-6 / peak / 1.602176634e-19
    assert white == pytest.approx(69.178, rel=1e-5)

    # Flicker, 1 uV/rtHz at 1 Hz with a = 1: the integral is Int x/(1+x^2)^3 dx = 1/4
    # for every tau, so 1e-12 / 4 = 2.5e-13 V^2, 0.5 uV rms, 6.0e-19 C and 13.836 e
    flicker = 1.2e-12 * 0.5e-6 / peak / 1.602176634e-19
    assert flicker == pytest.approx(13.836, rel=1e-4)

    # Parallel, 1 fA/rtHz: tau/(2 pi) * B(1/2, 5/2)/2 = tau/(2 pi) * 3 pi/16 = 3 tau/32
    # = 4.6875e-8 s, times 1e-30 A^2/Hz is 4.6875e-38 C^2, 2.165e-19 C and 4.9925 e
    parallel = math.sqrt(1e-30 * 4.6875e-8) / peak / 1.602176634e-19
    assert parallel == pytest.approx(4.9925, rel=1e-4)

    # In quadrature, 70.725 e
    total = math.sqrt(white**2 + flicker**2 + parallel**2)
    assert total == pytest.approx(70.725, rel=1e-4)

    terms = enc_closed_form(white_density=1e-16, flicker_density=1e-12, flicker_exponent=1.0,
                            capacitance=1.2e-12, peaking_time=1e-6, order=2, current_density=1e-30)
    assert terms.white == pytest.approx(69.178, rel=1e-4)
    assert terms.flicker == pytest.approx(13.836, rel=1e-4)
    assert terms.parallel == pytest.approx(4.9925, rel=1e-4)
    assert terms.total == pytest.approx(70.725, rel=1e-4)


# ----------------------------------------------------------------------------
# Resistor noise through the bench's shaper in ngspice
# ----------------------------------------------------------------------------

RESISTOR_DECK = """\
resistor noise through the bench's cr-rc2 shaper
* VREF is only the noise analysis's input reference, and the buffer keeps
* the shaper from loading the resistor.
VREF   top      0       dc 0 ac 1
RNOISE top      node    1Meg
EBUF   buffered 0       node 0 1
ASHAPE buffered shaped  shaper
.model shaper s_xfer(gain=1 num_coeff=[1 0] den_coeff=[1 3 3 1] int_ic=[0 0 0] denormalized_freq=2e6)
.temp 27

.control
set num_threads=1
noise v(shaped) VREF dec 50 1 1e9
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt noise1.onoise_spectrum
setplot noise2
let total = onoise_total
print total
.endc
.end
"""


def test_resistor_noise_in_ngspice(tmp_path, summary):
    resistance = 1e6
    tau = 1 / 2e6
    density = 4 * BOLTZMANN * (27 + CELSIUS) * resistance

    output = run_text(RESISTOR_DECK, "resistor noise deck", tmp_path)
    total = parse_figures(output, "resistor noise deck")["total"]
    spectrum = np.loadtxt(tmp_path / "spectrum.txt", skiprows=1)
    frequencies, noise = spectrum[:, 0], spectrum[:, 1]

    expected = density / (32 * tau)
    enc = enc_from_spectrum(frequencies, np.full(frequencies.size, density), 1.0, 2 * tau, 2)
    sampled = volts_squared(enc, 1.0, 2)
    summary.append(f"resistor noise, 1 Mohm at 27 C: ngspice {total**2:.5e} V^2, "
                   f"4kTR/(32 tau) {expected:.5e} V^2, spectrum form {sampled:.5e} V^2")

    assert frequencies.size == 451
    assert total**2 == pytest.approx(expected, rel=0.02)
    assert sampled == pytest.approx(total**2, rel=0.02)
    assert np.allclose(noise, math.sqrt(density) * shaper_gain(frequencies, 2 * tau, 2), rtol=0.02, atol=0)


# ----------------------------------------------------------------------------
# Input limits
# ----------------------------------------------------------------------------

def closed(**changes):
    inputs = dict(white_density=1e-16, flicker_density=1e-12, flicker_exponent=1.0,
                  capacitance=CAPACITANCE, peaking_time=PEAKING_TIME, order=2, current_density=1e-30)
    inputs.update(changes)
    return enc_closed_form(**inputs)


def sampled(**changes):
    inputs = dict(frequencies=[1e3, 1e4, 1e5], voltage_density=[1e-16, 1e-16, 1e-16],
                  capacitance=CAPACITANCE, peaking_time=PEAKING_TIME, order=2, current_density=1e-30)
    inputs.update(changes)
    return enc_from_spectrum(**inputs)


BAD_INPUTS = {
    "zero capacitance":             lambda: closed(capacitance=0),
    "negative capacitance":         lambda: closed(capacitance=-1e-12),
    "NaN capacitance":              lambda: closed(capacitance=float("nan")),
    "missing capacitance":          lambda: closed(capacitance=None),
    "text capacitance":             lambda: closed(capacitance="1.2p"),
    "zero peaking time":            lambda: closed(peaking_time=0),
    "negative peaking time":        lambda: closed(peaking_time=-1e-6),
    "infinite peaking time":        lambda: closed(peaking_time=float("inf")),
    "order 0":                      lambda: closed(order=0),
    "order 1.5":                    lambda: closed(order=1.5),
    "missing order":                lambda: closed(order=None),
    "exponent 0":                   lambda: closed(flicker_exponent=0),
    "exponent 2":                   lambda: closed(flicker_exponent=2),
    "NaN exponent":                 lambda: closed(flicker_exponent=float("nan")),
    "negative white density":       lambda: closed(white_density=-1e-16),
    "negative flicker density":     lambda: closed(flicker_density=-1e-12),
    "negative current density":     lambda: closed(current_density=-1e-30),
    "NaN white density":            lambda: closed(white_density=float("nan")),
    "missing white density":        lambda: closed(white_density=None),
    "spectrum zero capacitance":    lambda: sampled(capacitance=0),
    "spectrum zero peaking time":   lambda: sampled(peaking_time=0),
    "spectrum order 0":             lambda: sampled(order=0),
    "spectrum order 1.5":           lambda: sampled(order=1.5),
    "spectrum negative density":    lambda: sampled(voltage_density=[1e-16, -1e-16, 1e-16]),
    "spectrum NaN density":         lambda: sampled(voltage_density=[1e-16, float("nan"), 1e-16]),
    "spectrum missing density":     lambda: sampled(voltage_density=None),
    "spectrum negative current":    lambda: sampled(current_density=-1e-30),
    "spectrum mismatched current":  lambda: sampled(current_density=[1e-30, 1e-30]),
    "mismatched lengths":           lambda: sampled(voltage_density=[1e-16, 1e-16]),
    "one point":                    lambda: sampled(frequencies=[1e3], voltage_density=[1e-16]),
    "falling frequencies":          lambda: sampled(frequencies=[1e5, 1e4, 1e3]),
    "repeated frequency":           lambda: sampled(frequencies=[1e3, 1e4, 1e4]),
    "zero frequency":               lambda: sampled(frequencies=[0, 1e4, 1e5]),
    "missing frequencies":          lambda: sampled(frequencies=None),
    "gain order 0":                 lambda: shaper_gain(FREQUENCIES, PEAKING_TIME, 0),
    "gain zero peaking time":       lambda: shaper_gain(FREQUENCIES, 0, 2),
    "gain negative frequency":      lambda: shaper_gain([-1.0, 1.0], PEAKING_TIME, 2),
    "peak order 0":                 lambda: step_peak(0),
    "peak order 1.5":               lambda: step_peak(1.5),
}


@pytest.mark.parametrize("case", list(BAD_INPUTS))
def test_bad_input_raises(case):
    with pytest.raises(EncError):
        BAD_INPUTS[case]()


def test_limits_that_are_allowed():
    assert closed(order=1, flicker_exponent=0.01).total > 0
    assert closed(flicker_exponent=1.99).total > 0
    assert closed(white_density=0, flicker_density=0, current_density=0).total == 0
    assert sampled(voltage_density=[0, 0, 0], current_density=None) == 0
