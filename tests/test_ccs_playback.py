# ==============================================================================
# test_ccs_playback.py    CCS vectors played back into RC loads
# ==============================================================================

import copy
from pathlib import Path

import numpy as np
import pytest

import synthetic
from synthetic import CASES
from tandem_wave import measure, spice, table
from tandem_wave.ibis import iv, points
from tandem_wave.liberty.arcs import thresholds
from tandem_wave.playback import ccs
from tandem_wave.playback.ccs import CcsError, CcsMiss

SPICEINIT = CASES / "plain.spiceinit"
VDD       = 1.2
PS        = 1e-12
NS        = 1e-9
FF        = 1e-15
UA        = 1e-6
LIMIT     = ccs.ROW_VOLTS * VDD


# ------------------------------------------------------------------------------
# Made-up vectors
# ------------------------------------------------------------------------------

MADE_SLEWS = [30 * PS, 90 * PS, 270 * PS]
MADE_LOADS = [2 * FF, 12 * FF, 50 * FF]
SPAN       = [0.0, 0.06, 0.17, 0.32, 0.52, 0.76, 1.0]
SHAPE      = [0.02, 0.35, 1.0, 0.7, 0.4, 0.12, 0.01]


def made_length(i, j):
    return 40 * PS + 4e3 * MADE_LOADS[j] + 0.8 * MADE_SLEWS[i]


def made_vectors(rising, shape=SHAPE):
    """Vectors whose length grows with slew and load, each carrying C times VDD."""
    vectors = ccs.Vectors(list(MADE_SLEWS), list(MADE_LOADS), {}, {}, {})
    sense = 1.0 if rising else -1.0
    for i, slew in enumerate(MADE_SLEWS):
        for j, load in enumerate(MADE_LOADS):
            reference = 100 * PS + slew / 2
            time = reference - 0.3 * slew + made_length(i, j) * np.array(SPAN)
            current = np.array(shape) * load * VDD / np.trapezoid(shape, time)
            vectors.reference[(i, j)] = reference
            vectors.time[(i, j)] = time
            vectors.current[(i, j)] = sense * current
    return vectors


def rails(rising):
    return (0.0, VDD) if rising else (VDD, 0.0)


def slices_of(paths, rows, rising):
    v_start, v_final = rails(rising)
    volts, currents, valid = ccs.samples(paths, rows, v_start, v_final)
    axis = ccs.voltage_axis(VDD)
    return np.array([ccs.slice_curve(axis, volts[row], currents[row], valid[row], v_final,
                                     rising) for row in range(rows.size)])


def index_surface(vectors, index, rows, rising):
    """One slew index's I-V slices on given rows."""
    v_start, _ = rails(rising)
    return slices_of(ccs.trajectories(vectors, index, v_start), rows, rising)


def straight_path(swing, load=1 * FF, length=100 * PS):
    current = swing * load / length
    return ccs.Trajectory(np.array([0.0, length]), np.array([current, current]),
                          np.array([0.0, swing]), load)


def largest_move(paths, rows):
    moves = []
    for path in paths:
        voltage, _ = path.at(np.clip(rows, path.time[0], path.time[-1]))
        moves.append(np.abs(np.diff(voltage)).max())
    return max(moves)


# ------------------------------------------------------------------------------
# Trajectories
# ------------------------------------------------------------------------------

# current 10, 40, 20, 0 uA at 1.0, 1.5, 2.5, 3.0 ns into 50 fF, reference at 0.5 ns
HAND_MOMENTS = np.array([0.5, 0.75, 1.1, 1.5, 2.25, 2.5]) * NS
HAND_VOLTS   = np.array([0.0, 0.0875, 0.328, 0.6, 0.925, 0.95])
HAND_AMPS    = np.array([10.0, 25.0, 38.0, 30.0, 10.0, 0.0]) * UA


@pytest.mark.parametrize("rising", [True, False])
def test_trajectory_is_exact_for_a_current_linear_between_samples(rising):
    sense = 1.0 if rising else -1.0
    vectors = ccs.Vectors([50 * PS], [50 * FF], {(0, 0): 0.5 * NS},
                          {(0, 0): np.array([1.0, 1.5, 2.5, 3.0]) * NS},
                          {(0, 0): sense * np.array([10.0, 40.0, 20.0, 0.0]) * UA})
    v_start, _ = rails(rising)
    path, = ccs.trajectories(vectors, 0, v_start)
    voltage, current = path.at(HAND_MOMENTS)
    assert voltage == pytest.approx(v_start + sense * HAND_VOLTS, rel=1e-12, abs=1e-12)
    assert current == pytest.approx(sense * HAND_AMPS, rel=1e-12, abs=1e-18)


# ------------------------------------------------------------------------------
# I-V slices and samples
# ------------------------------------------------------------------------------

SLICE_AXIS = np.array([-0.2, 0.1, 0.3, 0.9, 1.05, 1.2, 1.3])


# Samples at 0.1, 0.5, 0.9 V and the final rail's zero at 1.2 V hold 30, 20, 10 and 0 uA.
# The first three lie on one straight line, so the monotone cubic (PCHIP) is that line
# from 0.1 to 0.9 V (25 uA at 0.3 V). Between 0.9 and 1.2 V the chord slopes are -25 and
# -33.33 uA/V; PCHIP's slope at 0.9 V is the weighted harmonic mean (w1 = 2 h2 + h1 = 1.0,
# w2 = h2 + 2 h1 = 1.1): 2.1 / (1.0 / -25 + 1.1 / -33.33) = -28.767 uA/V, and at 1.2 V the
# end formula ((2 h2 + h1) d2 - h2 d1) / (h1 + h2) = -36.905 uA/V. The Hermite cubic at the
# middle of that interval, 1.05 V, is (10 + 0) / 2 + 0.3 (-28.767 + 36.905) / 8 = 5.305 uA,
# above the straight line's 5 uA where the curve bows toward the rail.
SLICE_BOW = 5.0 + 0.3 * (-2.1 / (1.0 / 25 + 1.1 / (10 / 0.3)) + (1.0 * 10 / 0.3 - 0.3 * 25)
                         / 0.7) / 8


def test_slice_is_zero_past_the_final_rail_and_held_toward_the_start_rising():
    volts = np.array([0.1, 0.5, 0.9, 1.25, 0.7])
    currents = np.array([30.0, 20.0, 10.0, 5.0, 99.0]) * UA
    valid = np.array([True, True, True, True, False])
    curve = ccs.slice_curve(SLICE_AXIS, volts, currents, valid, VDD, True)
    expected = np.array([30.0, 30.0, 25.0, 10.0, SLICE_BOW, 0.0, 0.0]) * UA
    assert SLICE_BOW == pytest.approx(5.305, abs=1e-3)
    assert curve == pytest.approx(expected, rel=1e-9, abs=0)


def test_slice_is_zero_past_the_final_rail_and_held_toward_the_start_falling():
    volts = np.array([1.1, 0.7, 0.3, -0.05, 0.5])
    currents = np.array([-30.0, -20.0, -10.0, -5.0, -99.0]) * UA
    valid = np.array([True, True, True, True, False])
    axis = np.array([1.4, 1.1, 0.9, 0.3, 0.15, 0.0, -0.1])
    curve = ccs.slice_curve(axis, volts, currents, valid, 0.0, False)
    expected = -np.array([30.0, 30.0, 25.0, 10.0, SLICE_BOW, 0.0, 0.0]) * UA
    assert curve == pytest.approx(expected, rel=1e-9, abs=0)


def test_slice_never_leaves_the_span_of_its_two_neighbours():
    volts = np.array([0.05, 0.2, 0.25, 0.7, 1.0, 1.1])
    currents = np.array([60.0, 90.0, 91.0, 70.0, 30.0, 12.0]) * UA
    axis = ccs.voltage_axis(VDD)
    curve = ccs.slice_curve(axis, volts, currents, np.ones(6, bool), VDD, True)
    points, values = np.append(volts, VDD), np.append(currents, 0.0)
    for k in range(points.size - 1):
        inside = (axis >= points[k]) & (axis <= points[k + 1])
        assert curve[inside].min() >= min(values[k], values[k + 1]) - 1e-18
        assert curve[inside].max() <= max(values[k], values[k + 1]) + 1e-18


