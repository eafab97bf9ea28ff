# ----------------------------------------------------------------------------
# test_search.py : the vectorised sizing search, without tables
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from umbis import kit
from umbis.blocks.csa import search
from umbis.blocks.csa.spec import load_spec

SPEC = load_spec()
CORNER = kit.corners()[0]
# About the least gate capacitance of one 2 um pair finger in the tables
GATE_F = 1.85e-15
OPTIONS = search.options(SPEC, GATE_F)


# ----------------------------------------------------------------------------
# Node solve
# ----------------------------------------------------------------------------

def test_bisect_finds_the_root_of_a_steep_balance():
    targets = np.array([0.1, 0.45, 0.9])
    # An exponential current against a linear one, as at a node between a
    # device in weak inversion and one in saturation
    found = search.bisect(lambda node: 1e-9 * np.exp(node / 0.03) - 1e-9 * np.exp(targets / 0.03),
                          np.zeros(3), np.full(3, 1.2))
    assert found == pytest.approx(targets, abs=1e-6)


def test_bisect_stays_at_the_end_nearer_zero_when_the_balance_has_one_sign():
    low, high = np.zeros(2), np.ones(2)
    above = search.bisect(lambda node: node + 1.0, low, high)
    below = search.bisect(lambda node: node - 2.0, low, high)
    assert list(above) == [0.0, 0.0] and list(below) == [1.0, 1.0]


# ----------------------------------------------------------------------------
# Loop margin against hand calculations
# ----------------------------------------------------------------------------

def test_loop_margin_of_one_pole_is_90_degrees():
    s = 2j * np.pi * search.LOOP_FREQUENCIES[None, :]
    forward = 1000.0 / (1 + s / (2 * np.pi * 1e3))
    assert search.loop_margin(forward, 1.0)[0] == pytest.approx(90.0, abs=0.5)


def test_loop_margin_of_two_poles_by_hand():
    first, second, gain = 1e3, 3e6, 1e4
    s = 2j * np.pi * search.LOOP_FREQUENCIES[None, :]
    forward = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    # Unity crossing: gain^2 = (1 + (f/f1)^2)(1 + (f/f2)^2), a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert search.loop_margin(forward, 1.0)[0] == pytest.approx(margin, abs=0.3)


def test_loop_margin_is_nan_where_the_loop_never_crosses():
    s = 2j * np.pi * search.LOOP_FREQUENCIES[None, :]
    assert math.isnan(search.loop_margin(0.5 / (1 + s / 1e6), 1.0)[0])


# ----------------------------------------------------------------------------
# Synthetic corners for judge
# ----------------------------------------------------------------------------

PASSIVES = search.Passives(area_f_per_m2=2.0e-3, edge_m=0.0, segment_ohm=3.0e5)


def corner(**changes):
    """Figures of one candidate at one corner, chosen so that every check passes with margin."""
    count = 1
    weights = search.shaper_weights(SPEC)
    # A flat input noise density that gives 250 e- with a total of 1.6 pF
    density = (250 * 1.602176634e-19 / 1.6e-12) ** 2 / weights.sum()
    values = dict(
        corner=CORNER, supply=np.full(count, 15e-6), gain=np.full(count, -2000.0),
        resistance=np.full(count, 2e7), follower_gain=np.full(count, 0.85), input_cap=np.full(count, 0.5e-12),
        noise=np.full((count, len(search.NOISE_FREQUENCIES)), density), saturation=np.full(count, 0.08),
        floor=np.full(count, 0.15), ceiling=np.full(count, 0.4), core_cap=np.full(count, 50e-15),
        fold_pole=np.full(count, 2 * np.pi * 300e6), mirror_pole=np.full(count, 2 * np.pi * 400e6),
        out_conductance=np.full(count, 4e-5), out_cap=np.full(count, 10e-15),
        branch_floor=np.full(count, 0.6), pedestal_charge=np.full(count, 0.3e-15), switch_ohm=np.full(count, 1e4),
        feasible=np.ones(count, bool))
    values.update({name: np.atleast_1d(np.asarray(value, dtype=float)) if name not in ("corner", "noise")
                   else value for name, value in changes.items()})
    return search.Corner(**values)


