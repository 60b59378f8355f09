# ==============================================================================
# test_playback.py    die model decks, ramps and playback measurements
# ==============================================================================

import shutil

import numpy as np
import pytest

from synthetic import REPOSITORY
from tandem_wave import spice, table
from tandem_wave.ibis import ibs, points, solve
from tandem_wave.playback import die
from tandem_wave.study import check
from tandem_wave.playback.die import PlaybackError

SAMPLE = REPOSITORY / "ibis" / "samples" / "sg13g2_inv_1.ibs"


# ------------------------------------------------------------------------------
# Ramps against their definition
# ------------------------------------------------------------------------------

def share_time(time, weight, share):
    return float(np.interp(share, weight, time))


@pytest.mark.parametrize("smoothed", [False, True])
def test_ramp_20_to_80_percent_time_is_the_ramp_time(smoothed):
    time, weight = die.ramp_shape(40e-12, smoothed)
    assert weight[0] == 0.0 and weight[-1] == pytest.approx(1.0, abs=1e-12)
    assert np.all(np.diff(time) > 0) and np.all(np.diff(weight) >= 0)
    rise = share_time(time, weight, 0.8) - share_time(time, weight, 0.2)
    assert rise == pytest.approx(40e-12, rel=1e-9, abs=0)


def test_straight_ramp_lasts_dt_over_0_6():
    time, weight = die.ramp_shape(30e-12)
    assert time[-1] == pytest.approx(50e-12, rel=1e-12, abs=0)
    assert list(weight) == [0.0, 1.0]


def test_smoothed_ramp_corners_are_parabolas_over_a_tenth_each():
    rise = 54e-12
    time, weight = die.ramp_shape(rise, smoothed=True)
    length = rise / 0.54
    corner = 0.1 * length
    slope = 1 / (0.9 * length)
    assert time[-1] == pytest.approx(length, rel=1e-12, abs=0)

    # inside the first corner the weight is slope * t^2 / (2 corner), past it a line
    inside = time <= corner * (1 + 1e-9)
    assert weight[inside] == pytest.approx(slope * time[inside] ** 2 / (2 * corner),
                                           rel=1e-9, abs=1e-15)
    middle = length / 2
    assert np.interp(middle, time, weight) == pytest.approx(0.5, rel=1e-9)


def test_ramp_time_not_positive_fails():
    with pytest.raises(PlaybackError, match="not positive"):
        die.ramp_shape(0.0)


@pytest.mark.parametrize("edge, start, end", [("rising", (1.0, 0.0), (0.0, 1.0)),
                                              ("falling", (0.0, 1.0), (1.0, 0.0))])
def test_ramp_coefficients_run_from_state_to_state(edge, start, end):
    time, a, b = die.ramp_coefficients(edge, 30e-12, 5e-12)
    assert time[0] == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert (a[0], b[0]) == start and (a[-1], b[-1]) == end
    assert a + b == pytest.approx(np.ones_like(a))


def test_ramp_of_an_unknown_edge_fails():
    with pytest.raises(PlaybackError, match="neither rising nor falling"):
        die.ramp_coefficients("sideways", 30e-12, 0.0)


# ------------------------------------------------------------------------------
# Model files of a study point
# ------------------------------------------------------------------------------

def test_a_point_without_its_own_file_is_refused(tmp_path):
    folder = tmp_path / "ibis" / "tt_25C"
    folder.mkdir(parents=True)
    shutil.copy(SAMPLE, folder / "sg13g2_inv_1.ibs")
    assert die.read_model(tmp_path, "tt_25C", "sg13g2_inv_1").name == "sg13g2_inv_1"
    with pytest.raises(PlaybackError, match="tt_125C has no IBIS file of its own"):
        die.read_model(tmp_path, "tt_125C", "sg13g2_inv_1")