def test_slice_merges_samples_at_one_voltage_to_their_mean():
    # 20 and 40 uA at 0.4 V merge to 30 uA, on one line with 15 uA at 0.8 V and the
    # rail's zero at 1.2 V, so 0.6 V lies on that line at 22.5 uA
    volts = np.array([0.4, 0.4, 0.8])
    currents = np.array([20.0, 40.0, 15.0]) * UA
    axis = np.array([0.2, 0.4, 0.6])
    curve = ccs.slice_curve(axis, volts, currents, np.ones(3, bool), VDD, True)
    assert curve == pytest.approx(np.array([30.0, 30.0, 22.5]) * UA, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_samples_before_inside_and_after_a_vector(rising):
    sense = 1.0 if rising else -1.0
    v_start, v_final = rails(rising)
    key_time = {(0, 0): np.array([-10.0, 0.0, 20.0]) * PS,
                (0, 1): np.array([5.0, 15.0, 40.0]) * PS}
    key_current = {(0, 0): sense * np.array([50.0, 80.0, 10.0]) * UA,
                   (0, 1): sense * np.array([60.0, 90.0, 20.0]) * UA}
    vectors = ccs.Vectors([50 * PS], [20 * FF, 60 * FF], {(0, 0): 0.0, (0, 1): 0.0},
                          key_time, key_current)
    paths = ccs.trajectories(vectors, 0, v_start)
    rows = np.array([-20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, 50.0]) * PS
    volts, currents, valid = ccs.samples(paths, rows, v_start, v_final)

    # first load before its vector, on its samples, then gone after 20 ps
    assert (volts[0, 0], currents[0, 0], valid[0, 0]) == (v_start, 0.0, True)
    inside = rows[1:5]
    voltage, current = paths[0].at(inside)
    assert volts[1:5, 0] == pytest.approx(voltage, rel=1e-12, abs=0)
    assert currents[1:5, 0] == pytest.approx(current, rel=1e-12, abs=0)
    assert valid[:5, 0].all() and not valid[5:, 0].any()

    # second load at the starting rail until 5 ps, gone after 40 ps
    assert np.all(volts[:3, 1] == v_start) and np.all(currents[:3, 1] == 0.0)
    voltage, current = paths[1].at(rows[3:7])
    assert volts[3:7, 1] == pytest.approx(voltage, rel=1e-12, abs=0)
    assert currents[3:7, 1] == pytest.approx(current, rel=1e-12, abs=0)
    assert currents[6, 1] == pytest.approx(sense * 20.0 * UA, rel=1e-12, abs=0)
    assert valid[:7, 1].all() and not valid[7, 1]


# ------------------------------------------------------------------------------
# Time rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_time_rows_keep_the_vector_times_and_bound_every_move(rising):
    vectors = made_vectors(rising)
    paths = ccs.trajectories(vectors, 1, rails(rising)[0])
    rows = ccs.time_rows(paths, VDD)
    for path in paths:
        assert np.isin(path.time, rows).all()
    assert largest_move(paths, rows) <= LIMIT * (1 + 1e-12)
    assert largest_move(paths, rows) > LIMIT / 2


@pytest.mark.parametrize("swing, count", [(0.999, 2), (1.001, 3), (5.5, 9)])
def test_time_rows_split_only_while_a_move_is_over_the_limit(swing, count):
    path = straight_path(swing * LIMIT)
    rows = ccs.time_rows([path], VDD)
    assert rows.size == count
    assert np.diff(rows) == pytest.approx(np.full(count - 1, path.time[-1] / (count - 1)),
                                          rel=1e-9, abs=0)


def test_time_rows_over_the_row_limit_fail(monkeypatch):
    path = straight_path(5.5 * LIMIT)
    monkeypatch.setattr(ccs, "MAX_ROWS", 9)
    assert ccs.time_rows([path], VDD).size == 9
    monkeypatch.setattr(ccs, "MAX_ROWS", 8)
    with pytest.raises(CcsError, match="more than 8 time rows"):
        ccs.time_rows([path], VDD)


def test_time_rows_past_the_last_halving_still_bound_every_move():
    # one interval moving just over 256 limits needs a ninth halving (513 rows)
    path = straight_path(256 * 1.01 * LIMIT)
    rows = ccs.time_rows([path], VDD)
    assert largest_move([path], rows) <= LIMIT * (1 + 1e-12)


# ------------------------------------------------------------------------------
# Surface over input slew
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slew", [MADE_SLEWS[0] * (1 - 1e-9), MADE_SLEWS[-1] * (1 + 1e-9)])
def test_surface_refuses_a_slew_outside_the_index(slew):
    with pytest.raises(CcsError, match="outside the index"):
        ccs.surface(made_vectors(True), slew, VDD, True)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("index", [0, 1, 2])
def test_surface_on_a_slew_index_is_that_index_alone(rising, index):
    vectors = made_vectors(rising)
    rows, axis, values = ccs.surface(vectors, MADE_SLEWS[index], VDD, rising)
    assert np.array_equal(axis, ccs.voltage_axis(VDD))
    np.testing.assert_allclose(values, index_surface(vectors, index, rows, rising),
                               rtol=1e-12, atol=0)
    assert np.abs(values).max() > 10 * UA


def crossing_time(path, share):
    moments = np.linspace(path.time[0], path.time[-1], 20001)
    voltage, _ = path.at(moments)
    return float(np.interp(share * VDD, voltage, moments))


def shifted_path(shift, load=10 * FF):
    """A bell of current that carries the load from 0 to VDD, moved in time by shift."""
    time = np.linspace(0.0, 200 * PS, 41) + shift
    current = np.exp(-(((time - shift - 80 * PS) / (25 * PS)) ** 2))
    current *= load * VDD / np.trapezoid(current, time)
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2
                                              * np.diff(time))])
    return ccs.Trajectory(time, current, charge / load, load)


@pytest.mark.parametrize("share", [0.25, 0.75])
def test_between_slews_moves_an_edge_instead_of_smearing_it(share):
    low, high = shifted_path(0.0), shifted_path(60 * PS)
    mixed, = ccs.between_slews([low], [high], share, 0.0, VDD)
    half = lambda path: crossing_time(path, 0.5)
    assert half(mixed) == pytest.approx(half(low) + share * 60 * PS, rel=0, abs=0.05 * PS)

    # the shape is that of either edge, only moved: one peak, not two
    assert mixed.current.max() == pytest.approx(low.current.max(), rel=1e-3, abs=0)
    assert mixed.voltage[-1] == pytest.approx(VDD, rel=1e-6, abs=0)


def bell_path(width, load=10 * FF):
    """A symmetric bell centred at 80 ps that carries the load from 0 to VDD."""
    time = np.linspace(0.0, 160 * PS, 161)
    current = np.exp(-(((time - 80 * PS) / width) ** 2))
    current *= load * VDD / np.trapezoid(current, time)
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2
                                              * np.diff(time))])
    return ccs.Trajectory(time, current, charge / load, load)


def test_between_slews_places_each_level_by_the_share_in_both_orders():
    # both bells cross half their swing at 80 ps; the mix crosses every level at the
    # share's mix of the two times, so its 20-80% time is the mix of theirs, as linear
    # interpolation of a slew table gives it, and its half crossing stays at 80 ps
    narrow, wide = bell_path(15 * PS), bell_path(30 * PS)
    rise = lambda path: crossing_time(path, 0.8) - crossing_time(path, 0.2)
    for first, second in ((narrow, wide), (wide, narrow)):
        mixed, = ccs.between_slews([first], [second], 0.25, 0.0, VDD)
        expected = 0.75 * rise(first) + 0.25 * rise(second)
        assert rise(mixed) == pytest.approx(expected, rel=2e-3, abs=0)
        assert crossing_time(mixed, 0.5) == pytest.approx(80 * PS, rel=0, abs=0.05 * PS)
        assert mixed.voltage[-1] == pytest.approx(VDD, rel=1e-3, abs=0)
        # the charge that the current carries is the swing that the voltage makes
        charge = np.trapezoid(mixed.current, mixed.time) / mixed.load
        assert charge == pytest.approx(mixed.voltage[-1] - mixed.voltage[0], rel=2e-3)


def dipping_path(dip, load=10 * FF):
    """A bell that first pulls the pin dip of the swing below its starting rail."""
    time = np.linspace(0.0, 160 * PS, 321)
    current = np.exp(-(((time - 80 * PS) / (20 * PS)) ** 2))
    current *= load * VDD / np.trapezoid(current, time)
    pull = np.exp(-(((time - 15 * PS) / (5 * PS)) ** 2))
    current -= pull * dip * load * VDD / np.trapezoid(pull, time)
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2
                                              * np.diff(time))])
    return ccs.Trajectory(time, current, charge / load, load)


