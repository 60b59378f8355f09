# ==============================================================================
# test_fixture.py    fixture waveforms, resampling, end rows and [Ramp]
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from tandem_wave import edges
from tandem_wave.ibis import fixture, points
from tandem_wave.ibis.fixture import FixtureError

VDD = 1.2
R_SOURCE, R_FIXTURE, C_PIN = 1e3, 3e3, 20e-15
RAMP = 160e-12


# ------------------------------------------------------------------------------
# RC in place of a cell, against the closed form
# ------------------------------------------------------------------------------

def unit_ramp_response(s, ramp, tau):
    """Response of a first-order lag to a 0-to-1 ramp of length ramp, s after its start."""
    if s <= 0:
        return 0.0
    if s <= ramp:
        return (s - tau * (1 - math.exp(-s / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-s / tau)


def rc_expected(time, v0, v1, v_fixture):
    share = R_FIXTURE / (R_SOURCE + R_FIXTURE)
    tau = C_PIN * R_SOURCE * R_FIXTURE / (R_SOURCE + R_FIXTURE)
    start = v0 * share + v_fixture * (1 - share)
    return np.array([start + (v1 - v0) * share * unit_ramp_response(t - fixture.T0, RAMP, tau)
                     for t in time])


WAVES = [{"label": "rising_gnd", "v0": 0.0, "v1": VDD, "v_fixture": 0.0},
         {"label": "falling_vdd", "v0": VDD, "v1": 0.0, "v_fixture": VDD}]


@pytest.fixture(scope="module")
def rc_waves(conventions, tmp_path_factory):
    point = points.get_point(conventions, "tt_25C")
    lines = [f"RSRC in_dut pin_dut {R_SOURCE}", f"CPIN pin_dut 0 {C_PIN}"]
    return fixture.run_waves(point, lines, WAVES, R_FIXTURE, RAMP,
                             tmp_path_factory.mktemp("rc_fixture"),
                             conventions["paths"]["spiceinit"], "fixture_rc")


@pytest.mark.parametrize("wave", WAVES, ids=lambda w: w["label"])
def test_rc_fixture_waveform_follows_the_exponential(rc_waves, wave):
    raw = rc_waves[wave["label"]]
    expected = rc_expected(raw["time"], wave["v0"], wave["v1"], wave["v_fixture"])
    swing = abs(expected[-1] - expected[0])
    assert np.max(np.abs(raw["voltage"] - expected)) < 0.0005 * swing


@pytest.mark.parametrize("wave", WAVES, ids=lambda w: w["label"])
def test_rc_fixture_dc_levels_and_settled_end(rc_waves, wave):
    raw = rc_waves[wave["label"]]
    share = R_FIXTURE / (R_SOURCE + R_FIXTURE)
    initial = wave["v0"] * share + wave["v_fixture"] * (1 - share)
    final = wave["v1"] * share + wave["v_fixture"] * (1 - share)
    assert raw["initial"] == pytest.approx(initial, abs=1e-5)
    assert raw["final"] == pytest.approx(final, abs=1e-5)
    assert abs(raw["voltage"][-1] - final) <= edges.SETTLE * abs(final - initial) + 1e-5


def test_rc_ramp_against_the_closed_form(rc_waves):
    raw = rc_waves["rising_gnd"]
    share = R_FIXTURE / (R_SOURCE + R_FIXTURE)
    tau = C_PIN * R_SOURCE * R_FIXTURE / (R_SOURCE + R_FIXTURE)
    at = lambda level: brentq(lambda s: unit_ramp_response(s, RAMP, tau) - level,
                              1e-15, RAMP + 20 * tau)
    dv, dt = fixture.ramp(raw["time"], raw["voltage"])
    assert dv == pytest.approx(0.6 * VDD * share, rel=0.002)
    assert dt == pytest.approx(at(0.8) - at(0.2), rel=0.005, abs=0)


# ------------------------------------------------------------------------------
# Resampling
# ------------------------------------------------------------------------------

def bump_wave(height, at=5.0):
    """A step from 0 to 1 over 0..1 s, then a triangular bump of height on the flat."""
    time = np.linspace(0.0, 10.0, 1001)
    voltage = np.clip(time, 0.0, 1.0)
    voltage = voltage + height * np.clip(1 - np.abs(time - at) / 0.5, 0.0, None)
    return time, voltage


def test_resample_keeps_a_bump_just_past_the_limit():
    time, voltage = bump_wave(0.0021)
    rows, values, worst = fixture.resample({"typ": (time, voltage, 1.0)})
    assert worst <= fixture.RESAMPLE_LIMIT
    assert 5.0 in rows
    assert np.max(np.abs(np.interp(time, rows, values["typ"]) - voltage)) <= 0.002


def test_resample_may_drop_a_bump_just_inside_the_limit():
    time, voltage = bump_wave(0.0019)
    rows, _, worst = fixture.resample({"typ": (time, voltage, 1.0)})
    assert worst <= fixture.RESAMPLE_LIMIT
    assert 5.0 not in rows


def test_resample_judges_each_column_by_its_own_swing_in_both_orders():
    # the same bump is 0.15% of a swing of 1 and 0.3% of a swing of 0.5
    time, voltage = bump_wave(0.0015)
    small = (time, 0.5 * np.clip(time, 0.0, 1.0) + 0.0015 * np.clip(
        1 - np.abs(time - 5.0) / 0.5, 0.0, None), 0.5)
    for order in (("typ", "min"), ("min", "typ")):
        waves = {order[0]: (time, voltage, 1.0), order[1]: small}
        rows, values, worst = fixture.resample(waves)
        assert 5.0 in rows
        assert worst <= fixture.RESAMPLE_LIMIT
        assert set(values) == {"typ", "min"}


def test_resample_holds_a_short_column_at_its_ends():
    long = (np.linspace(0.0, 10.0, 101), np.clip(np.linspace(0.0, 10.0, 101), 0, 1), 1.0)
    short = (np.linspace(2.0, 4.0, 21), np.linspace(0.0, 1.0, 21), 1.0)
    rows, values, _ = fixture.resample({"typ": long, "max": short})
    assert rows[0] == 0.0 and rows[-1] == 10.0
    assert values["max"][0] == 0.0 and values["max"][-1] == 1.0


def test_resample_past_the_row_limit_fails():
    time = np.linspace(0.0, 1.0, 2001)
    saw = 0.05 * (np.arange(time.size) % 2)
    with pytest.raises(FixtureError, match="more than 100 rows"):
        fixture.resample({"typ": (time, time + saw, 1.0)})


@pytest.mark.parametrize("broken", ["nan", "ragged", "backwards", "no swing"])
def test_resample_refuses_garbled_input(broken):
    time = np.linspace(0.0, 1.0, 11)
    voltage = time.copy()
    swing = 1.0
    if broken == "nan":
        voltage[3] = np.nan
    elif broken == "ragged":
        voltage = voltage[:-1]
    elif broken == "backwards":
        time[4], time[5] = time[5], time[4]
    else:
        swing = 0.0
    with pytest.raises(FixtureError):
        fixture.resample({"typ": (time, voltage, swing)})


# ------------------------------------------------------------------------------
# End rows against the I-V tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row", [0, -1])
def test_end_row_just_past_one_percent_fails(row):
    voltage = np.array([0.0, 0.3, 0.6])
    voltage[row] += 0.0101 * 0.6 * (1 if row == 0 else -1)
    with pytest.raises(FixtureError, match="first" if row == 0 else "last"):
        fixture.check_end_rows(voltage, 0.0, 0.6)


@pytest.mark.parametrize("row", [0, -1])
def test_end_row_just_inside_one_percent_passes(row):
    voltage = np.array([0.0, 0.3, 0.6])
    voltage[row] += 0.0099 * 0.6 * (1 if row == 0 else -1)
    assert fixture.check_end_rows(voltage, 0.0, 0.6) == pytest.approx(0.6)


def test_end_rows_of_a_falling_waveform():
    fixture.check_end_rows(np.array([1.2, 0.9, 0.53]), 1.2, 0.53)
    with pytest.raises(FixtureError, match="last"):
        fixture.check_end_rows(np.array([1.2, 0.9, 0.53]), 1.2, 0.545)


def test_end_rows_without_a_swing_fail():
    with pytest.raises(FixtureError, match="no swing"):
        fixture.check_end_rows(np.array([0.5, 0.5]), 0.5, 0.5)


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, end", [(0.0, 0.8), (1.1, 0.2)])
def test_ramp_of_a_straight_edge(start, end):
    time = np.linspace(0.0, 100e-12, 101)
    voltage = start + (end - start) * np.clip((time - 20e-12) / 50e-12, 0.0, 1.0)
    dv, dt = fixture.ramp(time, voltage)
    assert dv == pytest.approx(0.6 * abs(end - start))
    assert dt == pytest.approx(30e-12, rel=1e-9, abs=0)


def test_ramp_without_a_swing_fails():
    with pytest.raises(FixtureError, match="no swing"):
        fixture.ramp([0.0, 1.0, 2.0], [0.3, 0.3, 0.3])
