# ----------------------------------------------------------------------------
# test_hand.py : thesis equations against hand calculations
# ----------------------------------------------------------------------------

import math

import pytest

from umbis import hand

# ----------------------------------------------------------------------------
# Hand calculations with numbers chosen here
# ----------------------------------------------------------------------------

def test_transconductance_both_forms():
    # 4 uA at 0.1 V overdrive: 2 * 4e-6 / 0.1 = 80 uS
    assert hand.transconductance_from_overdrive(4e-6, 0.1) == pytest.approx(80e-6)
    # The same device under the square law has K = 2 I / Vov2 = 8e-4 A/V2,
    # and sqrt(2 * 8e-4 * 4e-6) = 80 uS again.
    assert hand.transconductance_from_k(4e-6, 8e-4) == pytest.approx(80e-6)


def test_gain_and_parallel():
    assert hand.voltage_gain(80e-6, 25e6) == pytest.approx(2000.0)
    assert hand.parallel(2e6, 2e6) == pytest.approx(1e6)
    assert hand.parallel(1e6, 2e6, 2e6) == pytest.approx(0.5e6)


def test_cascode_output_resistance():
    # Upper: 50 uS * 2 Mohm * 4 Mohm = 100 * 4e6 = 4e8 ohm
    # Lower: 40 uS * 2.5 Mohm * (5 Mohm || 5 Mohm) = 100 * 2.5e6 = 2.5e8 ohm
    # Ro = 4e8 || 2.5e8 = 1e17 / 6.5e8 = 1.5385e8 ohm
    upper = 50e-6 * 2e6 * 4e6
    lower = 40e-6 * 2.5e6 * 2.5e6
    expected = upper * lower / (upper + lower)
    assert expected == pytest.approx(1.5385e8, rel=1e-4)
    assert hand.cascode_output_resistance(50e-6, 2e6, 4e6, 40e-6, 2.5e6, 5e6, 5e6) == pytest.approx(expected)


def test_cascode_output_resistance_early_and_gain():
    # VAL = 10 V/um, L8 = 1 um, Vov8 = 0.1 V: VAL8 L8 / Vov8 = 100
    # M2: 10 V/um * 0.5 um / 2 uA = 2.5 Mohm; M4: 10 * 2 / 4 uA = 5 Mohm;
    # M12: 10 * 4 / 2 uA = 20 Mohm. Parallel: 1 / (0.4 + 0.2 + 0.05) uS = 1.5385 Mohm
    # Ro = 153.85 Mohm; Av = (2 * 2 uA / 0.1 V) * Ro = 40 uS * 153.85 Mohm = 6154
    branches = [(10e6, 0.5e-6, 2e-6), (10e6, 2e-6, 4e-6), (10e6, 4e-6, 2e-6)]
    ro = hand.cascode_output_resistance_early(10e6, 1e-6, 0.1, branches)
    assert ro == pytest.approx(100 / 0.65e-6, rel=1e-9)
    assert hand.cascode_ota_gain(2e-6, 0.1, 10e6, 1e-6, 0.1, branches) == pytest.approx(40e-6 * 100 / 0.65e-6)
    assert hand.early_resistance(10e6, 0.5e-6, 2e-6) == pytest.approx(2.5e6)


def test_common_mode_ranges():
    # NMOS pair: low = 0.15 + 0.12 + 0.45 = 0.72 V, high = 1.2 - 0.2 + 0.45 = 1.45 V
    assert hand.common_mode_range_nmos(1.2, 0.15, 0.12, 0.2, 0.45) == pytest.approx((0.72, 1.45))
    # PMOS pair: low = 0.1 - 0.4 = -0.3 V, high = 1.2 - 0.08 - 0.15 - 0.4 = 0.57 V
    assert hand.common_mode_range_pmos(1.2, 0.15, 0.08, 0.1, -0.4) == pytest.approx((-0.3, 0.57))
    assert hand.minimum_common_mode_nmos(0.15, 0.12, 0.45) == pytest.approx(0.72)


def test_two_stage_figures():
    assert hand.rail_to_rail_gain(100e-6, 1e6) == pytest.approx(200.0)
    assert hand.compensation(2e-12, 2e-3) == pytest.approx((0.6e-12, 500.0))
    assert hand.least_output_transconductance(100e-6) == pytest.approx(1e-3)
    # (2 * 100 uS * 1 Mohm) * (2 mS * 50 kohm) = 200 * 100
    assert hand.two_stage_gain(100e-6, 1e6, 2e-3, 50e3) == pytest.approx(20000.0)
    # UGB = 2e-4 / 1e-12 = 2e8 rad/s; p1 = 1 / (1e6 * 1e-12) = 1e6; p2 = 1 / (5e4 * 2e-12) = 1e7
    assert hand.two_stage_frequencies(100e-6, 1e-12, 1e6, 50e3, 2e-12) == pytest.approx((2e8, 1e6, 1e7))