def test_between_slews_mixes_the_dips_of_both_edges():
    shallow, deep = dipping_path(0.01), dipping_path(0.05)
    lowest = lambda path: path.at(np.linspace(path.time[0], path.time[-1], 20001))[0].min()
    for first, second in ((shallow, deep), (deep, shallow)):
        mixed, = ccs.between_slews([first], [second], 0.5, 0.0, VDD)
        expected = (lowest(first) + lowest(second)) / 2
        assert lowest(mixed) == pytest.approx(expected, rel=0.02)
        assert lowest(mixed) < 0


@pytest.mark.parametrize("rising", [True, False])
def test_surface_between_slew_indices_comes_from_the_mixed_trajectories(rising):
    vectors = made_vectors(rising)
    slew = (MADE_SLEWS[1] + MADE_SLEWS[2]) / 2
    rows, axis, values = ccs.surface(vectors, slew, VDD, rising)
    v_start, v_final = rails(rising)
    paths = ccs.between_slews(ccs.trajectories(vectors, 1, v_start),
                              ccs.trajectories(vectors, 2, v_start), 0.5, v_start, v_final)
    expected = slices_of(paths, rows, rising)
    np.testing.assert_allclose(values, expected, rtol=1e-12, atol=0)
    low = index_surface(vectors, 1, rows, rising)
    assert not np.allclose(values, low, rtol=0.05, atol=0)


def test_a_vector_that_never_crosses_half_its_swing_is_refused():
    short, full = straight_path(0.4 * VDD), straight_path(VDD)
    for low, high in ((short, full), (full, short)):
        with pytest.raises(CcsError, match="half its swing"):
            ccs.between_slews([low], [high], 0.5, 0.0, VDD)


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slew, load, key", [
    (50 * PS, ccs.Load(2 * FF), (0, 0)),
    (55 * PS, ccs.Load(2 * FF), (1, 0)),
    (30 * PS, ccs.Load(1 * FF, 500.0, 3 * FF), (0, 0)),
    (30 * PS, ccs.Load(2 * FF, 500.0, 4 * FF), (0, 1)),
])
def test_time_step_follows_the_nearest_grid_point(slew, load, key):
    step = ccs.step_for(made_vectors(True), slew, load)
    assert step == pytest.approx(made_length(*key) / ccs.STEPS_PER_EDGE, rel=1e-12, abs=0)


def test_time_step_is_clipped_to_the_largest_step():
    step = ccs.step_for(made_vectors(True), MADE_SLEWS[-1], ccs.Load(MADE_LOADS[-1]))
    assert made_length(2, 2) / ccs.STEPS_PER_EDGE > ccs.MAX_STEP
    assert step == ccs.MAX_STEP


# ------------------------------------------------------------------------------
# Playback measurements
# ------------------------------------------------------------------------------

LIBRARY_LIMITS = {"output": 50.0, "lower": 20.0, "upper": 80.0}