def candidates(count=1):
    return search.draw(count, 1, SPEC.vref_v, OPTIONS)


def judged(results, spec=SPEC, bounds=None):
    return search.judge(candidates(), results, spec, [PASSIVES] * len(results), bounds)


def test_the_synthetic_corner_is_feasible():
    verdict = judged([corner()])
    assert verdict.feasible[0], {name: bool(value[0]) for name, value in verdict.failing.items()}
    assert verdict.violation[0] == 0.0


# Worst corner of each figure, with unequal values in both orders
WORST = [
    ("dc_gain",        "gain",       (-2000.0, -800.0),  min),
    ("supply_current", "supply",     (15e-6, 17e-6),     max),
    ("saturation_mv",  "saturation", (0.08, 0.05),       min),
    ("window_mv",      "floor",      (0.15, 0.09),       min),
    ("input_range",    "ceiling",    (0.4, 0.3),         min),
    ("pedestal_mv",    "pedestal_charge", (0.3e-15, 0.4e-15), max),
    ("branch_floor",   "branch_floor", (0.6, 0.4),       min),
]


@pytest.mark.parametrize("figure, field, values, pick", WORST, ids=[row[0] for row in WORST])
def test_worst_corner_in_both_orders(figure, field, values, pick):
    alone = [judged([corner(**{field: value})]).figures[figure][0] for value in values]
    forward = judged([corner(**{field: values[0]}), corner(**{field: values[1]})]).figures[figure][0]
    backward = judged([corner(**{field: values[1]}), corner(**{field: values[0]})]).figures[figure][0]
    assert alone[0] != pytest.approx(alone[1])
    assert forward == pytest.approx(pick(alone)) and backward == pytest.approx(pick(alone))


def test_worst_enc_in_both_orders():
    quiet, loud = corner(), corner(noise=corner().noise * 1.44)
    alone = [judged([item]).figures["enc"][0] for item in (quiet, loud)]
    assert alone[1] == pytest.approx(alone[0] * 1.2, rel=1e-6)
    assert judged([quiet, loud]).figures["enc"][0] == pytest.approx(alone[1])
    assert judged([loud, quiet]).figures["enc"][0] == pytest.approx(alone[1])


def test_charge_gain_low_and_high_in_both_orders():
    weak, strong = corner(gain=-800.0), corner(gain=-2000.0)
    for order in ((weak, strong), (strong, weak)):
        verdict = judged(list(order))
        low, high = verdict.figures["charge_low"][0], verdict.figures["charge_high"][0]
        assert low < high
        # Cf centres the two gains in the window on a log scale
        lo, hi = SPEC.bounds("charge_gain")
        assert math.log(low) + math.log(high) == pytest.approx(math.log(lo * hi), abs=2e-3)


def test_enc_by_hand():
    # ENC = Ctotal sqrt(S sum(w)) / q, with the synthetic density set for 250 e- at 1.6 pF
    verdict = judged([corner()])
    # Cf is two squares in series, with the coupling across it from the wiring budget
    feedback = PASSIVES.mim(verdict.cf_side[0]) / 2 + SPEC.wiring_f()["IN_OUT"]
    total = SPEC.detector_f + feedback + 0.5e-12
    assert verdict.figures["enc"][0] == pytest.approx(250 * total / 1.6e-12, rel=1e-9)


def test_pedestal_by_hand():
    verdict = judged([corner()])
    # Cf is two squares in series, with the coupling across it from the wiring budget
    feedback = PASSIVES.mim(verdict.cf_side[0]) / 2 + SPEC.wiring_f()["IN_OUT"]
    assert verdict.figures["pedestal_mv"][0] == pytest.approx(0.3e-15 / feedback * 1e3, rel=1e-9)