def test_preamplifier_gain_and_pole():
    # Ro = 4 Mohm || (1 Mohm + 100 uS * 2 Mohm * 1 Mohm) = 4e6 || 2.01e8 = 3.922e6 ohm
    ro = hand.preamplifier_output_resistance(4e6, 1e6, 100e-6, 2e6)
    assert ro == pytest.approx(4e6 * 2.01e8 / (4e6 + 2.01e8))
    # Pole: 1 / ((2 * (10 fF + 20 fF) + 440 fF) * 1 Mohm) = 1 / 0.5 us = 2e6 rad/s
    assert hand.dominant_pole(10e-15, 20e-15, 440e-15, 1e6) == pytest.approx(2e6)


def test_output_and_input_noise():
    # Ro = 1 Mohm; sources 100 uS at 1e-16 V2/Hz and 50 uS at 4e-16 V2/Hz:
    # 1e12 * (1e-8 * 1e-16 + 2.5e-9 * 4e-16) = 1e12 * 2e-24 = 2e-12 V2/Hz
    assert hand.output_noise(1e6, [(100e-6, 1e-16), (50e-6, 4e-16)]) == pytest.approx(2e-12)
    # With cascodes of rds 2 Mohm (0.5 uS) at 1e-14 V2/Hz each: + 1e12 * 2 * 2.5e-13 * 1e-14
    assert hand.output_noise_with_cascodes(1e6, [(100e-6, 1e-16), (50e-6, 4e-16)], 2e6, 2e6, 1e-14, 1e-14) == \
        pytest.approx(2e-12 + 1e12 * 2 * 0.25e-12 * 1e-14)
    # Gm3/Gm1 = 0.5, en32/en12 = 2: 2 * 1e-16 * (1 + 0.25 * 2) = 3e-16
    assert hand.input_noise(100e-6, 1e-16, 50e-6, 2e-16) == pytest.approx(3e-16)
    # Cascode term: en82 / (Gm12 rds12 en12) = 1e-14 / (1e-8 * 1e12 * 1e-16) = 0.1
    assert hand.input_noise(100e-6, 1e-16, 50e-6, 2e-16, 1e6, 1e-14) == pytest.approx(2e-16 * 1.6)


def test_flicker_forms():
    # B = 1e-25 V2 m2 at 1 kHz on W L = 20 um * 1 um: 1e-25 / (1e3 * 2e-11) = 5e-18 V2/Hz
    assert hand.flicker_density(1e-25, 1e3, 20e-6, 1e-6) == pytest.approx(5e-18)
    # KN BN / KP BP = 3 * 0.5 = 1.5, L1/L3 = 0.5: 2 en12 (1 + 1.5 * 0.25) = 2.75 en12
    assert hand.flicker_input_noise(1e-16, 3.0, 0.5, 1.0, 1.0, 1e-6, 2e-6) == pytest.approx(2.75e-16)


def test_flicker_form_follows_from_the_general_one():
    # Square-law devices at one current: KN = 3 KP, BN = 2 BP, W1 = 20 um,
    # L1 = 1 um, W3 = 5 um, L3 = 4 um.
    current, k_p, k_n, b_p, b_n = 2e-6, 1e-4, 3e-4, 1e-25, 2e-25
    width_1, length_1, width_3, length_3 = 20e-6, 1e-6, 5e-6, 4e-6
    gm_1 = hand.transconductance_from_k(current, k_p * width_1 / length_1)
    gm_3 = hand.transconductance_from_k(current, k_n * width_3 / length_3)
    density_1 = hand.flicker_density(b_p, 1e3, width_1, length_1)
    density_3 = hand.flicker_density(b_n, 1e3, width_3, length_3)
    general = hand.input_noise(gm_1, density_1, gm_3, density_3)
    assert hand.flicker_input_noise(density_1, k_n, b_n, k_p, b_p, length_1, length_3) == pytest.approx(general)


def test_thermal_forms():
    # 8 k 300 K / (3 * 100 uS) = 1.1045e-16 V2/Hz
    assert hand.thermal_density(100e-6, 300.0) == pytest.approx(8 * 1.380649e-23 * 300 / 3e-4)
    assert hand.thermal_density(100e-6, 300.0) == pytest.approx(1.1045e-16, rel=1e-4)
    # KN W3 L1 / KP W1 L3 = 3 * 5 * 1 / (1 * 20 * 4) = 0.1875, sqrt = 0.4330
    assert hand.thermal_input_noise(1e-16, 3.0, 5e-6, 4e-6, 1.0, 20e-6, 1e-6) == \
        pytest.approx(2e-16 * (1 + math.sqrt(0.1875)))
    # The same from (3.27) with (3.30) for each device
    gm_1 = hand.transconductance_from_k(2e-6, 1.0 * 20 / 1)
    gm_3 = hand.transconductance_from_k(2e-6, 3.0 * 5 / 4)
    general = hand.input_noise(gm_1, hand.thermal_density(gm_1), gm_3, hand.thermal_density(gm_3))
    assert hand.thermal_input_noise(hand.thermal_density(gm_1), 3.0, 5e-6, 4e-6, 1.0, 20e-6, 1e-6) == \
        pytest.approx(general)


