# ----------------------------------------------------------------------------
# hand.py : the FPMA thesis's square-law hand analysis
# ----------------------------------------------------------------------------
#
# Equation numbers follow "Design of the Analog Blocks Used in a Field
# Programmable Mixed Array (FPMA) in 90-nm CMOS Technology", Chapter 3.
# Units are SI throughout (A, V, S, ohm, F, m) unless a name says otherwise.

import math

from umbis import UmbisError

BOLTZMANN = 1.380649e-23


class HandError(UmbisError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(name, value):
    if value is None:
        raise HandError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{name} must be a number, not {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise HandError(f"{name} must be positive, not {value:g}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise HandError(f"{name} must not be negative, not {value:g}")
    return value


def parallel(*resistances):
    """Resistances in parallel."""
    if not resistances:
        raise HandError("parallel needs at least one resistance")
    values = [_positive(f"resistance {index}", value) for index, value in enumerate(resistances, start=1)]
    return 1.0 / sum(1.0 / value for value in values)


# ----------------------------------------------------------------------------
# Cascode OTA with a PMOS input pair (Section 3.1)
# ----------------------------------------------------------------------------

def transconductance_from_overdrive(current, overdrive):
    """(3.1) Gm = 2 Ib / Vov of one input device.

    Ib is the drain current of that device. The thesis calls it the tail
    current, but 2 Ib / Vov and sqrt(2 K Ib) agree under the square law only
    for the device's own current, which is half the tail.
    """
    return 2 * _positive("current", current) / _positive("overdrive", overdrive)


def transconductance_from_k(current, k):
    """(3.1) Gm = sqrt(2 K Ib), with K = mu Cox W / L in A/V2."""
    return math.sqrt(2 * _positive("K", k) * _positive("current", current))


def voltage_gain(transconductance, output_resistance):
    """(3.2) Av = Gm Ro, and (3.22) for the pre-amplifier."""
    return _positive("transconductance", transconductance) * _positive("output resistance", output_resistance)


def cascode_output_resistance(gm_up_cascode, ro_up_cascode, ro_up_source,
                              gm_down_cascode, ro_down_cascode, ro_down_sink, ro_input):
    """(3.3) Ro = (gm10 ro10 ro12) || [(gm8 ro8)(ro4 || ro2)].

    The upper branch is a cascode (M10) over its source device (M12), the
    lower one a cascode (M8) over the folding sink (M4) in parallel with the
    input device (M2).
    """
    upper = _positive("gm of the upper cascode", gm_up_cascode) * \
        _positive("ro of the upper cascode", ro_up_cascode) * _positive("ro of the upper source", ro_up_source)
    lower = _positive("gm of the lower cascode", gm_down_cascode) * \
        _positive("ro of the lower cascode", ro_down_cascode) * parallel(ro_down_sink, ro_input)
    return parallel(upper, lower)


def early_resistance(early_per_length, length, current):
    """rds = VAL L / ID, the substitution that leads to (3.4); VAL in V/m."""
    return _positive("VAL", early_per_length) * _positive("L", length) / _positive("ID", current)


def cascode_output_resistance_early(early_per_length_8, length_8, overdrive_8, branches):
    """(3.4) Ro = (VAL8 L8 / Vov8) [(VAL2 L2 / ID2) || (VAL4 L4 / ID4) || (VAL12 L12 / ID12)].

    branches holds (VAL, L, ID) of M2, M4 and M12. The thesis keeps gm8 ro8
    as VAL8 L8 / Vov8, half of what 2 ID8 / Vov8 times VAL8 L8 / ID8 gives,
    and puts the upper source's rds in parallel with the lower node. Both
    are ported as printed.
    """
    if len(branches) != 3:
        raise HandError(f"(3.4) takes the Early terms of M2, M4 and M12, not {len(branches)} devices")
    gain_8 = _positive("VAL8", early_per_length_8) * _positive("L8", length_8) / _positive("Vov8", overdrive_8)
    return gain_8 * parallel(*(early_resistance(*branch) for branch in branches))


def cascode_ota_gain(current, overdrive_pair, early_per_length_8, length_8, overdrive_8, branches):
    """(3.5) Av = (2 Ib / Vov1,2) Ro, with Ro from (3.4)."""
    return transconductance_from_overdrive(current, overdrive_pair) * \
        cascode_output_resistance_early(early_per_length_8, length_8, overdrive_8, branches)


# ----------------------------------------------------------------------------
# Input common-mode range (Section 3.2)
# ----------------------------------------------------------------------------

def common_mode_range_nmos(supply, overdrive_tail, overdrive_pair, overdrive_load, threshold_n):
    """(3.7) Vov5 + Vov1 + Vtn <= VcmN <= VDD - |Vov3| + Vtn, as (low, high)."""
    supply = _positive("VDD", supply)
    tail = _not_negative("Vov5", overdrive_tail)
    pair = _not_negative("Vov1", overdrive_pair)
    load = _number("Vov3", overdrive_load)
    threshold = _number("Vtn", threshold_n)
    return tail + pair + threshold, supply - abs(load) + threshold


def common_mode_range_pmos(supply, overdrive_tail, overdrive_pair, overdrive_load, threshold_p):
    """(3.8) Vov3 - |Vtp| <= VcmP <= VDD - |Vov1| - |Vov5| - |Vtp|, as (low, high)."""
    supply = _positive("VDD", supply)
    tail = _number("Vov5", overdrive_tail)
    pair = _number("Vov1", overdrive_pair)
    load = _not_negative("Vov3", overdrive_load)
    threshold = abs(_number("Vtp", threshold_p))
    return load - threshold, supply - abs(pair) - abs(tail) - threshold


def minimum_common_mode_nmos(overdrive_tail, overdrive_pair, threshold_n):
    """(3.9) VminCmN = Vov5 + Vov1 + Vtn."""
    return _not_negative("Vov5", overdrive_tail) + _not_negative("Vov1", overdrive_pair) + \
        _number("Vtn", threshold_n)


# ----------------------------------------------------------------------------
# Two-stage amplifier (Section 3.2)
# ----------------------------------------------------------------------------

def rail_to_rail_gain(transconductance, output_resistance):
    """(3.10) Av = 2 Gm Ro, both input pairs on."""
    return 2 * voltage_gain(transconductance, output_resistance)


def compensation(load_capacitance, output_transconductance):
    """(3.11) Cc > 0.3 CL and Ron(Mc) = 1 / Gmo, as (least Cc, Ron)."""
    return 0.3 * _positive("CL", load_capacitance), 1.0 / _positive("Gmo", output_transconductance)


def least_output_transconductance(transconductance):
    """(3.12) Gmo > 10 Gm, as the least Gmo."""
    return 10 * _positive("Gm", transconductance)


def two_stage_gain(transconductance, output_resistance, output_transconductance, output_resistance_2):
    """(3.13) Av = (2 Gm Ro)(Gmo Ro2)."""
    return rail_to_rail_gain(transconductance, output_resistance) * \
        voltage_gain(output_transconductance, output_resistance_2)


def two_stage_frequencies(transconductance, compensation_capacitance, output_resistance,
                          output_resistance_2, load_capacitance):
    """(3.14) UGB = 2 Gm / Cc, p1 = 1 / (Ro Cc), p2 = 1 / (Ro2 CL), in rad/s."""
    cc = _positive("Cc", compensation_capacitance)
    return (2 * _positive("Gm", transconductance) / cc,
            1.0 / (_positive("Ro", output_resistance) * cc),
            1.0 / (_positive("Ro2", output_resistance_2) * _positive("CL", load_capacitance)))


# ----------------------------------------------------------------------------
# Pre-amplifier gain and pole (Section 3.5)
# ----------------------------------------------------------------------------

def preamplifier_output_resistance(ro_load, ro_input, gm_cascode, ro_cascode):
    """(3.23) Ro = ro4 || (ro2 + gm9 ro9 ro2)."""
    ro_input = _positive("ro2", ro_input)
    return parallel(ro_load, ro_input + _positive("gm9", gm_cascode) * _positive("ro9", ro_cascode) * ro_input)


def dominant_pole(gate_drain_capacitance, drain_bulk_capacitance, load_capacitance, output_resistance):
    """(3.24) The dominant pole in rad/s.

    The thesis prints W1 = (2 (Cgd + Cdb) + CL) Ro, which is the pole's time
    constant, so the pole is its inverse.
    """
    capacitance = 2 * (_not_negative("Cgd", gate_drain_capacitance) + _not_negative("Cdb", drain_bulk_capacitance)) \
        + _not_negative("CL", load_capacitance)
    if capacitance <= 0:
        raise HandError("(3.24) needs some capacitance at the output node")
    return 1.0 / (capacitance * _positive("Ro", output_resistance))


# ----------------------------------------------------------------------------
# Pre-amplifier noise (Section 3.5)
# ----------------------------------------------------------------------------

def output_noise(output_resistance, sources):
    """(3.25) eto2 = Ro2 sum(Gmi2 eni2), in V2/Hz.

    sources holds (Gm, en2) of each device, en2 in V2/Hz at its gate.
    """
    if not sources:
        raise HandError("(3.25) needs at least one noise source")
    total = sum(_not_negative("Gm", gm) ** 2 * _not_negative("en2", density) for gm, density in sources)
    return _positive("Ro", output_resistance) ** 2 * total


def output_noise_with_cascodes(output_resistance, sources, rds_1, rds_2, density_8, density_9):
    """(3.26) eto2 with the cascodes' Gm8 and Gm9 taken as 1/rds1 and 1/rds2."""
    cascodes = [(1.0 / _positive("rds1", rds_1), density_8), (1.0 / _positive("rds2", rds_2), density_9)]
    return output_noise(output_resistance, list(sources) + cascodes)


def input_noise(gm_1, density_1, gm_3, density_3, rds_1=None, density_8=0.0):
    """(3.27) eni2 = 2 en12 [1 + (Gm3/Gm1)2 (en3/en1)2 + en82 / (Gm12 rds12 en12)], in V2/Hz.

    Without rds1 the cascode term is left out, as in the thesis's last form.
    """
    gm_1 = _positive("Gm1", gm_1)
    density_1 = _positive("en12", density_1)
    ratio = (_not_negative("Gm3", gm_3) / gm_1) ** 2 * _not_negative("en32", density_3) / density_1
    cascode = 0.0
    if rds_1 is not None:
        cascode = _not_negative("en82", density_8) / (gm_1 ** 2 * _positive("rds1", rds_1) ** 2 * density_1)
    return 2 * density_1 * (1 + ratio + cascode)


def flicker_density(coefficient, frequency, width, length):
    """(3.28) eni2 = B / (f W L), in V2/Hz with B in V2 m2."""
    return _positive("B", coefficient) / (_positive("f", frequency) * _positive("W", width) * _positive("L", length))


def flicker_input_noise(density_1, k_n, b_n, k_p, b_p, length_1, length_3):
    """(3.29) Flicker eni2 of a PMOS pair (M1) with NMOS loads (M3), in V2/Hz.

    Putting (3.28) and Gm = sqrt(2 K W/L I) into (3.27) gives
    eni2 = 2 en12 [1 + (KN BN / KP BP) (L1/L3)2]. The thesis prints the
    first ratio squared. This function keeps the form that the substitution
    gives, and the test holds it to (3.27) for that reason.
    """
    ratio = (_positive("KN", k_n) * _positive("BN", b_n)) / (_positive("KP", k_p) * _positive("BP", b_p))
    return 2 * _positive("en12", density_1) * (1 + ratio * (_positive("L1", length_1) / _positive("L3", length_3)) ** 2)


def thermal_density(transconductance, temperature=300.15):
    """(3.30) eni2 = 8 k T / (3 Gm), in V2/Hz."""
    return 8 * BOLTZMANN * _positive("T", temperature) / (3 * _positive("Gm", transconductance))


def thermal_input_noise(density_1, k_n, width_3, length_3, k_p, width_1, length_1):
    """(3.31) eni2 = 2 en12 [1 + sqrt(KN W3 L1 / (KP W1 L3))], in V2/Hz."""
    root = math.sqrt(_positive("KN", k_n) * _positive("W3", width_3) * _positive("L1", length_1)
                     / (_positive("KP", k_p) * _positive("W1", width_1) * _positive("L3", length_3)))
    return 2 * _positive("en12", density_1) * (1 + root)