# ----------------------------------------------------------------------------
# Each check just inside and just past its bound
# ----------------------------------------------------------------------------

def bounds_with(name, least=None, most=None):
    def bounds(row):
        found = SPEC.bounds(row)
        if row == name:
            return (found[0] if least is None else least, found[1] if most is None else most)
        return found
    return bounds


SPEC_ROWS = [
    # (check, figure, side): the bound is set a hair beyond the figure on the given side
    ("enc",            "enc",            "most"),
    ("supply_current", "supply_current", "most"),
    ("dc_gain",        "dc_gain",        "least"),
    ("input_range",    "input_range",    "least"),
]


@pytest.mark.parametrize("check, figure, side", SPEC_ROWS, ids=[row[0] for row in SPEC_ROWS])
def test_row_just_inside_and_just_past(check, figure, side):
    value = judged([corner()]).figures[figure][0]
    step = 1e-6 * abs(value)
    inside = value + step if side == "most" else value - step
    past = value - step if side == "most" else value + step
    keyword = {side: inside}
    assert judged([corner()], bounds=bounds_with(check, **keyword)).feasible[0]
    keyword = {side: past}
    verdict = judged([corner()], bounds=bounds_with(check, **keyword))
    assert not verdict.feasible[0] and verdict.failing[check][0]
    assert [name for name, value in verdict.failing.items() if value[0]] == [check]


def test_charge_gain_just_inside_and_just_past():
    results = [corner(gain=-800.0), corner(gain=-2000.0)]
    verdict = judged(results)
    low, high = verdict.figures["charge_low"][0], verdict.figures["charge_high"][0]
    lo, hi = SPEC.bounds("charge_gain")
    # A window about the same log centre gives the same Cf, so its gains
    # stay; its half-width is set a hair beyond, then short of, the wider side
    centre = math.sqrt(lo * hi)
    spread = max(centre / low, high / centre)
    for factor, feasible in ((1 + 1e-6, True), (1 - 1e-6, False)):
        bounds = bounds_with("charge_gain", least=centre / (spread * factor), most=centre * spread * factor)
        found = judged(results, bounds=bounds)
        assert found.cf_side[0] == verdict.cf_side[0]
        assert found.feasible[0] == feasible, factor
        assert found.failing["charge_gain"][0] == (not feasible)


DESIGN = [
    ("saturation_mv", "saturation_mv", "least"),
    ("window_mv",     "window_mv",     "least"),
    ("pedestal_mv",   "pedestal_mv",   "most"),
    ("branch_floor",  "branch_floor",  "least"),
]


@pytest.mark.parametrize("check, figure, side", DESIGN, ids=[row[0] for row in DESIGN])
def test_design_constraint_just_inside_and_just_past(check, figure, side):
    value = judged([corner()]).figures[figure][0]
    step = 1e-6 * abs(value)
    for bound, feasible in ((value + step, side == "most"), (value - step, side == "least")):
        spec = dataclasses.replace(SPEC, design={**SPEC.design, check: bound})
        verdict = judged([corner()], spec=spec)
        assert verdict.feasible[0] == feasible, bound
        assert verdict.failing[check][0] == (not feasible)


@pytest.fixture
def one_option(monkeypatch):
    """One Cc square and one resistor length, so that a margin has one value to compare."""
    monkeypatch.setattr(search, "CC_SIDES", (10.0,))
    monkeypatch.setattr(search, "RESET_SEGMENTS", (12,))


@pytest.mark.parametrize("check", ["phase_margin", "phase_margin_reset"])
def test_phase_margin_just_inside_and_just_past(one_option, check):
    margin = judged([corner()]).figures[check][0]
    assert 45 < margin < 90
    assert judged([corner()], bounds=bounds_with(check, least=margin - 1e-4)).feasible[0]
    verdict = judged([corner()], bounds=bounds_with(check, least=margin + 1e-4))
    assert not verdict.feasible[0] and verdict.failing[check][0]