# ----------------------------------------------------------------------------
# Inputs that the equations cannot take
# ----------------------------------------------------------------------------

BAD = (None, 0.0, -1.0, float("nan"), "1e-6", True)

CASES = [
    (hand.transconductance_from_overdrive, (4e-6, 0.1), (0, 1)),
    (hand.transconductance_from_k,         (4e-6, 8e-4), (0, 1)),
    (hand.voltage_gain,                    (80e-6, 25e6), (0, 1)),
    (hand.cascode_output_resistance,       (50e-6, 2e6, 4e6, 40e-6, 2.5e6, 5e6, 5e6), range(7)),
    (hand.early_resistance,                (10e6, 0.5e-6, 2e-6), (0, 1, 2)),
    (hand.cascode_output_resistance_early, (10e6, 1e-6, 0.1, [(10e6, 0.5e-6, 2e-6)] * 3), (0, 1, 2)),
    (hand.rail_to_rail_gain,               (100e-6, 1e6), (0, 1)),
    (hand.compensation,                    (2e-12, 2e-3), (0, 1)),
    (hand.least_output_transconductance,   (100e-6,), (0,)),
    (hand.two_stage_gain,                  (100e-6, 1e6, 2e-3, 50e3), range(4)),
    (hand.two_stage_frequencies,           (100e-6, 1e-12, 1e6, 50e3, 2e-12), range(5)),
    (hand.preamplifier_output_resistance,  (4e6, 1e6, 100e-6, 2e6), range(4)),
    (hand.dominant_pole,                   (10e-15, 20e-15, 440e-15, 1e6), (3,)),
    (hand.input_noise,                     (100e-6, 1e-16, 50e-6, 2e-16), (0, 1)),
    (hand.flicker_density,                 (1e-25, 1e3, 20e-6, 1e-6), range(4)),
    (hand.flicker_input_noise,             (1e-16, 3.0, 0.5, 1.0, 1.0, 1e-6, 2e-6), range(7)),
    (hand.thermal_density,                 (100e-6, 300.0), (0, 1)),
    (hand.thermal_input_noise,             (1e-16, 3.0, 5e-6, 4e-6, 1.0, 20e-6, 1e-6), range(7)),
]


@pytest.mark.parametrize("function, good, positions", CASES, ids=[case[0].__name__ for case in CASES])
def test_bad_input_fails(function, good, positions):
    function(*good)
    for position in positions:
        for value in BAD:
            arguments = list(good)
            arguments[position] = value
            with pytest.raises(hand.HandError):
                function(*arguments)


@pytest.mark.parametrize("function, good, position", [
    (hand.common_mode_range_nmos, (1.2, 0.15, 0.12, 0.2, 0.45), 0),
    (hand.common_mode_range_pmos, (1.2, 0.15, 0.08, 0.1, -0.4), 0),
])
def test_common_mode_supply_must_be_positive(function, good, position):
    for value in BAD:
        arguments = list(good)
        arguments[position] = value
        with pytest.raises(hand.HandError):
            function(*arguments)


@pytest.mark.parametrize("function, good", [
    (hand.common_mode_range_nmos, (1.2, 0.15, 0.12, 0.2, 0.45)),
    (hand.common_mode_range_pmos, (1.2, 0.15, 0.08, 0.1, -0.4)),
    (hand.minimum_common_mode_nmos, (0.15, 0.12, 0.45)),
])
def test_thresholds_may_take_either_sign_but_not_nothing(function, good):
    # A native device's threshold is negative, so only a missing or
    # non-numeric threshold fails.
    arguments = list(good)
    arguments[-1] = -0.1
    function(*arguments)
    for value in (None, float("nan"), "0.4"):
        arguments[-1] = value
        with pytest.raises(hand.HandError):
            function(*arguments)


def test_zero_is_a_valid_noise_density_but_not_a_negative_one():
    assert hand.output_noise(1e6, [(100e-6, 0.0), (50e-6, 4e-16)]) == pytest.approx(1e12 * 2.5e-9 * 4e-16)
    with pytest.raises(hand.HandError):
        hand.output_noise(1e6, [(100e-6, -1e-16)])
    with pytest.raises(hand.HandError):
        hand.output_noise(1e6, [])
    with pytest.raises(hand.HandError):
        hand.dominant_pole(0.0, 0.0, 0.0, 1e6)
    with pytest.raises(hand.HandError):
        hand.cascode_output_resistance_early(10e6, 1e-6, 0.1, [(10e6, 0.5e-6, 2e-6)] * 2)
    with pytest.raises(hand.HandError):
        hand.parallel()
