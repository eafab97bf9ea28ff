# ----------------------------------------------------------------------------
# test_mismatch.py : Pelgrom spread against the kit's mismatch models
# ----------------------------------------------------------------------------

import math
import re
import statistics

import pytest

from umbis import kit
from umbis.blocks.csa import model
from umbis.spice import corner_header, run_text

INSTANCES = 200


def spread_by_simulation(device_model, width, length, vgs, tmp_path):
    """Relative current spread over many instances with the kit's mismatch, and gm/ID without it."""
    corner = next(corner for corner in kit.corners() if corner.name == "tt")
    sign = 1 if kit.transistor(device_model).polarity == "n" else -1

    # Spread
    lines = ["* mismatch spread", corner_header(corner, mismatch=True), ".option seed=7",
             f"VG g 0 {sign * vgs}", f"VD d 0 {sign * 0.6}"]
    for index in range(INSTANCES):
        lines.append(f"V{index} d d{index} 0")
        lines.append(f"X{index} d{index} g 0 0 {device_model} w={width} l={length}")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(V{index})" for index in range(INSTANCES)]
    lines += [".endc", ".end"]
    output = run_text("\n".join(lines), "mismatch spread", tmp_path / "spread")
    currents = [abs(float(value)) for value in re.findall(r"^i\(v\d+\) = (\S+)", output, re.M)]
    assert len(currents) == INSTANCES, output[-2000:]

    # Gm/ID of the nominal device from two gate voltages 10 mV apart
    lines = ["* nominal gm/ID", corner_header(corner), f"VD d 0 {sign * 0.6}",
             f"VGA ga 0 {sign * (vgs - 0.005)}", "VA d da 0", f"XA da ga 0 0 {device_model} w={width} l={length}",
             f"VGB gb 0 {sign * (vgs + 0.005)}", "VB d db 0", f"XB db gb 0 0 {device_model} w={width} l={length}",
             ".control", "set num_threads=1", "op", "print i(VA) i(VB)", ".endc", ".end"]
    output = run_text("\n".join(lines), "nominal gm/ID", tmp_path / "nominal")
    low = abs(float(re.search(r"^i\(va\) = (\S+)", output, re.M)[1]))
    high = abs(float(re.search(r"^i\(vb\) = (\S+)", output, re.M)[1]))
    gm_over_id = (high - low) / 0.01 / math.sqrt(high * low)
    return statistics.pstdev(currents) / statistics.mean(currents), gm_over_id


SPREAD_POINTS = [
    (kit.NFET_LVT, 1.5, 0.5, 0.40),
    (kit.PFET_LVT, 2.0, 2.0, 0.55),
]


@pytest.mark.parametrize("device_model, width, length, vgs", SPREAD_POINTS, ids=["nfet", "pfet"])
def test_spread_matches_the_pelgrom_coefficient(device_model, width, length, vgs, tmp_path):
    simulated, gm_over_id = spread_by_simulation(device_model, width, length, vgs, tmp_path)
    predicted = kit.current_spread(device_model, gm_over_id, width, length)
    print(f"{device_model} {width:g}/{length:g} um at |VGS| {vgs:g} V: spread {simulated:.4f} simulated, "
          f"{predicted:.4f} predicted")
    # 200 draws leave about 5 % of noise on the spread; a factor of 2 is far outside
    assert predicted == pytest.approx(simulated, rel=0.1)


def test_branch_spread_by_hand():
    # Sinks of 4 uA at 5 %, tail of 6 uA at 2 %, the chain at 10 % and 3 %
    sigma = model.branch_spread((4e-6, 0.05), (6e-6, 0.02), (0.5e-6, 0.10), (0.5e-6, 0.03))
    hand = math.sqrt(2 * (2e-6 * 0.05) ** 2 + (3e-6) ** 2 * (0.02 ** 2 + 0.10 ** 2 + 0.03 ** 2))
    assert sigma == pytest.approx(hand, rel=1e-12)
    # Swapping the sink and tail spreads must change the answer
    assert model.branch_spread((4e-6, 0.02), (6e-6, 0.05), (0.5e-6, 0.10), (0.5e-6, 0.03)) != pytest.approx(sigma)


def test_spread_of_an_unknown_model_fails():
    with pytest.raises(kit.KitError, match="nokit_fet"):
        kit.current_spread("nokit_fet", 20.0, 1.0, 1.0)