@pytest.mark.parametrize("rising", [True, False])
def test_playback_delay_and_slew_of_a_straight_edge(rising):
    time = np.linspace(-50 * PS, 250 * PS, 301)
    share = np.clip((time - 20 * PS) / (150 * PS), 0.0, 1.0)
    voltage = VDD * share if rising else VDD * (1 - share)
    delay, slew = ccs.delay_and_slew(time, voltage, *rails(rising), rising, LIBRARY_LIMITS)
    assert delay == pytest.approx(95 * PS, rel=1e-9, abs=0)
    assert slew == pytest.approx(90 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_playback_short_of_a_threshold_is_a_miss(rising):
    time = np.linspace(0.0, 200 * PS, 201)
    share = np.clip(time / (100 * PS), 0.0, 0.7)
    voltage = VDD * share if rising else VDD * (1 - share)
    with pytest.raises(CcsMiss, match="never crosses a threshold"):
        ccs.delay_and_slew(time, voltage, *rails(rising), rising, LIBRARY_LIMITS)


@pytest.mark.parametrize("rising, initial, final, first, last", [
    (True, 0.0, VDD, 0.1 * VDD, 0.9 * VDD), (False, VDD, 0.0, 0.7 * VDD, 0.3 * VDD),
    (True, 0.2, 0.8, 0.26, 0.74), (False, 0.8, 0.3, 0.65, 0.45)])
def test_slew_thresholds_follow_the_actual_swing_in_edge_order(rising, initial, final, first,
                                                              last):
    header = synthetic.header()
    header["slew_lower_threshold_pct_rise"] = 10.0
    header["slew_upper_threshold_pct_rise"] = 90.0
    header["slew_lower_threshold_pct_fall"] = 30.0
    header["slew_upper_threshold_pct_fall"] = 70.0
    corner = {"name": "tt", "vdd": VDD, "header": header}
    assert ccs.slew_levels(initial, final, corner, rising) == pytest.approx((first, last),
                                                                         rel=1e-12)


# ------------------------------------------------------------------------------
# table2D lookup in ngspice
# ------------------------------------------------------------------------------

TABLE_VOLTS  = np.array([-0.3, 0.2, 0.9, 1.5])
TABLE_TIMES  = np.array([0.1, 0.25, 0.6, 1.0, 1.7]) * NS
TABLE_VALUES = np.array([[1.0, 3.0, 7.0, 12.0],
                         [2.0, 5.0, 11.0, 19.0],
                         [4.0, 6.5, 13.0, 23.0],
                         [3.5, 8.0, 17.0, 29.0],
                         [6.0, 9.5, 20.0, 31.0]]) * 10 * UA
TABLE_START  = -0.05 * NS
TABLE_END    = 1.9 * NS

# probes as (clock in ns, pin voltage) in both padding rows, in the last interval of
# each axis, on one grid point and off the grid in both axes
PROBES = [(0.03, -0.1), (0.05, 0.4), (0.4, 0.05), (0.6, 0.9), (0.8, 1.3), (1.4, 0.5),
          (1.5, 1.4), (1.85, 0.7)]

PROBE_DECK = """\
* ccs table2D probe: pin forced by a PWL source, clock as the playback deck
* ==============================================================================
* ccs_probe.sp    table2D surface at probe points
* ==============================================================================

* ---- tight reltol, because at the default the table2D current is accepted one
* ---- Newton step behind its inputs
.option reltol=1e-7

* ---- clock in ns, pin voltage and the surface current through a sense source
VCLOCK clock 0 pwl(0 {clock_start} {tmax} {clock_end})
VPIN pin 0 pwl({pin})
VSENSE sense pin 0
ADRIVE %v(pin) %v(clock) %id(0 sense) surface
.model surface table2D (offset=0.0 gain=1.0 order=2 file="probe.table")

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {tmax} 0 10p
wrdata probe.dat v(pin) v(clock) i(vsense)
echo "deck complete"
.endc
.end
"""


def test_table2d_current_is_the_bilinear_lookup_of_the_written_table(tmp_path):
    ccs.write_table(tmp_path / "probe.table", TABLE_TIMES, TABLE_VOLTS, TABLE_VALUES,
                    TABLE_START, TABLE_END)

    # pin breakpoints fall on the probes, so ngspice places a time point on each
    offset = -TABLE_START
    tmax = TABLE_END + offset - 0.01 * NS
    points = [(0.0, 0.0)] + [(clock * NS + offset, volt) for clock, volt in PROBES]
    points.append((tmax, 0.0))
    pin = " ".join(f"{spice.spice_number(t)} {spice.spice_number(v)}" for t, v in points)
    text = PROBE_DECK.format(clock_start=spice.spice_number(-offset / NS),
                             tmax=spice.spice_number(tmax),
                             clock_end=spice.spice_number((tmax - offset) / NS), pin=pin)
    log = spice.run_deck(text, "ccs_probe", tmp_path, SPICEINIT)
    assert "deck complete" in log
    wave = spice.read_wrdata(tmp_path / "probe.dat")

    # the written table holds a zero row at each end of the time axis
    times = np.concatenate([[TABLE_START], TABLE_TIMES, [TABLE_END]])
    values = np.vstack([np.zeros(TABLE_VOLTS.size), TABLE_VALUES,
                        np.zeros(TABLE_VOLTS.size)])
    for clock, volt in PROBES:
        k = int(np.argmin(np.abs(wave["time"] - (clock * NS + offset))))
        assert wave["v(pin)"][k] == pytest.approx(volt, rel=1e-6, abs=1e-9)
        assert wave["v(clock)"][k] == pytest.approx(clock, rel=1e-6, abs=1e-9)
        expected = table.bilinear(times, TABLE_VOLTS, values, clock * NS, volt)
        assert wave["i(vsense)"][k] == pytest.approx(expected, rel=3e-6, abs=0), \
            f"probe at {clock} ns, {volt} V"


# ------------------------------------------------------------------------------
# Linear driver as a second simulation
# ------------------------------------------------------------------------------

# an ideal ramp behind 2 kohm drives a current that is exactly a function of pin
# voltage and time, so its own vectors must play back into any load
DRIVER_R     = 2e3
DRIVER_T0    = 20 * PS
GRID_LOADS   = [1 * FF, 5 * FF, 20 * FF, 60 * FF, 150 * FF]
GRID_SLEWS   = [96.6 * PS, 135.3 * PS]       # neighbours on the library's slew index
BETWEEN_SLEW = 115 * PS
PI_LOAD      = ccs.Load(12 * FF, 800.0, 45 * FF)
CORNER       = {"name": "tt", "vdd": VDD, "header": synthetic.header()}


def driver_ramp(slew):
    header = CORNER["header"]
    return measure.full_ramp(slew, (header["slew_lower_threshold_pct_rise"] / 100,
                                    header["slew_upper_threshold_pct_rise"] / 100),
                             header["slew_derate_from_library"])


def driver_reference(slew):
    return DRIVER_T0 + driver_ramp(slew) * CORNER["header"]["input_threshold_pct_rise"] / 100


def driver_deck(slew, rising, loads, pi_load):
    v_start, v_final = rails(rising)
    sn = spice.spice_number
    rule = "* " + "=" * 78
    lines = ["* ccs linear driver: ideal ramp through a resistor into lumped and pi loads",
             rule, "* ccs_linear.sp    straight ramp behind a resistor", rule, "",
             ".option reltol=1e-5", "",
             "* ---- straight input ramp",
             f"VIN in 0 pwl(0 {sn(v_start)} {sn(DRIVER_T0)} {sn(v_start)} "
             f"{sn(DRIVER_T0 + driver_ramp(slew))} {sn(v_final)})", "",
             "* ---- lumped loads behind their sense sources"]
    saves = []
    for k, load in enumerate(loads):
        lines += [f"RDRIVE{k} in pin{k} {sn(DRIVER_R)}", f"VSENSE{k} pin{k} load{k} 0",
                  f"CLOAD{k} load{k} 0 {sn(load)}"]
        saves += [f"v(pin{k})", f"i(vsense{k})"]
    if pi_load is not None:
        lines += ["", "* ---- pi load", f"RDRIVEPI in near {sn(DRIVER_R)}",
                  f"CNEAR near 0 {sn(pi_load.c1)}", f"RPI near far {sn(pi_load.r)}",
                  f"CFAR far 0 {sn(pi_load.c2)}"]
        saves.append("v(near)")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 0.1p 4n 0 0.25p", "wrdata linear.dat " + " ".join(saves),
              'echo "deck complete"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_driver(slew, rising, loads, pi_load, folder):
    log = spice.run_deck(driver_deck(slew, rising, loads, pi_load), "ccs_linear", folder,
                         SPICEINIT)
    assert "deck complete" in log
    return spice.read_wrdata(Path(folder) / "linear.dat")


def direct_delay_and_slew(wave, node, slew, rising):
    limits = thresholds(CORNER["header"], rising)
    return measure.delay_and_slew(wave["time"], wave[f"v({node})"], driver_reference(slew),
                                  0.0, VDD, rising, limits["output"], limits["lower"],
                                  limits["upper"])


def add_vectors(vectors, i, slew, wave, v_start, v_final):
    """Vectors of every load of a driver deck's wave at slew index i."""
    for j, load in enumerate(vectors.loads):
        vector = measure.ccs_vector(wave["time"], wave[f"i(vsense{j})"], wave[f"v(pin{j})"],
                                    v_start, v_final, load)
        vectors.reference[(i, j)] = driver_reference(slew)
        vectors.time[(i, j)] = vector["time"]
        vectors.current[(i, j)] = vector["current"]


@pytest.fixture(scope="module")
def linear_runs(tmp_path_factory):
    """Vectors of both edges of the linear driver on its grid, and its own delays and
    slews, keyed by edge."""
    folder = tmp_path_factory.mktemp("linear_driver")
    runs = {}
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        v_start, v_final = rails(rising)
        vectors = ccs.Vectors(list(GRID_SLEWS), list(GRID_LOADS), {}, {}, {})
        heaviest, pi_direct = {}, {}
        for i, slew in enumerate(GRID_SLEWS):
            wave = run_driver(slew, rising, GRID_LOADS, PI_LOAD, folder / f"{edge}{i}")
            add_vectors(vectors, i, slew, wave, v_start, v_final)
            heaviest[i] = direct_delay_and_slew(wave, f"pin{len(GRID_LOADS) - 1}", slew,
                                                rising)
            pi_direct[i] = direct_delay_and_slew(wave, "near", slew, rising)
        wave = run_driver(BETWEEN_SLEW, rising, [], PI_LOAD, folder / f"{edge}_between")
        between = direct_delay_and_slew(wave, "near", BETWEEN_SLEW, rising)
        runs[edge] = {"vectors": vectors, "heaviest": heaviest, "pi": pi_direct,
                      "between": between}
    return runs


def one_edge(runs, rising):
    """One edge of a driver's runs, with the vectors of both."""
    edges = {edge: run["vectors"] for edge, run in runs.items()}
    return dict(runs["rise" if rising else "fall"], rising=rising, edges=edges)


@pytest.fixture(params=[True, False], ids=["rise", "fall"])
def linear_driver(request, linear_runs):
    return one_edge(linear_runs, request.param)


@pytest.mark.parametrize("index", [0, 1])
def test_playback_on_the_heaviest_grid_load_repeats_its_own_edge(linear_driver, index,
                                                                 tmp_path):
    delay, slew = ccs.measure_case(linear_driver["edges"], GRID_SLEWS[index],
                                   ccs.Load(GRID_LOADS[-1]), CORNER, linear_driver["rising"],
                                   tmp_path, SPICEINIT, "ccs_heaviest")
    own_delay, own_slew = linear_driver["heaviest"][index]
    assert delay == pytest.approx(own_delay, rel=0.01, abs=0)
    assert slew == pytest.approx(own_slew, rel=0.01, abs=0)


@pytest.mark.parametrize("index", [0, 1])
def test_playback_into_a_pi_load_matches_the_linear_driver(linear_driver, index, tmp_path):
    delay, slew = ccs.measure_case(linear_driver["edges"], GRID_SLEWS[index], PI_LOAD,
                                   CORNER, linear_driver["rising"], tmp_path, SPICEINIT,
                                   "ccs_pi")
    direct_delay, direct_slew = linear_driver["pi"][index]
    assert delay == pytest.approx(direct_delay, rel=0.02, abs=0)
    assert slew == pytest.approx(direct_slew, rel=0.02, abs=0)


def test_playback_between_slew_indices_matches_the_linear_driver(linear_driver, tmp_path):
    delay, slew = ccs.measure_case(linear_driver["edges"], BETWEEN_SLEW, PI_LOAD, CORNER,
                                   linear_driver["rising"], tmp_path, SPICEINIT,
                                   "ccs_between")
    direct_delay, direct_slew = linear_driver["between"]
    assert delay == pytest.approx(direct_delay, rel=0.02, abs=0)
    assert slew == pytest.approx(direct_slew, rel=0.02, abs=0)


def test_a_prepared_surface_plays_into_several_loads(linear_driver, tmp_path):
    slew, rising = GRID_SLEWS[0], linear_driver["rising"]
    vectors = linear_driver["vectors"]
    prepared = ccs.prepare(linear_driver["edges"], slew, CORNER, rising, tmp_path / "surface",
                           "ccs_shared")
    for k, load in enumerate([ccs.Load(GRID_LOADS[-1]), PI_LOAD]):
        shared = ccs.measure_prepared(prepared, vectors, slew, load, CORNER, rising,
                                      tmp_path / f"shared{k}", SPICEINIT, f"ccs_shared{k}")
        alone = ccs.measure_case(linear_driver["edges"], slew, load, CORNER, rising,
                                 tmp_path / f"alone{k}",
                                 SPICEINIT, f"ccs_alone{k}")
        assert shared == pytest.approx(alone, rel=1e-9, abs=0)


def test_starved_vectors_never_cross_and_are_a_miss(linear_driver, tmp_path):
    starved = copy.deepcopy(linear_driver["edges"])
    for vectors in starved.values():
        for key in vectors.current:
            vectors.current[key] = vectors.current[key] / 1000
    with pytest.raises(CcsMiss, match="of the swing"):
        ccs.measure_case(starved, GRID_SLEWS[0], ccs.Load(GRID_LOADS[2]), CORNER,
                         linear_driver["rising"], tmp_path, SPICEINIT, "ccs_starved")


def test_a_load_far_past_the_heaviest_never_crosses_and_is_a_miss(linear_driver, tmp_path):
    # a load 100 times the heaviest behind the driver's 2 kohm needs about 48 ns (ln 5
    # time constants) to pass its last slew threshold, past the playback's 40 ns window
    with pytest.raises(CcsMiss, match="never passed its last slew threshold"):
        ccs.measure_case(linear_driver["edges"], GRID_SLEWS[0],
                         ccs.Load(100 * GRID_LOADS[-1]), CORNER, linear_driver["rising"],
                         tmp_path, SPICEINIT, "ccs_heavy")


# ------------------------------------------------------------------------------
# The pin's own capacitance
# ------------------------------------------------------------------------------

# A saturating driver: a current that grows with the input ramp and falls only within
# a few tenths of a volt of the final rail, like a CMOS output stage, charging its own
# capacitance at the pin beside the load behind the sense source
SAT_CURRENT  = 40 * UA
SAT_KNEE     = 0.12                    # V
OWN_CAP      = 10 * FF
SAT_LOADS    = [1 * FF, 20 * FF, 60 * FF, 150 * FF]
LIGHT_LOAD   = ccs.Load(2.7 * FF)      # a third of the way, in log, into 1 to 20 fF


def saturating_deck(slew, rising, loads, pi_load):
    v_start, v_final = rails(rising)
    sn = spice.spice_number
    rule = "* " + "=" * 78
    strength = "v(in)/{vdd}".format(vdd=sn(VDD)) if rising else \
        "(1-v(in)/{vdd})".format(vdd=sn(VDD))
    lines = ["* ccs saturating driver: ramp-driven current source and its own capacitance",
             rule, "* ccs_saturating.sp    saturated stage into lumped and pi loads", rule,
             "", ".option reltol=1e-5", "",
             "* ---- straight input ramp",
             f"VIN in 0 pwl(0 {sn(v_start)} {sn(DRIVER_T0)} {sn(v_start)} "
             f"{sn(DRIVER_T0 + driver_ramp(slew))} {sn(v_final)})", ""]
    nodes, saves = [], []

    def driver(pin):
        room = f"({sn(VDD)}-v({pin}))" if rising else f"v({pin})"
        sign = "" if rising else "-"
        return [f"BDRV_{pin} 0 {pin} I={sign}{sn(SAT_CURRENT)}*{strength}"
                f"*(1-exp(-max({room},0)/{sn(SAT_KNEE)}))",
                f"COWN_{pin} {pin} 0 {sn(OWN_CAP)}"]

    lines.append("* ---- lumped loads behind their sense sources")
    for k, load in enumerate(loads):
        lines += driver(f"pin{k}") + [f"VSENSE{k} pin{k} load{k} 0",
                                      f"CLOAD{k} load{k} 0 {sn(load.c1)}"]
        nodes += [f"pin{k}", f"load{k}"]
        saves += [f"v(pin{k})", f"i(vsense{k})"]
    if pi_load is not None:
        lines += ["", "* ---- pi load"] + driver("near") + [
            f"CNEAR near 0 {sn(pi_load.c1)}", f"RPI near far {sn(pi_load.r)}",
            f"CFAR far 0 {sn(pi_load.c2)}"]
        nodes += ["near", "far"]
        saves.append("v(near)")
    lines += ["", ".ic " + " ".join(f"v({node})={sn(v_start)}" for node in nodes), "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 0.1p 10n 0 0.25p uic", "wrdata saturating.dat " + " ".join(saves),
              'echo "deck complete"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_saturating(slew, rising, loads, pi_load, folder):
    log = spice.run_deck(saturating_deck(slew, rising, loads, pi_load), "ccs_saturating",
                         folder, SPICEINIT)
    assert "deck complete" in log
    return spice.read_wrdata(Path(folder) / "saturating.dat")


@pytest.fixture(scope="module")
def saturating_runs(tmp_path_factory):
    """Vectors of both edges of the saturating driver on the linear driver's grid, and its
    own delays and slews into a light load and the pi load at the first slew index."""
    folder = tmp_path_factory.mktemp("saturating_driver")
    runs = {}
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        v_start, v_final = rails(rising)
        vectors = ccs.Vectors(list(GRID_SLEWS), list(SAT_LOADS), {}, {}, {})
        for i, slew in enumerate(GRID_SLEWS):
            wave = run_saturating(slew, rising, [ccs.Load(c) for c in SAT_LOADS], None,
                                  folder / f"{edge}{i}")
            add_vectors(vectors, i, slew, wave, v_start, v_final)
        wave = run_saturating(GRID_SLEWS[0], rising, [LIGHT_LOAD], PI_LOAD,
                              folder / f"{edge}_direct")
        runs[edge] = {"vectors": vectors,
                      "light": direct_delay_and_slew(wave, "pin0", GRID_SLEWS[0], rising),
                      "pi": direct_delay_and_slew(wave, "near", GRID_SLEWS[0], rising)}
    return runs


@pytest.fixture(params=[True, False], ids=["rise", "fall"])
def saturating_driver(request, saturating_runs):
    return one_edge(saturating_runs, request.param)


def test_own_capacitance_of_the_saturating_driver_is_its_capacitor(saturating_driver):
    v_start, v_final = rails(saturating_driver["rising"])
    own = ccs.own_capacitance(saturating_driver["vectors"], v_start, v_final)
    assert own == pytest.approx(OWN_CAP, rel=0.01, abs=0)


def test_the_linear_driver_shows_no_saturated_stage(linear_driver):
    # a resistor's current falls as the pin moves, so the window's halves disagree
    v_start, v_final = rails(linear_driver["rising"])
    assert ccs.own_capacitance(linear_driver["vectors"], v_start, v_final) == 0.0


@pytest.mark.parametrize("case", ["light", "pi"])
def test_playback_with_the_own_capacitance_matches_the_saturating_driver(saturating_driver,
                                                                        case, tmp_path):
    # delay within 1%, slew within the unseen-points bound of 5%: the light load's slew
    # misses by about 2.4% from the straight-line shares between 1 and 20 fF
    load = LIGHT_LOAD if case == "light" else PI_LOAD
    delay, slew = ccs.measure_case(saturating_driver["edges"], GRID_SLEWS[0], load, CORNER,
                                   saturating_driver["rising"], tmp_path, SPICEINIT,
                                   f"ccs_saturating_{case}")
    direct_delay, direct_slew = saturating_driver[case]
    assert delay == pytest.approx(direct_delay, rel=0.01, abs=0)
    assert slew == pytest.approx(direct_slew, rel=0.05, abs=0)


@pytest.mark.parametrize("scale", [0.0, 2.0])
def test_playback_without_the_right_own_capacitance_misses_the_light_load(saturating_driver,
                                                                          monkeypatch, scale,
                                                                          tmp_path):
    # with none at all or twice the value, the light loads' currents no longer lie on the
    # heavy loads' static curve, so no static curve is found and the case is a miss (the
    # delay was 7.6% slow with none and 3.8% to 4.2% fast with twice the value, before the
    # rows held the static curve)
    found = ccs.own_capacitance
    monkeypatch.setattr(ccs, "own_capacitance", lambda *args: scale * found(*args))
    with pytest.raises(CcsMiss, match="never agree on one static I-V curve"):
        ccs.measure_case(saturating_driver["edges"], GRID_SLEWS[0], LIGHT_LOAD, CORNER,
                         saturating_driver["rising"], tmp_path, SPICEINIT,
                         "ccs_saturating_wrong")


def with_shares(monkeypatch, whole, halves):
    """own_capacitance on made-up vectors whose window gives the whole value and the two
    halves' values, in fF."""
    def share(paths, sampled, low, high):
        if (low, high) == ccs.OWN_WINDOW:
            return whole * FF
        return halves[0] * FF if low == ccs.OWN_WINDOW[0] else halves[1] * FF

    monkeypatch.setattr(ccs, "share_of_light", share)
    monkeypatch.setattr(ccs, "check_swing", lambda paths, v_start, v_final: None)
    return ccs.own_capacitance(made_vectors(True), 0.0, VDD)


@pytest.mark.parametrize("whole, halves, steady", [
    (12.0, (10.0, 14.9), True), (12.0, (14.9, 10.0), True), (12.0, (10.0, 15.1), False),
    (12.0, (15.1, 10.0), False), (12.0, (10.0, -12.0), False), (12.0, (-12.0, 10.0), False),
    (-1.0, (10.0, 12.0), False)])
def test_own_capacitance_needs_both_halves_of_the_window_to_agree(monkeypatch, whole, halves,
                                                                  steady):
    own = with_shares(monkeypatch, whole, halves)
    assert own == (whole * FF if steady else 0.0)


@pytest.mark.parametrize("whole, halves", [(12.0, (10.0, np.nan)), (np.nan, (10.0, 11.0)),
                                           (12.0, (np.inf, 11.0))])
def test_own_capacitance_that_cannot_be_computed_fails(monkeypatch, whole, halves):
    with pytest.raises(CcsError, match="no readable own capacitance"):
        with_shares(monkeypatch, whole, halves)


def test_own_capacitance_from_a_lightest_load_that_never_moves_fails():
    vectors = made_vectors(True)
    path = ccs.trajectories(vectors, 0, 0.0)
    still = ccs.Trajectory(path[0].time, path[0].current * 0.0, path[0].voltage * 0.0,
                           path[0].load)
    with pytest.raises(CcsError, match="never passes"):
        ccs.share_of_light([still] + path[1:], ccs.swing_samples(still, 0.0, VDD), 0.05, 0.3)


# ------------------------------------------------------------------------------
# Vectors from a Liberty file
# ------------------------------------------------------------------------------

SMALL_LIBRARY = CASES / "ccs_small.lib"

# values as written, by (slew, load) index, in ns and uA
SMALL_RISE = {(0, 0): (0.03, [0.031, 0.04, 0.055], [1.5, 120, 4]),
              (0, 1): (0.03, [0.032, 0.06, 0.11], [2, 150, 6]),
              (1, 0): (0.07, [0.062, 0.09, 0.12], [-3, 90, 5]),
              (1, 1): (0.07, [0.065, 0.11, 0.2], [2.5, 110, 7])}
SMALL_FALL = {(0, 0): (0.03, [0.03, 0.038, 0.05], [-2, -140, -5]),
              (0, 1): (0.03, [0.031, 0.055, 0.1], [-2.5, -170, -6]),
              (1, 0): (0.07, [0.06, 0.085, 0.115], [3, -100, -4]),
              (1, 1): (0.07, [0.064, 0.105, 0.19], [-3, -130, -8])}


def assert_same_vectors(vectors, slews, loads, hand):
    assert vectors.slews == pytest.approx(slews, rel=1e-12, abs=0)
    assert vectors.loads == pytest.approx(loads, rel=1e-12, abs=0)
    assert sorted(vectors.time) == sorted(hand)
    for key, (reference, time, current) in hand.items():
        assert vectors.reference[key] == pytest.approx(reference, rel=1e-12, abs=0)
        assert vectors.time[key] == pytest.approx(np.array(time), rel=1e-12, abs=0)
        assert vectors.current[key] == pytest.approx(np.array(current), rel=1e-12, abs=0)


@pytest.mark.parametrize("edge, written", [("rise", SMALL_RISE), ("fall", SMALL_FALL)])
def test_library_vectors_read_back_in_si_units(edge, written):
    vectors = ccs.read_vectors(SMALL_LIBRARY, "sg13g2_inv_1", "A", edge)
    hand = {key: (reference * NS, np.array(time) * NS, np.array(current) * UA)
            for key, (reference, time, current) in written.items()}
    assert_same_vectors(vectors, [0.02 * NS, 0.1 * NS], [1 * FF, 10 * FF], hand)


@pytest.mark.parametrize("name, cell, pin, when, message", [
    ("ccs_absent.lib", "sg13g2_inv_1", "A", "", "library .*ccs_absent.lib not found"),
    ("ccs_small.lib", "sg13g2_inv_1", "B", "", "no timing group from B"),
    ("ccs_small.lib", "sg13g2_inv_1", "A", "B", "no timing group from A when B"),
    ("ccs_small.lib", "sg13g2_nand2_1", "A", "", "no cell sg13g2_nand2_1"),
    ("ccs_text_value.lib", "sg13g2_inv_1", "A", "", "output_current_rise cannot be read"),
    ("ccs_grid_hole.lib", "sg13g2_inv_1", "A", "",
     r"sg13g2_inv_1/A output_current_rise has no vector at 1 of the 2 by 2 points .*: "
     r"slew 1e-10 s with load 1e-14 F$"),
    ("ccs_repeated_vector.lib", "sg13g2_inv_1", "A", "", "vector"),
])
def test_library_missing_or_garbled_fails(name, cell, pin, when, message):
    with pytest.raises(CcsError, match=message) as raised:
        ccs.read_vectors(CASES / name, cell, pin, "rise", when)
    assert name in str(raised.value)


def small_with(tmp_path, *changes):
    """The small library with some of its lines rewritten, into tmp_path."""
    text = SMALL_LIBRARY.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "ccs_units.lib"
    path.write_text(text)
    return path


def test_library_units_are_the_library_own(tmp_path):
    # the same numbers in mA and ps stand for a thousand times the current and a
    # thousandth of the time of the uA and ns that the small library names
    path = small_with(tmp_path, ('current_unit : "1uA";', 'current_unit : "1mA";'),
                      ('time_unit : "1ns";', 'time_unit : "1ps";'))
    vectors = ccs.read_vectors(path, "sg13g2_inv_1", "A", "rise")
    hand = {key: (reference * PS, np.array(time) * PS, np.array(current) * 1e-3)
            for key, (reference, time, current) in SMALL_RISE.items()}
    assert_same_vectors(vectors, [0.02 * PS, 0.1 * PS], [1 * FF, 10 * FF], hand)


@pytest.mark.parametrize("old, new", [('current_unit : "1uA";', 'current_unit : "1kA";'),
                                      ('time_unit : "1ns";', 'time_unit : "1s";'),
                                      ('time_unit : "1ns";', 'time_unit : "ans";')])
def test_library_units_that_cannot_be_read_fail(tmp_path, old, new):
    with pytest.raises(CcsError, match="library units cannot be read"):
        ccs.read_vectors(small_with(tmp_path, (old, new)), "sg13g2_inv_1", "A", "rise")


def test_library_grid_hole_on_one_edge_leaves_the_other_readable():
    vectors = ccs.read_vectors(CASES / "ccs_grid_hole.lib", "sg13g2_inv_1", "A", "fall")
    assert sorted(vectors.time) == [(0, 0), (0, 1), (1, 0), (1, 1)]


@pytest.mark.parametrize("name, words", [
    ("ccs_grid_hole.lib", "has no vector at 1 of the 2 by 2 points of its slew and load grid: "
                          "slew 1e-10 s with load 1e-14 F"),
    ("ccs_cut_rise.lib", "has no vector at 2 of the 2 by 2 points of its slew and load grid: "
                         "slew 2e-11 s with load 1e-14 F, slew 1e-10 s with load 1e-15 F"),
    ("ccs_one_slew.lib", "holds vectors at slew 2e-11 s and loads 1e-15, 1e-14 F, and a "
                         "grid needs at least two slews and two loads"),
    ("ccs_cut_vector.lib", "vector 3 has no index_3, values"),
])
def test_library_rise_group_cut_names_the_group_and_what_is_missing(name, words):
    path = CASES / name
    with pytest.raises(CcsError) as raised:
        ccs.read_vectors(path, "sg13g2_inv_1", "A", "rise")
    assert str(raised.value) == f"{path}: sg13g2_inv_1/A output_current_rise {words}"
    fall = ccs.read_vectors(path, "sg13g2_inv_1", "A", "fall")
    assert sorted(fall.time) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_library_grid_hole_names_the_when_of_its_timing_group(tmp_path):
    text = (CASES / "ccs_cut_rise.lib").read_text()
    related = 'related_pin : "A";'
    assert text.count(related) == 1
    path = tmp_path / "ccs_cut_when.lib"
    path.write_text(text.replace(related, related + '\n        when : "B";'))
    with pytest.raises(CcsError) as raised:
        ccs.read_vectors(path, "sg13g2_inv_1", "A", "rise", "B")
    assert str(raised.value).startswith(f"{path}: sg13g2_inv_1/A when B output_current_rise "
                                        f"has no vector at 2 of the 2 by 2 points")


def diagonal_library(tmp_path, size):
    """The small library with rise vectors only where slew and load share an index."""
    lines = SMALL_LIBRARY.read_text().splitlines()
    start = lines.index("        output_current_rise () {")
    stop = lines.index("        output_current_fall () {")
    vectors = []
    for k in range(size):
        vectors += ["          vector (ccs_template) {",
                    "            reference_time : 0.03;",
                    f'            index_1 ("0.0{k + 1}");',
                    f'            index_2 ("0.00{k + 1}");',
                    '            index_3 ("0.031, 0.04, 0.055");',
                    '            values ("1.5, 120, 4");',
                    "          }"]
    path = tmp_path / f"ccs_diagonal_{size}.lib"
    path.write_text("\n".join(lines[:start + 1] + vectors + ["        }"] + lines[stop:]) + "\n")
    return path


@pytest.mark.parametrize("size, holes, tail", [(3, 6, "slew 3e-11 s with load 2e-15 F"),
                                               (4, 12, "slew 2e-11 s with load 4e-15 F, "
                                                       "6 more")])
def test_library_grid_holes_past_the_listed_six_are_counted(tmp_path, size, holes, tail):
    with pytest.raises(CcsError) as raised:
        ccs.read_vectors(diagonal_library(tmp_path, size), "sg13g2_inv_1", "A", "rise")
    message = str(raised.value)
    assert f"has no vector at {holes} of the {size} by {size} points" in message
    assert message.endswith(tail)
    assert message.count(" with load ") == 6


def test_library_edge_other_than_rise_or_fall_fails():
    with pytest.raises(CcsError, match="neither rise nor fall"):
        ccs.read_vectors(SMALL_LIBRARY, "sg13g2_inv_1", "A", "sideways")


# ------------------------------------------------------------------------------
# Vectors from stored arc results
# ------------------------------------------------------------------------------

def stored_pin(rise, fall):
    return synthetic.pin_data("A", [synthetic.state("", "negative_unate", rise, fall)])


def test_stored_vectors_match_the_hand_values():
    vectors = ccs.stored_vectors(stored_pin(1.0, 2.0), 0, "fall")

    # two vectors written out, the rest from the formula that made them
    assert vectors.reference[(2, 1)] == pytest.approx(4.2e-10, rel=1e-12, abs=0)
    assert vectors.time[(2, 1)] == pytest.approx([3.2e-11, 8e-11, 1.81e-10], rel=1e-12, abs=0)
    assert vectors.current[(2, 1)] == pytest.approx([2e-6, 8e-4, 3e-5], rel=1e-12, abs=0)
    assert vectors.time[(0, 2)] == pytest.approx([3e-11, 8e-11, 1.82e-10], rel=1e-12, abs=0)
    assert vectors.current[(0, 2)] == pytest.approx([2e-6, 1.2e-3, 1e-5], rel=1e-12, abs=0)
    hand = {}
    for i in range(len(synthetic.SLEWS)):
        for j in range(len(synthetic.LOADS)):
            vector = synthetic.vector(2.0, i, j)
            hand[(i, j)] = (vector["reference_time"], vector["time"], vector["current"])
    assert_same_vectors(vectors, synthetic.SLEWS, synthetic.LOADS, hand)


def test_stored_vectors_follow_the_asked_edge():
    pin = stored_pin(1.0, 2.0)
    rise = ccs.stored_vectors(pin, 0, "rise")
    fall = ccs.stored_vectors(pin, 0, "fall")
    assert fall.current[(1, 1)] == pytest.approx(2 * rise.current[(1, 1)], rel=1e-12, abs=0)


def test_stored_vectors_with_a_missing_vector_fail():
    pin = stored_pin(1.0, 2.0)
    pin["states"][0]["rise"]["ccs"][1][2] = None
    with pytest.raises(CcsError, match=r"A: no CCS vector at \(1, 2\)"):
        ccs.stored_vectors(pin, 0, "rise")


def test_stored_vectors_of_one_slew_fail_naming_it():
    pin = stored_pin(1.0, 2.0)
    pin["slews"] = pin["slews"][:1]
    with pytest.raises(CcsError, match=rf"^A rise holds vectors at slew {pin['slews'][0]:.4g} s "
                                       rf"and loads .* F, and a grid needs at least two slews"):
        ccs.stored_vectors(pin, 0, "rise")


# ------------------------------------------------------------------------------
# Vectors that do not carry their load from rail to rail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, missed", [(1.049, False), (1.051, True), (0.951, False),
                                           (0.949, True), (1000.0, True), (0.001, True)])