def test_residue_by_hand_just_inside_and_just_past(one_option):
    verdict = judged([corner()])
    # Cf is two squares in series, with the coupling across it from the wiring budget
    feedback = PASSIVES.mim(verdict.cf_side[0]) / 2 + SPEC.wiring_f()["IN_OUT"]
    resistance = 12 * PASSIVES.segment_ohm + 1e4
    residue = SPEC.rows["input_range"].least * 1e-15 / feedback \
        * math.exp(-SPEC.reset_high_s / (resistance * feedback)) * 1e3
    for bound, feasible in ((residue * (1 + 1e-6), True), (residue * (1 - 1e-6), False)):
        spec = dataclasses.replace(SPEC, design={**SPEC.design, "residue_mv": bound})
        found = judged([corner()], spec=spec)
        assert found.feasible[0] == feasible
        assert found.failing["phase_margin_reset"][0] == (not feasible)


def test_a_bias_that_failed_fails_the_candidate():
    verdict = judged([corner(), corner(feasible=np.zeros(1, bool))])
    assert not verdict.feasible[0] and verdict.failing["bias"][0]


def test_garbled_figure_fails_and_is_never_a_pass():
    verdict = judged([corner(gain=np.nan)])
    assert not verdict.feasible[0]
    assert verdict.violation[0] > 0


# ----------------------------------------------------------------------------
# Moves and the least area
# ----------------------------------------------------------------------------

def test_sizing_round_trip():
    points = candidates(3)
    verdict = judged([corner()])
    verdict = search.Verdict(*(np.repeat(value, 3) if isinstance(value, np.ndarray) else value
                               for value in dataclasses.astuple(verdict)[:3]),
                             verdict.figures, np.repeat(verdict.feasible, 3), verdict.failing, verdict.shortfall)
    for index in range(3):
        back = search.from_sizing(search.to_sizing(points, verdict, index, SPEC))
        for name in search.GROUPS:
            assert back.length[name][0] == points.length[name][index]
            assert back.fingers[name][0] == points.fingers[name][index]
        assert (back.tail[0], back.sink[0], back.follower[0], back.vref[0]) == \
            (points.tail[index], points.sink[index], points.follower[index], points.vref[index])


def test_moves_change_one_variable_by_one_option():
    point = candidates(1)
    for name, step, change in search.moves(point, OPTIONS):
        copy = point.take(0)
        change(copy)
        changed = [key for key in search.GROUPS for store in ("length", "fingers")
                   if getattr(copy, store)[key][0] != getattr(point, store)[key][0]]
        changed += [key for key in ("tail", "sink", "follower", "vref")
                    if getattr(copy, key)[0] != getattr(point, key)[0]]
        assert len(changed) == 1, name
        assert step in (-1, 1)


def test_the_move_takes_the_least_area_in_both_orders():
    import json

    point = candidates(1)
    near = search.Candidates.join([point.take(0), point.take(0)])
    near.tail[1] = near.tail[0] + 1
    near.sink[1] = near.sink[0] + 1
    both = dataclasses.replace(corner(), **{
        field.name: np.repeat(getattr(corner(), field.name), 2, axis=0)
        for field in dataclasses.fields(search.Corner) if field.name not in ("corner", "nodes")})
    verdict = search.judge(near, [both], SPEC, [PASSIVES])
    assert verdict.feasible.all()
    keys = [json.dumps(search.to_sizing(near, verdict, index, SPEC), sort_keys=True) for index in (0, 1)]
    assert keys[0] != keys[1]
    for areas, expected in (((5000.0, 4000.0), 1), ((4000.0, 5000.0), 0)):
        context = search.Context(SPEC, [CORNER], {}, [PASSIVES], area_fit=np.zeros(4))
        context.areas.update(zip(keys, areas))
        item = search.Climb(point.take(0), search._taken(verdict, 0), 6000.0, [])
        assert search._move(item, near, verdict, np.arange(2), context, shortlist=2)
        assert item.area == min(areas)
        assert item.point.tail[0] == near.tail[expected]


