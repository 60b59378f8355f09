# ==============================================================================
# test_step_rule.py    time step, settle check and fine-step sample
# ==============================================================================

import math

import numpy as np
import pytest

from tandem_wave import measure
from tandem_wave.cells import get_cell
from tandem_wave.liberty import arcs
from tandem_wave.liberty.arcs import CharacterisationError, Point
from tandem_wave.spice import Pool, SimulationError

PS = 1e-12
FF = 1e-15


# ------------------------------------------------------------------------------
# Step of an edge
# ------------------------------------------------------------------------------

def test_step_follows_the_edge_between_its_limits():
    slew = 400 * PS
    assert arcs.edge_step(slew) == pytest.approx(slew / arcs.STEPS_PER_EDGE, rel=1e-12)


def test_step_just_past_the_finest_limit_is_held_at_it():
    low = arcs.MIN_STEP * arcs.STEPS_PER_EDGE
    assert arcs.edge_step(low * 0.999) == arcs.MIN_STEP
    assert arcs.edge_step(low * 1.001) > arcs.MIN_STEP


def test_step_just_past_the_coarsest_limit_is_held_at_it():
    high = arcs.EDGE_MAX_STEP * arcs.STEPS_PER_EDGE
    assert arcs.edge_step(high * 1.001) == arcs.EDGE_MAX_STEP
    assert arcs.edge_step(high * 0.999) < arcs.EDGE_MAX_STEP


@pytest.mark.parametrize("slew", [0.0, -1 * PS, math.nan])
def test_step_of_an_edge_without_slew_is_refused(slew):
    with pytest.raises(CharacterisationError, match="no time step"):
        arcs.edge_step(slew)


def test_a_delay_shorter_than_half_the_slew_sets_the_step():
    # 100 ps of delay over 30 steps against a 400 ps slew over 60
    assert arcs.point_step(400 * PS, 100 * PS) == pytest.approx(100 * PS / arcs.DELAY_STEPS)
    assert arcs.point_step(400 * PS, -100 * PS) == pytest.approx(100 * PS / arcs.DELAY_STEPS)
    assert arcs.point_step(100 * PS, 400 * PS) == pytest.approx(arcs.edge_step(100 * PS))


def test_delay_term_just_past_half_the_slew_on_either_side():
    slew = 300 * PS
    edge = arcs.edge_step(slew)
    even = edge * arcs.DELAY_STEPS
    assert arcs.point_step(slew, even * 1.001) == pytest.approx(edge, rel=1e-12)
    assert arcs.point_step(slew, even * 0.999) < edge


def test_delay_term_stops_at_the_span_of_the_sample_floor():
    span = arcs.SAMPLE_FLOOR / arcs.SAMPLE_TOLERANCE
    slew = 4 * span
    assert arcs.point_step(slew, 0.0) == pytest.approx(span / arcs.DELAY_STEPS)
    assert arcs.point_step(slew, span * 0.999) == pytest.approx(span / arcs.DELAY_STEPS)
    assert arcs.point_step(slew, span * 1.001) > span / arcs.DELAY_STEPS


def test_delay_term_keeps_the_finest_limit():
    assert arcs.point_step(1 * PS, 1 * PS) == arcs.MIN_STEP


@pytest.mark.parametrize("delay", [math.nan, math.inf])
def test_step_of_a_garbled_delay_is_refused(delay):
    with pytest.raises(CharacterisationError, match="no time step"):
        arcs.point_step(100 * PS, delay)


# ------------------------------------------------------------------------------
# Outer loads and the chord between them
# ------------------------------------------------------------------------------

def row_points(loads, slews=(50 * PS,)):
    points = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            points.append(Point(0, True, slew, load, (0, True, i, j)))
    return points