def test_a_vector_off_its_own_swing_is_a_miss(scale, missed):
    for rising in (True, False):
        vectors = made_vectors(rising)
        vectors.current[(0, 1)] = vectors.current[(0, 1)] * scale
        if missed:
            with pytest.raises(ccs.CcsMiss, match="of the swing"):
                ccs.surface(vectors, MADE_SLEWS[0], VDD, rising)
            with pytest.raises(ccs.CcsMiss, match="of the swing"):
                ccs.surface(vectors, (MADE_SLEWS[0] + MADE_SLEWS[1]) / 2, VDD, rising)
        else:
            ccs.surface(vectors, MADE_SLEWS[0], VDD, rising)


# ------------------------------------------------------------------------------
# The static driver before and after the edge
# ------------------------------------------------------------------------------

STATIC_VDD   = 1.2
STATIC_R     = 2e3
STATIC_LOADS = [2 * FF, 10 * FF, 40 * FF, 120 * FF, 300 * FF]


def strengthening_paths(full_at, loads=STATIC_LOADS, end=3 * NS):
    """Trajectories of a resistive driver whose strength grows from zero at time zero to
    full at full_at and then holds, so that it is static from full_at on."""
    time = np.linspace(0.0, end, 30001)
    strength = np.clip(time / full_at, 0.0, 1.0)
    paths = []
    for load in loads:
        voltage = np.empty(time.size)
        current = np.empty(time.size)
        voltage[0] = 0.0
        for k in range(time.size):
            current[k] = strength[k] * (STATIC_VDD - voltage[k]) / STATIC_R
            if k + 1 < time.size:
                voltage[k + 1] = voltage[k] + current[k] * (time[k + 1] - time[k]) / load
        paths.append(ccs.Trajectory(time, current, voltage, load))
    return paths


