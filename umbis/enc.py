# ----------------------------------------------------------------------------
# enc.py : equivalent noise charge of CR-RC^n shaping
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.special import beta

from umbis import UmbisError


class EncError(UmbisError):
    pass


ELECTRON_CHARGE = 1.602176634e-19


@dataclass(frozen=True)
class EncTerms:
    """ENC in electrons rms, in total and by noise source."""
    total:    float
    white:    float
    flicker:  float
    parallel: float


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(value, name):
    if value is None:
        raise EncError(f"{name} is missing")
    if isinstance(value, np.ndarray) and value.ndim == 0:
        value = value.item()
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise EncError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise EncError(f"{name} is {value}, not a finite number")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise EncError(f"{name} must be above zero, not {value:g}")
    return value


def _density(value, name):
    value = _number(value, name)
    if value < 0:
        raise EncError(f"{name} must not be negative, not {value:g}")
    return value


def _order(order):
    if order is None:
        raise EncError("order is missing")
    if isinstance(order, bool) or not isinstance(order, numbers.Real):
        raise EncError(f"order is not a number: {order!r}")
    if not math.isfinite(order) or order != int(order) or order < 1:
        raise EncError(f"order must be a whole number of at least 1, not {order}")
    return int(order)


def _exponent(exponent):
    exponent = _number(exponent, "flicker exponent")
    if not 0 < exponent < 2:
        raise EncError(f"flicker exponent must lie between 0 and 2, exclusive, not {exponent:g}")
    return exponent


def _samples(values, name):
    if values is None:
        raise EncError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise EncError(f"{name} is not an array of numbers") from None
    if values.ndim != 1:
        raise EncError(f"{name} must be a flat array, not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise EncError(f"{name} holds values that are not finite")
    return values


def _frequencies(frequencies):
    frequencies = _samples(frequencies, "frequencies")
    if frequencies.size < 2:
        raise EncError(f"frequencies need at least two points, not {frequencies.size}")
    if frequencies[0] <= 0:
        raise EncError(f"frequencies must be above zero, not {frequencies[0]:g} Hz")
    if np.any(np.diff(frequencies) <= 0):
        raise EncError("frequencies must rise")
    return frequencies


def _sampled_density(values, count, name):
    values = _samples(values, name)
    if values.size != count:
        raise EncError(f"{name} has {values.size} points against {count} frequencies")
    if np.any(values < 0):
        raise EncError(f"{name} must not be negative")
    return values


# ----------------------------------------------------------------------------
# Shaper
# ----------------------------------------------------------------------------

def shaper_gain(frequencies, peaking_time, order):
    """|H(j 2 pi f)| of s tau / (1 + s tau)^(n+1), with tau = peaking_time / n."""
    order = _order(order)
    tau = _positive(peaking_time, "peaking time") / order
    frequencies = _samples(frequencies, "frequencies")
    if np.any(frequencies < 0):
        raise EncError("frequencies must not be negative")

    x = 2 * np.pi * frequencies * tau
    return x / (1 + x**2) ** ((order + 1) / 2)


def step_peak(order):
    """Peak of the shaper's unit-step response, n^n e^-n / n!."""
    order = _order(order)
    return math.exp(order * math.log(order) - order - math.lgamma(order + 1))


# ----------------------------------------------------------------------------
# ENC from a sampled spectrum
# ----------------------------------------------------------------------------

def enc_from_spectrum(frequencies, voltage_density, capacitance, peaking_time, order,
                      current_density=None):
    """ENC in electrons rms from input-referred densities sampled at rising frequencies.

    voltage_density is the series noise in V^2/Hz and current_density the
    parallel noise at the input in A^2/Hz, either one value or one per
    frequency. The integrals use the trapezoid rule on the samples given.
    """
    frequencies = _frequencies(frequencies)
    voltage_density = _sampled_density(voltage_density, frequencies.size, "voltage noise density")
    capacitance = _positive(capacitance, "input capacitance")
    peaking_time = _positive(peaking_time, "peaking time")
    order = _order(order)

    gain_squared = shaper_gain(frequencies, peaking_time, order) ** 2
    charge_squared = capacitance**2 * np.trapezoid(voltage_density * gain_squared, frequencies)

    # Parallel noise
    if current_density is not None:
        if np.ndim(current_density) == 0:
            current_density = np.full(frequencies.size, _density(current_density, "current noise density"))
        else:
            current_density = _sampled_density(current_density, frequencies.size, "current noise density")
        omega = 2 * np.pi * frequencies
        charge_squared += np.trapezoid(current_density * gain_squared / omega**2, frequencies)

    return math.sqrt(charge_squared) / step_peak(order) / ELECTRON_CHARGE


# ----------------------------------------------------------------------------
# ENC in closed form
# ----------------------------------------------------------------------------

def _shape_integral(power, order):
    """Int_0^inf x^power / (1 + x^2)^(n+1) dx, for power = 2m."""
    half = power / 2
    return beta(half + 0.5, order + 0.5 - half) / 2


def enc_closed_form(white_density, flicker_density, flicker_exponent, capacitance, peaking_time,
                    order, current_density=0.0):
    """ENC in electrons rms from white and 1/f^a series noise and white parallel noise.

    white_density is in V^2/Hz, flicker_density is the 1/f^a density at
    1 Hz in V^2/Hz and current_density is in A^2/Hz.
    """
    white_density = _density(white_density, "white noise density")
    flicker_density = _density(flicker_density, "flicker noise density")
    flicker_exponent = _exponent(flicker_exponent)
    capacitance = _positive(capacitance, "input capacitance")
    peaking_time = _positive(peaking_time, "peaking time")
    order = _order(order)
    current_density = _density(current_density, "current noise density")

    tau = peaking_time / order
    scale = step_peak(order) * ELECTRON_CHARGE

    # Squared charges per source
    white = capacitance**2 * white_density * _shape_integral(2, order) / (2 * np.pi * tau)
    flicker = (capacitance**2 * flicker_density * (2 * np.pi * tau) ** (flicker_exponent - 1)
               * _shape_integral(2 - flicker_exponent, order))
    parallel = current_density * tau / (2 * np.pi) * _shape_integral(0, order)

    return EncTerms(total=math.sqrt(white + flicker + parallel) / scale,
                    white=math.sqrt(white) / scale,
                    flicker=math.sqrt(flicker) / scale,
                    parallel=math.sqrt(parallel) / scale)