@pytest.mark.parametrize("loads", [[1 * FF, 5 * FF, 20 * FF], [20 * FF, 5 * FF, 1 * FF]])
def test_outer_loads_are_the_lightest_and_heaviest_of_each_row(loads):
    points = row_points(loads, slews=(50 * PS, 400 * PS))
    outer, inner, rows = arcs.outer_loads(points)
    picked = {(points[k].slew, points[k].load) for k in outer}
    assert picked == {(s, c) for s in (50 * PS, 400 * PS) for c in (1 * FF, 20 * FF)}
    assert {points[k].load for k in inner} == {5 * FF}
    assert len(rows) == 2


def test_a_row_of_one_load_has_no_inner_point():
    outer, inner, _ = arcs.outer_loads(row_points([3 * FF]))
    assert outer == [0] and inner == []


@pytest.mark.parametrize("ends", [((1 * FF, 10 * PS), (21 * FF, 210 * PS)),
                                  ((1 * FF, 210 * PS), (21 * FF, 10 * PS))])
def test_chord_between_two_measured_loads(ends):
    point = Point(0, True, 50 * PS, 6 * FF, (0, True, 0, 1))
    (c0, s0), (c1, s1) = ends
    assert arcs.chord_slew(point, *ends) == pytest.approx(s0 + (s1 - s0) * 0.25, rel=1e-12)


def test_chord_of_one_load_takes_the_smaller_slew():
    point = Point(0, True, 50 * PS, 6 * FF, (0, True, 0, 0))
    assert arcs.chord_slew(point, (6 * FF, 30 * PS), (6 * FF, 20 * PS)) == 20 * PS
    assert arcs.chord_slew(point, (6 * FF, 20 * PS), (6 * FF, 30 * PS)) == 20 * PS


def test_inner_points_start_from_the_chord_over_the_margin(monkeypatch, kit_conventions):
    """The outer loads are measured first, and the loads between them start from the
    straight line between those two slews, divided by the margin."""
    loads = [1 * FF, 6 * FF, 21 * FF]
    measured = {1 * FF: 20 * PS, 21 * FF: 820 * PS}
    started = {}

    def fake_measure(pool, conventions, corner, cell, pin, points, indices, results, task,
                     with_ccs):
        for k in indices:
            started[points[k].load] = points[k].max_step
            results[k] = {"slew": measured.get(points[k].load, 0.0)}

    monkeypatch.setattr(arcs, "_measure", fake_measure)
    monkeypatch.setattr(arcs, "coarse_first", lambda *args: [])
    points = row_points(loads)
    arcs.measure_points(None, kit_conventions, "tt", get_cell("sg13g2_inv_1"), "A", points,
                        "test")
    chord = 20 * PS + (820 - 20) * PS * 0.25
    assert started[6 * FF] == pytest.approx(arcs.edge_step(chord / arcs.STEP_MARGIN),
                                            rel=1e-12)


# ------------------------------------------------------------------------------
# Coarse first run of a fast row's heaviest load
# ------------------------------------------------------------------------------

def coarse_rows(monkeypatch, kit_conventions, loads, ramp_steps, measured=None, error=None):
    """coarse_first over one row a ramp step: the points it ran and the steps after it."""
    ran = []

    def fake_run(pool, conventions, corner, cell, pin, points, task):
        if error is SimulationError:
            raise SimulationError("ngspice stopped")
        ran.extend((p.slew, p.load, p.max_step, task) for p in points)
        return [{} for _ in points]

    def fake_point(point, wave, state, corner, header, cell, pin, with_ccs=True):
        assert not with_ccs
        if error is not None:
            raise error("no crossing")
        return dict(measured)

    monkeypatch.setattr(arcs, "run_points", fake_run)
    monkeypatch.setattr(arcs, "measure_point", fake_point)
    slews = [100 * PS * (k + 1) for k in range(len(ramp_steps))]
    points = row_points(loads, slews=slews)
    for point in points:
        point.max_step = ramp_steps[slews.index(point.slew)]
    _, _, rows = arcs.outer_loads(points)
    raised = arcs.coarse_first(None, kit_conventions, "tt", get_cell("sg13g2_inv_1"), "A",
                               points, rows, "test")
    return points, ran, raised