@pytest.mark.parametrize("full_at", [50 * PS, 200 * PS])
def test_static_moment_follows_the_driver_not_the_input(full_at):
    # the input is taken to end at 20 ps either way; the moment found lies within one of
    # the STATIC_STEPS steps past full_at
    paths = strengthening_paths(full_at)
    step = (3 * NS - 20 * PS) / ccs.STATIC_STEPS
    moment = ccs.static_time(paths, 20 * PS, 0.005 * STATIC_VDD)
    assert full_at - step <= moment <= full_at + step


def test_static_moment_at_the_input_end_for_a_driver_static_from_the_start():
    paths = strengthening_paths(1e-15)
    assert ccs.static_time(paths, 20 * PS, 0.005 * STATIC_VDD) == 20 * PS


@pytest.mark.parametrize("factor, static", [(1.01, True), (0.99, False)])
def test_static_moment_just_inside_and_past_the_spread(monkeypatch, factor, static):
    # the spread of the samples from 20 ps on, with the limit set just above and just
    # below it
    paths = strengthening_paths(200 * PS)
    width = 0.005 * STATIC_VDD
    volts, currents, _ = ccs.settled_samples(paths, 20 * PS)
    mean_volts, mean_currents = ccs.binned(volts, currents, width)
    spread = np.abs(currents - np.interp(volts, mean_volts, mean_currents)).max()
    peak = max(np.abs(path.current).max() for path in paths)
    monkeypatch.setattr(ccs, "STATIC_SPREAD", factor * spread / peak)
    moment = ccs.static_time(paths, 20 * PS, width)
    assert (moment == 20 * PS) == static


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_static_moment_with_too_few_loads_moving_is_the_heaviest_end(order):
    # two loads only, in either order: never STATIC_LOADS trajectories to pool
    loads = [STATIC_LOADS[k] for k in order]
    paths = strengthening_paths(1e-15, loads=loads, end=2 * NS)
    assert ccs.static_time(paths, 20 * PS, 0.005 * STATIC_VDD) == 2 * NS