def test_a_truncated_model_file_is_refused(tmp_path):
    folder = tmp_path / "ibis" / "tt_25C"
    folder.mkdir(parents=True)
    text = SAMPLE.read_text()
    (folder / "sg13g2_inv_1.ibs").write_text(text[: len(text) // 2])
    with pytest.raises(PlaybackError, match="cannot be read"):
        die.read_model(tmp_path, "tt_25C", "sg13g2_inv_1")


# ------------------------------------------------------------------------------
# Swing crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("initial, final", [(0.1, 0.9), (0.9, 0.1)])
def test_delay_and_slew_on_the_actual_swing(initial, final):
    time = np.linspace(-50e-12, 150e-12, 201)
    share = np.clip((time - 10e-12) / 100e-12, 0.0, 1.0)
    wave = {"time": time, "voltage": initial + (final - initial) * share,
            "initial": initial, "final": final}
    delay, slew = die.delay_and_slew(wave)
    assert delay == pytest.approx(60e-12, rel=1e-9, abs=0)
    assert slew == pytest.approx(60e-12, rel=1e-9, abs=0)


def test_a_waveform_that_never_crosses_fails():
    time = np.linspace(0.0, 1e-10, 11)
    wave = {"time": time, "voltage": np.full(11, 0.1), "initial": 0.1, "final": 0.9}
    with pytest.raises(PlaybackError, match="no rising crossing"):
        die.delay_and_slew(wave)


def test_a_waveform_without_swing_fails():
    wave = {"time": np.array([0.0, 1.0]), "voltage": np.array([0.5, 0.5]),
            "initial": 0.5, "final": 0.5}
    with pytest.raises(PlaybackError, match="no swing"):
        die.delay_and_slew(wave)


# ------------------------------------------------------------------------------
# a(t) I(V) in ngspice against Python, off the grid in time and voltage
# ------------------------------------------------------------------------------

def small_model(three_state):
    """A model whose table rows, slopes and coefficient corners all differ."""
    volts = np.array([-0.6, 0.0, 0.35, 0.8, 1.5, 2.1])
    column = lambda values: {"typ": np.array(values)}
    clamp = three_state or None
    return ibs.Model(
        name="nokit_die", model_type="3-state" if three_state else "Output",
        columns=("typ",), c_comp={"typ": 1e-15}, voltage_range={"typ": 1.2},
        temperature_range={"typ": 25.0}, voltage=volts,
        pulldown=column([-3e-4, 1e-6, 2.1e-4, 3.3e-4, 5.2e-4, 9.0e-4]),
        pullup=column([2.6e-4, -2e-6, -1.7e-4, -2.9e-4, -4.1e-4, -8.2e-4]),
        gnd_clamp=column([-2e-3, -1e-9, 2e-10, 4e-10, 7e-10, 1.3e-9]) if clamp else None,
        power_clamp=column([1.5e-3, 3e-9, -1e-10, -3e-10, -6e-10, -1.1e-9]) if clamp else None,
        ramp={"rising": {"typ": (0.6, 3e-11)}, "falling": {"typ": (0.6, 3e-11)}},
        r_load=2000.0, rref=2000.0, waveforms=[])


COEFFICIENT_TIME = np.array([0.0, 40e-12, 100e-12, 170e-12])
A = np.array([0.93, 0.61, 0.22, 0.04])
B = np.array([0.05, 0.31, 0.72, 0.97])

# (time in s, pin voltage in V): off both grids, and in the last interval of each
PROBES = [(20e-12, 0.17), (70e-12, 0.52), (110e-12, -0.31), (130e-12, 1.1), (160e-12, 1.93)]
HOLD = 8e-12


def python_current(model, t, volts):
    vdd = model.voltage_range["typ"]
    a = np.interp(t, COEFFICIENT_TIME, A)
    b = np.interp(t, COEFFICIENT_TIME, B)
    current = (a * table.linear(model.voltage, model.pulldown["typ"], volts)
               + b * table.linear(model.voltage, model.pullup["typ"], vdd - volts))
    if model.gnd_clamp is not None:
        current += table.linear(model.voltage, model.gnd_clamp["typ"], volts)
        current += table.linear(model.voltage, model.power_clamp["typ"], vdd - volts)
    return current + volts / die.KEEP


@pytest.mark.parametrize("three_state", [False, True])
def test_die_current_in_ngspice_matches_python_off_the_grid(conventions, tmp_path,
                                                            three_state):
    model = small_model(three_state)
    offset = die.LEAD

    # the pin is held at each probe voltage around its probe time, so C_comp draws
    # nothing at the sample
    force = []
    for t, volts in sorted(PROBES):
        force += [offset + t - HOLD, volts, offset + t + HOLD, volts]
    lines = die.die_lines(model, "typ", COEFFICIENT_TIME, A, B, offset)
    lines += ["VFORCE pin_dut 0 pwl(" + " ".join(spice.spice_number(x) for x in force) + ")"]
    deck = "\n".join(
        ["* die model against Python", ".param a_dc=0.93 b_dc=0.05"] + lines
        + [".control", "set wr_singlescale", "set wr_vecnames",
           f"tran 0.5p {offset + 0.2e-9} 0 0.5p", "wrdata die.dat v(pin_dut) i(vforce)",
           "echo \"deck complete\"", ".endc", ".end"]) + "\n"
    spice.run_deck(deck, "die", tmp_path, conventions["paths"]["spiceinit"])
    wave = spice.read_wrdata(tmp_path / "die.dat")
    for t, volts in PROBES:
        at = offset + t
        assert np.interp(at, wave["time"], wave["v(pin_dut)"]) == pytest.approx(volts, abs=1e-9)

        # the force source feeds the die, so the die's current is -i(vforce)
        ngspice = -np.interp(at, wave["time"], wave["i(vforce)"])
        assert ngspice == pytest.approx(python_current(model, t, volts), rel=1e-6, abs=1e-12)


# ------------------------------------------------------------------------------
# The fixtures replayed by their own coefficients
# ------------------------------------------------------------------------------

REPLAY_LIMIT = 0.2e-12


@pytest.fixture(scope="module")
def sample_model():
    return ibs.read(SAMPLE).model


def fixture_figures(model, edge, fixture):
    wave = solve.edge_waveforms(model, "typ", edge)[fixture]
    voltage = wave.voltage["typ"]
    low, middle, high = die.swing_times(wave.time, voltage, voltage[0], voltage[-1])
    return middle, high - low


def replay(conventions, model, coefficients, fixture, folder):
    point = points.get_point(conventions, "tt_25C")
    played = die.play(point, model, "typ", coefficients.edge, coefficients.time,
                      coefficients.a, coefficients.b,
                      {"fixture": check.fixture_load(model, "typ", fixture)}, folder,
                      conventions["paths"]["spiceinit"], "replay")["fixture"]
    return die.delay_and_slew(played)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_single_waveform_replays_its_own_fixture(conventions, sample_model, tmp_path, edge):
    fixture = solve.opposing_fixture(edge)
    coefficients = solve.solve_single(sample_model, "typ", edge)
    played = replay(conventions, sample_model, coefficients, fixture, tmp_path)
    for got, wanted in zip(played, fixture_figures(sample_model, edge, fixture)):
        assert abs(got - wanted) <= REPLAY_LIMIT


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("fixture", ["gnd", "vdd"])
def test_dual_waveform_replays_both_fixtures(conventions, sample_model, tmp_path, edge,
                                              fixture):
    coefficients = solve.solve_dual(sample_model, "typ", edge)
    played = replay(conventions, sample_model, coefficients, fixture, tmp_path)
    for got, wanted in zip(played, fixture_figures(sample_model, edge, fixture)):
        assert abs(got - wanted) <= REPLAY_LIMIT


@pytest.mark.parametrize("smoothed", [False, True])
def test_calibrated_ramp_meets_the_fixture_at_its_50_percent_crossing(conventions,
                                                                      sample_model, tmp_path,
                                                                      smoothed):
    point = points.get_point(conventions, "tt_25C")
    coefficients = check.calibrate_ramp(conventions, sample_model, "typ", point, "falling",
                                        smoothed, tmp_path, "calibrate")
    delay, _ = replay(conventions, sample_model, coefficients, "vdd", tmp_path)
    wanted, _ = fixture_figures(sample_model, "falling", "vdd")
    assert abs(delay - wanted) <= 0.05e-12


def test_an_unstable_model_is_a_miss_not_a_crash(conventions, sample_model, tmp_path):
    # negative weights turn both tables into sources of gain, so a capacitive load
    # runs away
    point = points.get_point(conventions, "tt_25C")
    time = np.array([0.0, 50e-12, 100e-12])
    with pytest.raises(die.PlaybackMiss) as miss:
        die.play(point, sample_model, "typ", "rising", time, np.array([1.0, -2.0, -2.5]),
                 np.array([0.0, -2.0, -3.0]), {"load": ["CLOAD pin_dut 0 130f"]}, tmp_path,
                 conventions["paths"]["spiceinit"], "unstable")
    assert miss.value.reason == "no convergence"


def test_a_deck_error_stays_an_error(conventions, sample_model, tmp_path):
    point = points.get_point(conventions, "tt_25C")
    time = np.array([0.0, 50e-12])
    with pytest.raises(spice.SimulationError) as error:
        die.play(point, sample_model, "typ", "rising", time, np.array([1.0, 0.0]),
                 np.array([0.0, 1.0]), {"load": ["CLOAD pin_dut 0 nokit_value"]}, tmp_path,
                 conventions["paths"]["spiceinit"], "broken")
    assert not isinstance(error.value, die.PlaybackMiss)