@pytest.mark.parametrize("loads", [[1 * FF, 6 * FF, 300 * FF], [300 * FF, 6 * FF, 1 * FF]])
def test_a_fast_rows_heaviest_load_starts_from_its_coarse_run(monkeypatch, kit_conventions,
                                                               loads):
    limit = arcs.EDGE_MAX_STEP / arcs.COARSE_RATIO
    points, ran, raised = coarse_rows(monkeypatch, kit_conventions, loads, [0.5 * PS, 2 * limit],
                                      measured={"slew": 2000 * PS, "delay": 1500 * PS})
    # only the fast row's 300 fF point ran, at the largest step
    assert ran == [(100 * PS, 300 * FF, arcs.EDGE_MAX_STEP, "test_coarse")]
    heavy = [p for p in points if p.slew == 100 * PS and p.load == 300 * FF][0]
    assert raised == [points.index(heavy)]
    assert heavy.max_step == pytest.approx(arcs.edge_step(2000 * PS / arcs.STEP_MARGIN),
                                           rel=1e-12)
    assert heavy.max_step == pytest.approx(2000 * PS / arcs.STEP_MARGIN / arcs.STEPS_PER_EDGE)
    others = [p.max_step for p in points if p is not heavy]
    assert sorted(set(others)) == [0.5 * PS, 2 * limit]


def test_the_coarse_estimate_takes_a_short_delay_too(monkeypatch, kit_conventions):
    points, _, _ = coarse_rows(monkeypatch, kit_conventions, [1 * FF, 300 * FF], [0.5 * PS],
                               measured={"slew": 2000 * PS, "delay": 300 * PS})
    assert points[1].max_step == pytest.approx(300 * PS / arcs.STEP_MARGIN / arcs.DELAY_STEPS)


def test_a_ramp_step_just_past_the_coarse_limit_on_either_side(monkeypatch, kit_conventions):
    limit = arcs.EDGE_MAX_STEP / arcs.COARSE_RATIO
    _, ran, _ = coarse_rows(monkeypatch, kit_conventions, [1 * FF, 300 * FF],
                            [limit * 0.999, limit * 1.001],
                            measured={"slew": 2000 * PS, "delay": 1500 * PS})
    assert [entry[0] for entry in ran] == [100 * PS]


def test_a_coarse_estimate_never_makes_the_first_step_finer(monkeypatch, kit_conventions):
    points, ran, raised = coarse_rows(monkeypatch, kit_conventions, [1 * FF, 300 * FF],
                                      [0.5 * PS], measured={"slew": 10 * PS, "delay": 20 * PS})
    assert len(ran) == 1 and raised == []
    assert points[1].max_step == 0.5 * PS


@pytest.mark.parametrize("measured", [{"slew": math.nan, "delay": 1000 * PS},
                                      {"slew": 2000 * PS, "delay": math.inf}])
def test_a_garbled_coarse_figure_leaves_the_ramp_step(monkeypatch, kit_conventions, measured):
    points, _, raised = coarse_rows(monkeypatch, kit_conventions, [1 * FF, 300 * FF],
                                    [0.5 * PS], measured=measured)
    assert raised == [] and points[1].max_step == 0.5 * PS


@pytest.mark.parametrize("error", [measure.MeasurementError, SimulationError])
def test_a_coarse_run_that_fails_leaves_the_ramp_step(monkeypatch, kit_conventions, error):
    points, _, raised = coarse_rows(monkeypatch, kit_conventions, [1 * FF, 300 * FF],
                                    [0.5 * PS], error=error)
    assert raised == [] and points[1].max_step == 0.5 * PS