def test_static_curve_of_the_sample_library_is_the_cell_dc_current(kit_conventions, tmp_path):
    # second simulation: the kit's sg13g2_inv_1 at tt with its input held, its output
    # forced, from the I-V sweep of the IBIS tables
    corner = kit_conventions["corners"]["tt"]
    vdd = corner["vdd"]
    library = synthetic.REPOSITORY / "liberty" / "samples" / "tandem_wave_tt_sg13g2_inv_1.lib"
    edges = {edge: ccs.read_vectors(library, "sg13g2_inv_1", "A", edge) for edge in ccs.EDGES}
    point = points.get_point(kit_conventions, points.column_points(kit_conventions)["typ"])
    tables = iv.measure(kit_conventions, "sg13g2_inv_1", point, iv.voltage_column(vdd),
                        tmp_path)
    axis = ccs.voltage_axis(vdd)
    for edge, state in (("rise", "high"), ("fall", "low")):
        rising = edge == "rise"
        own = ccs.own_capacitance(edges[edge], *ccs.rails(vdd, rising))
        curve, _ = ccs.settled_curve(edges[edge], corner["header"], vdd, rising, own, axis)
        for share in (0.25, 0.5, 0.75):
            driven = -iv.pin_current(tables, state, vdd, share * vdd)
            assert np.interp(share * vdd, axis, curve) == pytest.approx(driven, rel=0.005), \
                f"{edge} at {share:g} VDD"