def test_no_move_when_no_neighbour_is_smaller():
    import json

    point = candidates(1)
    near = search.Candidates.join([point.take(0)])
    verdict = judged([corner()])
    context = search.Context(SPEC, [CORNER], {}, [PASSIVES], area_fit=np.zeros(4))
    context.areas[json.dumps(search.to_sizing(near, verdict, 0, SPEC), sort_keys=True)] = 6000.0
    item = search.Climb(point.take(0), verdict, 6000.0, [])
    assert not search._move(item, near, verdict, np.arange(1), context, shortlist=2)


# ----------------------------------------------------------------------------
# The area front
# ----------------------------------------------------------------------------

def confirmed(area, enc):
    from umbis.blocks.csa.size import Check, Confirmed

    return Confirmed({}, area, {}, [Check("enc", "tt", enc, -math.inf, 400.0)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_front_takes_the_least_area_that_holds_each_bound(order):
    from umbis.blocks.csa.size import least_areas

    found = [confirmed(5200.0, 355.0), confirmed(4700.0, 310.0)]
    first, second = (found[index] for index in order)
    levels = [{"limit": 400, "bound": 360.0, "chosen": first},
              {"limit": 350, "bound": 315.0, "chosen": second},
              {"limit": 300, "bound": 270.0, "chosen": None, "closest": 280.0}]
    rows = least_areas(levels)
    # 360 e-: both hold it, the smaller wins; 315 e-: only the 310 e- point holds it
    assert rows[0]["area"] == 4700.0 and rows[0]["chosen"] is found[1]
    assert rows[1]["area"] == (4700.0 if order == (0, 1) else 4700.0)
    assert rows[2]["area"] is None and rows[2]["closest"] == 280.0


def test_front_level_with_only_a_looser_point_takes_its_own():
    from umbis.blocks.csa.size import least_areas

    small_loud, large_quiet = confirmed(4000.0, 350.0), confirmed(6000.0, 300.0)
    rows = least_areas([{"limit": 400, "bound": 360.0, "chosen": small_loud},
                        {"limit": 350, "bound": 315.0, "chosen": large_quiet}])
    assert [row["area"] for row in rows] == [4000.0, 6000.0]


def test_a_starved_branch_fails_whatever_else_holds():
    verdict = judged([corner(branch_floor=float("nan"))])
    assert not verdict.feasible[0] and verdict.failing["branch_floor"][0]


# ----------------------------------------------------------------------------
# Options from the specification
# ----------------------------------------------------------------------------

def spec_with(supply=None, enc=None, detector=None):
    """The CSA's spec with the supply (uA) and ENC (e-) bounds held without margin, and the detector set."""
    from umbis.blocks.csa.spec import Margin

    rows, margins = dict(SPEC.rows), dict(SPEC.margins)
    for name, value in (("supply_current", supply), ("enc", enc)):
        if value is not None:
            rows[name] = dataclasses.replace(rows[name], most=value)
            margins[name] = Margin()
    conditions = SPEC.conditions if detector is None else dataclasses.replace(SPEC.conditions, detector_f=detector)
    return dataclasses.replace(SPEC, rows=rows, margins=margins, conditions=conditions)


UNIT = SPEC.ibias_a / search.NBIAS_UNITS


def supply_for(units):
    """The supply bound in uA that leaves exactly units sink units at the unit floor."""
    return (SPEC.ibias_a + search.UNIT_FLOOR * UNIT * (units + search.BIAS_LEGS)) * 1e6


def test_the_unit_budget_just_inside_and_just_past():
    assert search.options(spec_with(supply=supply_for(31)), GATE_F).units_most == 31
    assert search.options(spec_with(supply=supply_for(31) * (1 - 1e-6)), GATE_F).units_most == 30


@pytest.mark.parametrize("units, tail, sink, follower", [(31, 28, 15, 27), (30, 26, 14, 26)])
def test_the_most_units_of_each_sink(units, tail, sink, follower):
    found = search.options(spec_with(supply=supply_for(units)), GATE_F)
    assert found.currents["tail"][-1] == tail
    assert found.sink_most == sink
    assert found.currents["follower"][-1] == follower
    assert found.currents["extra"][-1] == sink - 1


def test_one_unit_past_the_most_misses_the_supply_bound_at_the_unit_floor():
    bound = supply_for(31)
    found = search.options(spec_with(supply=bound), GATE_F)

    def least_supply(sinks, follower):
        return (SPEC.ibias_a + search.UNIT_FLOOR * UNIT * (2 * sinks + follower + search.BIAS_LEGS)) * 1e6

    least_tail = found.currents["tail"][0]
    least_sink = (least_tail + 1) // 2 + 1
    assert least_supply(least_sink, found.currents["follower"][-1]) <= bound * (1 + 1e-12)
    assert least_supply(least_sink, found.currents["follower"][-1] + 1) > bound
    assert least_supply(found.sink_most, 1) <= bound * (1 + 1e-12)
    assert least_supply(found.sink_most + 1, 1) > bound


def enc_for(tail_a):
    """The ENC bound in e- at which the pair's white-noise limit needs exactly tail_a of tail."""
    hottest = max(corner.temp for corner in kit.corners(SPEC.limits)) + 273.15
    thermal = search.BOLTZMANN * hottest / search.ELECTRON
    weights = float(search.shaper_weights(SPEC).sum())
    return math.sqrt(8 * thermal ** 2 * SPEC.detector_f ** 2 * weights * search.ELECTRON / tail_a) / search.ELECTRON


def test_the_least_tail_just_inside_and_just_past():
    bound = enc_for(3 * UNIT)
    assert search.options(spec_with(enc=bound * (1 + 1e-6)), GATE_F).currents["tail"][0] == 3
    assert search.options(spec_with(enc=bound * (1 - 1e-6)), GATE_F).currents["tail"][0] == 4


def test_the_least_tail_by_hand():
    # 2qI per device at gm = I / UT, so 8 q UT^2 / Itail at IN, times the detector and the shaper's weight
    found = search.options(SPEC, GATE_F)
    assert enc_for(found.tail_floor_a) == pytest.approx(SPEC.bounds("enc")[1], rel=1e-9)
    assert found.currents["tail"][0] == max(1, math.ceil(found.tail_floor_a / UNIT - 1e-9))


def test_a_budget_below_the_least_point_keeps_the_least_point():
    found = search.options(spec_with(supply=1.5), GATE_F)
    least_tail = found.currents["tail"][0]
    assert found.currents["follower"] == (1,) and found.currents["extra"] == (1,)
    assert found.units_most == 2 * ((least_tail + 1) // 2 + 1) + 1


def test_the_pair_fingers_just_inside_and_just_past_the_detector():
    reach = SPEC.detector_f / 32
    assert search.options(SPEC, reach * (1 + 1e-6)).fingers["pair"][-1] == 32
    assert search.options(SPEC, reach).fingers["pair"][-1] == 32
    assert search.options(SPEC, reach * (1 - 1e-6)).fingers["pair"][-1] == 48


def test_the_fingers_end_at_the_tables_last_count():
    found = search.options(SPEC, GATE_F)
    assert found.pair_reach > max(search.TABLE_FINGERS)
    for name, (_, _, _, own) in search.GROUPS.items():
        assert found.fingers[name][:len(own)] == own
        assert found.fingers[name][-1] == max(search.TABLE_FINGERS)
    assert all(count % 2 == 0 for count in found.fingers["pair"])


def test_the_lengths_are_the_tables_own_grid():
    from umbis import lut

    for name, (device_model, _, own, _) in search.GROUPS.items():
        listed = OPTIONS.lengths[name]
        assert set(own) <= set(listed)
        if search.finger_width(name) == lut.device(device_model).finger_width:
            assert listed == lut.device(device_model).grid.length
    assert OPTIONS.lengths["ncasc_bias"] == search.NARROW_LENGTHS
    assert "kit's least" in search.end_reason("length.n_unit", "least", OPTIONS)
    assert "bin edge of 0.908" in search.end_reason("length.follower", "most", OPTIONS)
    assert "reach 20.2 um" in search.end_reason("length.ncasc", "most", OPTIONS)


@pytest.mark.parametrize("gate_f", [0.0, -1e-15, float("nan"), float("inf")])
def test_a_garbled_gate_capacitance_fails(gate_f):
    with pytest.raises(search.SearchError, match="gate capacitance"):
        search.options(SPEC, gate_f)


def test_the_pool_draws_inside_its_own_lists():
    points = search.draw(400, 3, SPEC.vref_v, OPTIONS)
    assert set(points.tail) <= set(search.POOL_CURRENTS["tail"])
    assert set(points.follower) <= set(search.POOL_CURRENTS["follower"])
    assert set(points.fingers["pair"]) <= set(search.GROUPS["pair"][3])
    assert set(points.length["ncasc"]) <= set(search.GROUPS["ncasc"][2])
    # Where the options hold none of the pool's list, the pool draws from the options
    narrow = search.options(spec_with(supply=supply_for(3)), GATE_F)
    assert set(search.draw(50, 3, SPEC.vref_v, narrow).tail) <= set(narrow.currents["tail"])


def test_moves_reach_past_the_pool_lists():
    point = candidates(1)
    point.fingers["pair"][0] = 24
    point.follower[0] = max(search.POOL_CURRENTS["follower"])
    reached = {name: [] for name in ("fingers.pair", "follower")}
    for name, step, change in search.moves(point, OPTIONS):
        if name in reached:
            copy = point.take(0)
            change(copy)
            reached[name].append(copy.fingers["pair"][0] if name == "fingers.pair" else copy.follower[0])
    assert sorted(reached["fingers.pair"]) == [20, 32]
    assert sorted(reached["follower"]) == [7, 9]


def test_the_sinks_stay_inside_the_budget():
    point = candidates(1)
    point.tail[0] = 10
    point.sink[0] = OPTIONS.sink_most
    assert search.allowed(point, OPTIONS)
    point.sink[0] += 1
    assert not search.allowed(point, OPTIONS)
    point.sink[0] = 5
    assert not search.allowed(point, OPTIONS)


def test_the_ends_of_a_point():
    point = candidates(1)
    point.fingers["pair"][0] = max(search.TABLE_FINGERS)
    point.length["follower"][0] = OPTIONS.lengths["follower"][-1]
    point.tail[0] = OPTIONS.currents["tail"][0]
    found = {name: side for name, _, side in search.ends(point, OPTIONS)}
    assert found["fingers.pair"] == "most" and found["length.follower"] == "most" and found["tail"] == "least"
    assert search.end_reason("fingers.pair", "most", OPTIONS) == "the tables' last finger count"
    assert "supply" in search.end_reason("tail", "most", OPTIONS)
    assert "ENC" in search.end_reason("tail", "least", OPTIONS)


def test_distinct_keeps_the_first_of_each():
    points = candidates(2)
    joined = search.Candidates.join([points.take(0), points.take(1), points.take(0)])
    kept = search.distinct(joined)
    assert len(kept) == 2 and kept.tail[0] == points.tail[0] and kept.tail[1] == points.tail[1]


# ----------------------------------------------------------------------------
# Record of the evaluations
# ----------------------------------------------------------------------------

def test_distances_are_not_clipped():
    bounds = bounds_with("supply_current", most=5.0)
    verdict = judged([corner(supply=15e-6)], bounds=bounds)
    assert verdict.shortfall["supply_current"][0] == 1.0
    assert verdict.distance["supply_current"][0] == pytest.approx(10.0)
    assert verdict.excess["supply_current"][0] == pytest.approx(2.0)
    assert [name for name, value in verdict.distance.items() if value[0] > 0] == ["supply_current"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_record_keeps_the_best_and_the_closest_in_both_orders(order):
    bounds = bounds_with("supply_current", most=5.0)
    near, far = (judged([corner(supply=value)], bounds=bounds) for value in (15e-6, 17e-6))
    # Clipped, both points miss by the same shortfall, so only the record tells them apart
    assert near.violation[0] == far.violation[0]
    points = candidates(2)
    record = search.Record()
    for index in order:
        record.add(points.take(index), (near, far)[index], SPEC, bounds)
    assert record.best["supply_current"] == (pytest.approx(10.0), "15 uA")
    assert list(record.never_met()) == ["supply_current"]
    point, verdict = record.closest[1:]
    assert point.tail[0] == points.tail[0] and verdict.figures["supply_current"][0] == pytest.approx(15.0)


def test_a_garbled_point_is_never_the_best():
    bounds = bounds_with("supply_current", most=5.0)
    record = search.Record()
    record.add(candidates(1), judged([corner(gain=np.nan, supply=16e-6)], bounds=bounds), SPEC, bounds)
    record.add(candidates(1), judged([corner(supply=17e-6)], bounds=bounds), SPEC, bounds)
    assert record.closest[2].figures["supply_current"][0] == pytest.approx(17.0)
    assert record.best["dc_gain"][0] == 0.0
    assert list(record.never_met()) == ["supply_current"]


def test_the_record_names_a_missing_figure():
    record = search.Record()
    record.add(candidates(1), judged([corner(gain=np.nan, feasible=np.zeros(1, bool))]), SPEC, SPEC.bounds)
    gone = record.never_met()
    assert gone["dc_gain"] == (math.inf, "no figure")
    assert gone["bias"][1] == "no bias solution at one corner or more"


def test_a_supply_row_without_a_most_current_fails():
    rows = dict(SPEC.rows)
    rows["supply_current"] = dataclasses.replace(rows["supply_current"], least=1.0, most=math.inf)
    with pytest.raises(search.SearchError, match="supply_current row gives no most current"):
        search.options(dataclasses.replace(SPEC, rows=rows), GATE_F)


def test_a_spec_without_a_supply_margin_fails():
    from umbis.blocks.csa.spec import SpecError

    margins = {name: margin for name, margin in SPEC.margins.items() if name != "supply_current"}
    with pytest.raises(SpecError, match="no margin for row supply_current"):
        search.options(dataclasses.replace(SPEC, margins=margins), GATE_F)


class GateTable:
    """A stand-in for a table that gives one gate capacitance per finger over its VGS axis."""

    def __init__(self, farads):
        self.grid = type("Grid", (), {"vgs": (0.1, 0.3, 0.5)})()
        self.farads = farads

    def at_vgs(self, length, vgs, vds, vsb, fingers, strict=True):
        return {"cgg_w": np.full(len(vgs), self.farads / search.finger_width("pair"))}


def gate_tables(*farads):
    key = (search.GROUPS["pair"][0], search.finger_width("pair"))
    return {f"corner{number}": {key: GateTable(value)} for number, value in enumerate(farads)}


@pytest.mark.parametrize("farads", [(2.0e-15, 1.8e-15), (1.8e-15, 2.0e-15)])
def test_the_least_gate_capacitance_in_both_orders(farads):
    assert search.least_gate_f(gate_tables(*farads)) == pytest.approx(1.8e-15)


def test_a_table_without_a_gate_capacitance_fails():
    assert search.least_gate_f(gate_tables(np.nan, 2.0e-15)) == pytest.approx(2.0e-15)
    with pytest.raises(search.SearchError, match="gate capacitance"):
        search.least_gate_f(gate_tables(np.nan, np.nan))