def test_outer_points_run_from_the_steps_that_the_coarse_run_set(monkeypatch, kit_conventions):
    started = {}

    def fake_coarse(pool, conventions, corner, cell, pin, points, rows, task):
        heavy = max(range(len(points)), key=lambda k: points[k].load)
        points[heavy].max_step = 7 * PS
        return [heavy]

    def fake_measure(pool, conventions, corner, cell, pin, points, indices, results, task,
                     with_ccs):
        for k in indices:
            started.setdefault(points[k].load, points[k].max_step)
            results[k] = {"slew": 100 * PS}

    monkeypatch.setattr(arcs, "coarse_first", fake_coarse)
    monkeypatch.setattr(arcs, "_measure", fake_measure)
    points = row_points([1 * FF, 6 * FF, 300 * FF])
    arcs.measure_points(None, kit_conventions, "tt", get_cell("sg13g2_inv_1"), "A", points,
                        "test")
    assert started[300 * FF] == 7 * PS
    assert started[1 * FF] != 7 * PS


def measured_with_failures(monkeypatch, kit_conventions, failures, error):
    """_measure of one point whose first failures runs raise error: the steps it ran at."""
    steps = []

    def fake_run(pool, conventions, corner, cell, pin, points, task):
        return [{} for _ in points]

    def fake_point(point, wave, state, corner, header, cell, pin, with_ccs=True):
        steps.append(point.max_step)
        if len(steps) <= failures:
            raise error("output crosses 99.9% of its swing again")
        return {"slew": point.max_step * arcs.STEPS_PER_EDGE, "delay": 1.0}

    monkeypatch.setattr(arcs, "run_points", fake_run)
    monkeypatch.setattr(arcs, "measure_point", fake_point)
    points = row_points([1 * FF])
    points[0].max_step = 8 * PS
    results = [None]
    arcs._measure(None, kit_conventions, "tt", get_cell("sg13g2_inv_1"), "A", points, [0],
                  results, "test", True)
    return steps, results


@pytest.mark.parametrize("error", [measure.TurnBackError, measure.ChargeError])
def test_a_turn_back_or_charge_miss_runs_again_at_half_the_step(monkeypatch, kit_conventions,
                                                                error):
    steps, results = measured_with_failures(monkeypatch, kit_conventions, 2, error)
    assert steps == [8 * PS, 4 * PS, 2 * PS]
    assert results[0] is not None


def test_a_turn_back_at_every_halving_stops_the_build(monkeypatch, kit_conventions):
    with pytest.raises(CharacterisationError, match="again"):
        measured_with_failures(monkeypatch, kit_conventions, arcs.STEP_HALVINGS + 1,
                               measure.TurnBackError)


def test_another_measurement_error_is_not_run_again(monkeypatch, kit_conventions):
    with pytest.raises(CharacterisationError, match="again"):
        measured_with_failures(monkeypatch, kit_conventions, 1, measure.MeasurementError)


# ------------------------------------------------------------------------------
# Settle check
# ------------------------------------------------------------------------------

LEVELS = [0.5, 0.2, 0.8, measure.CCS_END_SWING]


def tail(rising, end_fraction=1.0, back_at=None):
    time = np.linspace(0, 1e-9, 1001)
    fraction = end_fraction * (1 - np.exp(-time / 0.1e-9))
    if back_at is not None:
        fraction = fraction - 0.7 * np.exp(-((time - back_at) / 30e-12) ** 2)
    voltage = 1.2 * fraction if rising else 1.2 * (1 - fraction)
    return time, voltage


@pytest.mark.parametrize("rising", [True, False])
def test_settled_run_passes(rising):
    time, voltage = tail(rising)
    start, final = (0.0, 1.2) if rising else (1.2, 0.0)
    measure.check_settled(time, voltage, start, final, LEVELS)


@pytest.mark.parametrize("rising", [True, False])
def test_output_that_turns_back_across_a_level_fails(rising):
    time, voltage = tail(rising, back_at=0.8e-9)
    start, final = (0.0, 1.2) if rising else (1.2, 0.0)
    with pytest.raises(measure.TurnBackError, match="again"):
        measure.check_settled(time, voltage, start, final, [0.5])


@pytest.mark.parametrize("rising", [True, False])
def test_run_that_ends_short_of_the_last_level_fails(rising):
    time, voltage = tail(rising, end_fraction=0.9985)
    start, final = (0.0, 1.2) if rising else (1.2, 0.0)
    with pytest.raises(measure.MeasurementError, match="before the output passed 99.9%"):
        measure.check_settled(time, voltage, start, final, LEVELS)