# ------------------------------------------------------------------------------
# The linear driver into a pi load of three fixture resistances and into mid-rail
# ------------------------------------------------------------------------------

# the linear driver's own resistance is its R_fixture, and its heaviest grid load C_max
PI_THREE = ccs.Load(0.1 * GRID_LOADS[-1], 3 * DRIVER_R, 0.3 * GRID_LOADS[-1])
MIDRAIL  = ccs.Load(GRID_LOADS[-1], r_term=DRIVER_R, v_term=VDD / 2)


@pytest.fixture(scope="module")
def pi_three_direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pi_three")
    return {edge: direct_delay_and_slew(run_driver(GRID_SLEWS[0], edge == "rise", [],
                                                   PI_THREE, folder / edge),
                                        "near", GRID_SLEWS[0], edge == "rise")
            for edge in ccs.EDGES}


def test_playback_into_three_fixture_resistances_matches_the_linear_driver(
        linear_driver, pi_three_direct, tmp_path):
    rising = linear_driver["rising"]
    delay, slew = ccs.measure_case(linear_driver["edges"], GRID_SLEWS[0], PI_THREE, CORNER,
                                   rising, tmp_path, SPICEINIT, "ccs_pi_three")
    direct_delay, direct_slew = pi_three_direct["rise" if rising else "fall"]
    assert delay == pytest.approx(direct_delay, rel=0.01, abs=0)
    assert slew == pytest.approx(direct_slew, rel=0.01, abs=0)


def test_resistor_to_mid_rail_holds_the_hand_levels_and_time_constant(linear_driver,
                                                                       tmp_path):
    # the driver is 2 kohm to a rail once its ramp has ended, so into 2 kohm to VDD/2 the
    # pin moves from a quarter of VDD from its starting rail to a quarter from its final
    # rail, with the time constant of 1 kohm and 150 fF
    rising = linear_driver["rising"]
    v_start, v_final = rails(rising)
    edges = linear_driver["edges"]
    prepared = ccs.prepare(edges, GRID_SLEWS[0], CORNER, rising, tmp_path, "ccs_midrail")
    time, voltage, initial, final = ccs.play_prepared(
        prepared, edges["rise" if rising else "fall"], GRID_SLEWS[0], MIDRAIL, CORNER, rising,
        tmp_path, SPICEINIT, "ccs_midrail")
    assert initial == pytest.approx(v_start + (VDD / 2 - v_start) / 2, abs=0.002 * VDD)
    assert final == pytest.approx(v_final + (VDD / 2 - v_final) / 2, abs=0.002 * VDD)
    assert voltage[0] == pytest.approx(initial, abs=0.002 * VDD)

    # the tail after the ramp has ended, from 1 to 3 time constants
    tau = DRIVER_R / 2 * GRID_LOADS[-1]
    ramp_end = driver_ramp(GRID_SLEWS[0]) * 0.5
    tail = (time > ramp_end + tau) & (time < ramp_end + 3 * tau)
    slope = np.polyfit(time[tail], np.log(np.abs(voltage[tail] - final)), 1)[0]
    assert -1 / slope == pytest.approx(tau, rel=0.02)


def test_resistor_to_mid_rail_measures_delay_and_slew_on_the_actual_swing(linear_driver,
                                                                          tmp_path):
    rising = linear_driver["rising"]
    edges = linear_driver["edges"]
    prepared = ccs.prepare(edges, GRID_SLEWS[0], CORNER, rising, tmp_path, "ccs_swing")
    vectors = edges["rise" if rising else "fall"]
    time, voltage, initial, final = ccs.play_prepared(
        prepared, vectors, GRID_SLEWS[0], MIDRAIL, CORNER, rising, tmp_path, SPICEINIT,
        "ccs_swing")
    delay, slew = ccs.measure_prepared(prepared, vectors, GRID_SLEWS[0], MIDRAIL, CORNER,
                                       rising, tmp_path, SPICEINIT, "ccs_swing")
    level = lambda share: initial + share * (final - initial)
    crossed = lambda share: measure.crossing(time, voltage, level(share), rising)
    assert delay == pytest.approx(crossed(0.5), rel=1e-9)
    assert slew == pytest.approx(crossed(0.8) - crossed(0.2), rel=1e-9)


def test_resistor_to_mid_rail_short_of_its_actual_swing_is_a_miss(linear_driver, tmp_path):
    # 100 pF behind 1 kohm: a time constant of 100 ns, past the 40 ns window
    heavy = ccs.Load(100e-12, r_term=DRIVER_R, v_term=VDD / 2)
    with pytest.raises(CcsMiss, match="never passed its last slew threshold"):
        ccs.measure_case(linear_driver["edges"], GRID_SLEWS[0], heavy, CORNER,
                         linear_driver["rising"], tmp_path, SPICEINIT, "ccs_midrail_heavy")


@pytest.mark.parametrize("v_term", [-0.01, VDD + 0.01])
def test_resistor_to_a_voltage_outside_the_rails_is_refused(linear_driver, tmp_path, v_term):
    load = ccs.Load(10 * FF, r_term=DRIVER_R, v_term=v_term)
    with pytest.raises(CcsError, match=f"a resistor to {v_term:.4g} V lies outside the rails"):
        ccs.measure_case(linear_driver["edges"], GRID_SLEWS[0], load, CORNER,
                         linear_driver["rising"], tmp_path, SPICEINIT, "ccs_outside")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("load", [ccs.Load(0.0), ccs.Load(-1 * FF), ccs.Load(10 * FF, -5.0)])
def test_a_load_without_elements_or_with_a_negative_one_is_refused(load):
    with pytest.raises(CcsError, match="negative value or no element"):
        load.check(VDD)


@pytest.mark.parametrize("share, missed", [(0.99, True), (1.01, False)])
def test_levels_just_inside_and_past_the_swing_floor(share, missed):
    # a 2 kohm driver to either rail against a resistor r to VDD/2: each level lies
    # VDD/2 * r / (r + 2 kohm) from VDD/2, so the swing is VDD * r / (r + 2 kohm)
    axis = ccs.voltage_axis(VDD)
    swing = share * ccs.SWING_FLOOR * VDD
    r_term = DRIVER_R * swing / (VDD - swing)
    prepared = ccs.Prepared(Path("unused"), 0.0, 0.0, axis, -axis / DRIVER_R,
                            (VDD - axis) / DRIVER_R)
    load = ccs.Load(0.0, r_term=r_term, v_term=VDD / 2)
    if missed:
        with pytest.raises(CcsMiss, match="no swing into the load"):
            ccs.levels(prepared, load, VDD, True)
    else:
        initial, final = ccs.levels(prepared, load, VDD, True)
        assert final - initial == pytest.approx(swing, rel=1e-3)