def test_settle_check_refuses_a_garbled_waveform():
    time, voltage = tail(True)
    voltage[500] = np.nan
    with pytest.raises(measure.MeasurementError, match="non-finite"):
        measure.check_settled(time, voltage, 0.0, 1.2, LEVELS)


# ------------------------------------------------------------------------------
# Agreement with the fine-step sample
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_past_the_relative_bound(sign):
    reference = 400 * PS
    assert arcs.agrees(reference * (1 + sign * 0.00099), reference)
    assert not arcs.agrees(reference * (1 + sign * 0.00101), reference)


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_past_the_floor(sign):
    reference = 10 * PS
    assert arcs.agrees(reference + sign * 0.0499 * PS, reference)
    assert not arcs.agrees(reference + sign * 0.0501 * PS, reference)


def test_charge_has_no_floor():
    assert not arcs.agrees(1.0011e-15, 1e-15, floor=0.0)
    assert arcs.agrees(1.0009e-15, 1e-15, floor=0.0)


def test_sample_holds_the_corners_and_centre():
    assert arcs.sample_indices(15, 14) == [(0, 0), (0, 13), (7, 7), (14, 0), (14, 13)]
    assert arcs.sample_indices(1, 1) == [(0, 0)]


@pytest.mark.parametrize("count, jobs, size", [(450, 2, 64), (40, 2, 10), (10, 8, 8)])
def test_deck_size_stays_within_its_bounds(count, jobs, size):
    assert arcs.deck_size(count, jobs) == size


# ------------------------------------------------------------------------------
# In ngspice
# ------------------------------------------------------------------------------

def small_pin(tmp_path, conventions):
    pool = Pool(tmp_path, conventions["paths"]["spiceinit"], jobs=2)
    data = arcs.characterise_pin(pool, conventions, "tt", "sg13g2_inv_1", "A",
                                 [30 * PS, 300 * PS], [2 * FF, 40 * FF])
    return pool, data


def test_a_deck_of_many_points_equals_one_point_a_deck(tmp_path, kit_conventions):
    """Points that follow one another in a deck, changed by alter with no reset, give
    what each gives alone in its own deck."""
    cell = get_cell("sg13g2_inv_1")
    pool = Pool(tmp_path, kit_conventions["paths"]["spiceinit"], jobs=1)
    points = arcs.make_points(cell, "A", [30 * PS, 300 * PS], [2 * FF, 40 * FF])
    together = arcs.run_points(pool, kit_conventions, "tt", cell, "A", points, "together")
    for point, wave in zip(points, together):
        alone = arcs.run_points(pool, kit_conventions, "tt", cell, "A", [point], "alone")[0]
        assert np.array_equal(alone["time"], wave["time"])
        assert np.array_equal(alone["v(y)"], wave["v(y)"])


def test_sample_at_a_fine_step_agrees_with_the_tables(tmp_path, kit_conventions):
    pool, data = small_pin(tmp_path, kit_conventions)
    count, worst = arcs.sample_check(pool, kit_conventions, "tt", data)
    assert count == 8 and worst <= 1.0


def test_sample_finds_a_table_entry_moved_past_its_bound(tmp_path, kit_conventions):
    pool, data = small_pin(tmp_path, kit_conventions)
    table = data["states"][0]["fall"]
    table["delay"][1][1] *= 1.003
    with pytest.raises(CharacterisationError, match="fall delay at slew 3e-10 s"):
        arcs.sample_check(pool, kit_conventions, "tt", data)


def test_sample_finds_a_charge_to_the_end_moved_past_its_bound(tmp_path, kit_conventions):
    pool, data = small_pin(tmp_path, kit_conventions)
    entry = data["states"][0]["rise"]["ccs"][0][1]
    entry["charge_to_end"] *= 1.0011
    with pytest.raises(CharacterisationError, match="rise CCS charge at slew"):
        arcs.sample_check(pool, kit_conventions, "tt", data)
