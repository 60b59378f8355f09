# ==============================================================================
# test_measure.py    crossings, delay, charge and CCS vector measurements
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from tandem_wave import measure
from tandem_wave.measure import ChargeError, MeasurementError

VDD = 1.2
PS = 1e-12
NS = 1e-9
CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_rising_interpolates_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.2, 0.8, 1.0]
    assert measure.crossing(time, value, 0.35, rising=True) == pytest.approx(1.25)


def test_crossing_falling_interpolates_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [1.0, 0.8, 0.2, 0.0]
    assert measure.crossing(time, value, 0.35, rising=False) == pytest.approx(1.75)


def test_crossing_after_skips_the_earlier_edge():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    value = [0.0, 1.0, 1.0, 0.0, 0.0, 1.0]
    assert measure.crossing(time, value, 0.5, True) == pytest.approx(0.5)
    assert measure.crossing(time, value, 0.5, True, after=2.5) == pytest.approx(4.5)


def test_crossing_absent_raises():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(MeasurementError, match="no rising crossing"):
        measure.crossing(time, [1.0, 0.5, 0.0], 0.5, rising=True)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        measure.crossing(time, [0.0, 0.2, 0.4], 0.5, rising=False)


def test_crossing_non_finite_sample_raises():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.crossing(time, [0.0, np.nan, 0.8, 1.0], 0.5, rising=True)


def test_crossing_short_or_mismatched_waveform_raises():
    with pytest.raises(MeasurementError, match="too short"):
        measure.crossing([0.0], [0.0], 0.5, True)
    with pytest.raises(MeasurementError, match="too short"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, True)


# ------------------------------------------------------------------------------
# Delay and slew on a synthetic pulse
# ------------------------------------------------------------------------------

# Falls over 1-2 ns, rises over 5-5.5 ns, so each edge has its own answer and a
# swapped edge or threshold order gives a different number.
PULSE_TIME = np.array([0.0, 1.0, 2.0, 5.0, 5.5, 8.0]) * NS
PULSE_VALUE = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD])


def test_delay_and_slew_falling_edge_of_linear_ramp():
    delay, slew = measure.delay_and_slew(PULSE_TIME, PULSE_VALUE, 1.0 * NS, 0.0, VDD,
                                         False, 50, 20, 80)
    assert delay == pytest.approx(0.5 * NS)
    assert slew == pytest.approx(0.6 * NS)


def test_delay_and_slew_rising_edge_of_linear_ramp():
    delay, slew = measure.delay_and_slew(PULSE_TIME, PULSE_VALUE, 5.0 * NS, 0.0, VDD,
                                         True, 50, 20, 80)
    assert delay == pytest.approx(0.25 * NS)
    assert slew == pytest.approx(0.3 * NS)


def test_delay_and_slew_uses_each_threshold_and_derate():
    delay, slew = measure.delay_and_slew(PULSE_TIME, PULSE_VALUE, 1.0 * NS, 0.0, VDD,
                                         False, 30, 10, 90, derate=0.5)
    assert delay == pytest.approx(0.7 * NS)
    assert slew == pytest.approx(0.8 * NS / 0.5)


def test_delay_and_slew_rejects_non_positive_swing():
    with pytest.raises(MeasurementError, match="swing"):
        measure.delay_and_slew(PULSE_TIME, PULSE_VALUE, 0.0, VDD, VDD, True, 50, 20, 80)


def test_delay_and_slew_without_output_edge_raises():
    flat = np.full(PULSE_TIME.size, VDD)
    with pytest.raises(MeasurementError, match="output delay threshold"):
        measure.delay_and_slew(PULSE_TIME, flat, 0.0, 0.0, VDD, False, 50, 20, 80)


# ------------------------------------------------------------------------------
# Full ramp
# ------------------------------------------------------------------------------

def test_full_ramp_from_threshold_slew():
    assert measure.full_ramp(0.6, (0.2, 0.8), 1.0) == pytest.approx(1.0)
    assert measure.full_ramp(0.6, (0.1, 0.9), 1.0) == pytest.approx(0.75)
    assert measure.full_ramp(0.6, (0.2, 0.8), 0.5) == pytest.approx(0.5)
    assert measure.full_ramp(0.6, (0.0, 1.0), 1.0) == pytest.approx(0.6)


@pytest.mark.parametrize("thresholds", [(-0.001, 0.8), (0.2, 1.001), (0.8, 0.2), (0.5, 0.5)])
def test_full_ramp_unordered_thresholds_raise(thresholds):
    with pytest.raises(MeasurementError, match="not ordered"):
        measure.full_ramp(0.6, thresholds, 1.0)


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def test_integrate_whole_and_partial_window():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 2.0, 2.0, 0.0]
    assert measure.integrate(time, value) == pytest.approx(4.0)
    assert measure.integrate(time, value, 0.5, 2.5) == pytest.approx(3.5)
    assert measure.integrate(time, value, 1.25, 1.25) == pytest.approx(0.0)


def test_integrate_reversed_window_raises():
    with pytest.raises(MeasurementError, match="reversed"):
        measure.integrate([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 0.5)


def test_integrate_non_finite_sample_raises():
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.integrate([0.0, 1.0, 2.0], [1.0, np.nan, 1.0])


def test_split_charge_out_of_order_thresholds_raise():
    time = [0.0, 1.0, 2.0]
    with pytest.raises(MeasurementError, match="time order"):
        measure.split_charge(time, [1.0, 1.0, 1.0], 1.5, 1.0, 2.0)


def test_check_vector_charge_just_inside_and_just_past_one_percent():
    time = [0.0, 1 * NS]
    current = [1e-3, 1e-3]
    charge = 1e-12
    for error in (0.0099, -0.0099):
        result = measure.check_vector_charge(time, current, charge / (1 + error), 0.0, 1.0)
        assert result == pytest.approx(error)
    for error in (0.0101, -0.0101):
        with pytest.raises(ChargeError, match="differs from C\\*dV"):
            measure.check_vector_charge(time, current, charge / (1 + error), 0.0, 1.0)


def test_check_vector_charge_falling_edge_sign():
    time = [0.0, 1 * NS]
    current = [-1e-3, -1e-3]
    assert measure.check_vector_charge(time, current, 1e-12, 1.0, 0.0) == pytest.approx(0.0)
    with pytest.raises(ChargeError):
        measure.check_vector_charge(time, current, 1e-12, 0.0, 1.0)


def test_check_vector_charge_non_finite_current_raises():
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.check_vector_charge([0.0, 0.5 * NS, 1 * NS], [1e-3, np.nan, 1e-3], 1e-12, 0.0, 1.0)


def test_check_vector_charge_without_voltage_change_raises():
    with pytest.raises(MeasurementError, match="no voltage change"):
        measure.check_vector_charge([0.0, 1.0], [1.0, 1.0], 1e-12, 0.6, 0.6)


# ------------------------------------------------------------------------------
# Receiver capacitance
# ------------------------------------------------------------------------------

C_LOW = 1e-15       # dq/dv below VDD/2
C_HIGH = 3e-15      # dq/dv above VDD/2
RAMP_START = 1 * NS
RAMP = 1 * NS


def charge_of(volts):
    return np.where(volts < VDD / 2, C_LOW * volts,
                    C_LOW * VDD / 2 + C_HIGH * (volts - VDD / 2))


def pin_current(rising):
    time = np.linspace(0.0, 3 * NS, 30001)
    fraction = np.clip((time - RAMP_START) / RAMP, 0.0, 1.0)
    volts = VDD * (fraction if rising else 1.0 - fraction)
    return time, np.gradient(charge_of(volts), time)


def test_receiver_capacitance_rising_edge_time_order():
    time, current = pin_current(rising=True)
    c1, c2 = measure.receiver_capacitances(time, current, VDD, True, 50, 20, 80,
                                           RAMP_START, RAMP)
    assert c1 == pytest.approx(C_LOW, rel=2e-3)
    assert c2 == pytest.approx(C_HIGH, rel=2e-3)


def test_receiver_capacitance_falling_edge_time_order():
    # the falling input crosses 80% first, so C1 spans 80% to 50% (the upper half)
    time, current = pin_current(rising=False)
    c1, c2 = measure.receiver_capacitances(time, current, VDD, False, 50, 20, 80,
                                           RAMP_START, RAMP)
    assert c1 == pytest.approx(C_HIGH, rel=2e-3)
    assert c2 == pytest.approx(C_LOW, rel=2e-3)


def test_receiver_capacitance_falling_edge_wide_thresholds():
    time, current = pin_current(rising=False)
    c1, c2 = measure.receiver_capacitances(time, current, VDD, False, 50, 10, 90,
                                           RAMP_START, RAMP)
    assert c1 == pytest.approx(C_HIGH, rel=2e-3)
    assert c2 == pytest.approx(C_LOW, rel=2e-3)


@pytest.mark.parametrize("ramp", [0.0, -RAMP])
def test_receiver_capacitance_without_input_ramp_raises(ramp):
    time, current = pin_current(rising=True)
    with pytest.raises(MeasurementError, match="ramp"):
        measure.receiver_capacitances(time, current, VDD, True, 50, 20, 80, RAMP_START, ramp)


# ------------------------------------------------------------------------------
# CCS span
# ------------------------------------------------------------------------------

SPAN_CURRENT = np.array([0.0, 0.00499, 0.00501, 0.3, 1.0, 0.6, 0.2, 0.05, 0.01, 0.005,
                         0.002, 0.0]) * 1e-3
SPAN_VOLTS = np.array([0.0, 0.0, 0.0, 0.05, 0.3, 0.7, 1.0, 1.15, 1.19879, 1.19881, 1.2, 1.2])
SPAN_TIME = np.arange(SPAN_CURRENT.size) * PS


def test_ccs_span_start_and_end_just_past_limits_rising():
    assert measure.ccs_span(SPAN_TIME, SPAN_CURRENT, SPAN_VOLTS, 0.0, VDD) == (1, 9)


def test_ccs_span_start_and_end_just_inside_limits_rising():
    current = SPAN_CURRENT.copy()
    current[2] = 0.00499e-3
    volts = SPAN_VOLTS.copy()
    volts[9] = 1.19879
    assert measure.ccs_span(SPAN_TIME, current, volts, 0.0, VDD) == (2, 10)


def test_ccs_span_falling_output_with_negative_current():
    volts = VDD - SPAN_VOLTS
    assert measure.ccs_span(SPAN_TIME, -SPAN_CURRENT, volts, VDD, 0.0) == (1, 9)
    volts[9] = VDD - 1.19879
    assert measure.ccs_span(SPAN_TIME, -SPAN_CURRENT, volts, VDD, 0.0) == (1, 10)


def test_ccs_span_keeps_the_coupled_dip_in_both_senses():
    # input coupling pushes 2% of peak the wrong way before the output moves
    time = np.arange(12) * PS
    current = np.array([0, -2, -1, 0, 0, 1, 40, 100, 60, 20, 2, 0], float) * 1e-6
    volts = np.concatenate([[0.0], np.cumsum(current[1:] * PS / 1e-15)])
    final = volts[-1]
    start, end = measure.ccs_span(time, current, volts, 0.0, final)
    assert start == 0
    start, end = measure.ccs_span(time, -current, final - volts, final, 0.0)
    assert start == 0


def test_ccs_span_opens_on_a_dip_just_past_half_a_percent():
    time = np.arange(12) * PS
    current = np.array([0, 0, -0.51, -0.3, 0, 1, 40, 100, 60, 20, 2, 0], float) * 1e-6
    volts = np.concatenate([[0.0], np.cumsum(current[1:] * PS / 1e-15)])
    assert measure.ccs_span(time, current, volts, 0.0, volts[-1])[0] == 1
    current[2] = -0.49e-6
    volts = np.concatenate([[0.0], np.cumsum(current[1:] * PS / 1e-15)])
    assert measure.ccs_span(time, current, volts, 0.0, volts[-1])[0] == 4


@pytest.mark.parametrize("dip", [0.49, 0.51])
def test_charge_to_the_end_holds_a_dip_on_either_side_of_the_start(dip):
    # the vector opens before the dip only when it passes 0.5% of the peak, while the
    # charge from the first sample to the vector's end holds it either way
    time = np.arange(12) * PS
    current = np.array([0, 0, -dip, -0.3, 0, 1, 40, 100, 60, 20, 2, 0], float) * 1e-6
    volts = np.concatenate([[0.0], np.cumsum(current[1:] * PS / 1e-15)])
    vector = measure.ccs_vector(time, current, volts, 0.0, volts[-1], 1e-15)
    start, end = measure.ccs_span(time, current, volts, 0.0, volts[-1])
    assert start == (1 if dip > 0.5 else 4)
    by_hand = sum((current[k] + current[k + 1]) / 2 * PS for k in range(end))
    assert vector["charge_to_end"] == pytest.approx(by_hand, rel=1e-12)
    assert vector["charge_to_end"] - vector["charge"] == pytest.approx(
        0.0 if dip > 0.5 else -(dip + 0.3) * 1e-6 * PS, abs=1e-24)


def test_ccs_span_without_current_raises():
    with pytest.raises(MeasurementError, match="never flows"):
        measure.ccs_span(SPAN_TIME, np.zeros(SPAN_TIME.size), SPAN_VOLTS, 0.0, VDD)


def test_ccs_span_non_finite_sample_raises():
    current = SPAN_CURRENT.copy()
    current[4] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.ccs_span(SPAN_TIME, current, SPAN_VOLTS, 0.0, VDD)


def test_ccs_span_output_short_of_full_swing_raises():
    volts = np.minimum(SPAN_VOLTS, 1.19879)
    with pytest.raises(MeasurementError, match="99.9%"):
        measure.ccs_span(SPAN_TIME, SPAN_CURRENT, volts, 0.0, VDD)


# ------------------------------------------------------------------------------
# CCS resampling
# ------------------------------------------------------------------------------

def pulse(sign=1.0):
    time = np.linspace(0.0, 1 * NS, 2001)
    return time, sign * 1e-3 * (time / 2e-10) * np.exp(1 - time / 2e-10)


def comb(spikes, height=5e-4):
    """Single-sample spikes on a flat floor. Each spike costs three vector points, and at
    the default height carries about 0.4% of the charge, so none may be left out."""
    time = np.linspace(0.0, 1 * NS, 1001)
    current = np.full(time.size, 1e-4)
    current[50 + 40 * np.arange(spikes)] = height
    return time, current


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_resample_vector_keeps_charge_and_peak(sign):
    time, current = pulse(sign)
    picked_time, picked_current, charge_error, peak_error = measure.resample_vector(time, current)

    assert len(picked_time) <= 60
    assert set(picked_time) <= set(time)
    assert picked_time[0] == time[0] and picked_time[-1] == time[-1]
    total = np.trapezoid(current, time)
    kept = np.trapezoid(picked_current, picked_time)
    assert abs(kept - total) / abs(total) <= 0.002
    peak = np.abs(current).max()
    assert abs(np.abs(picked_current).max() - peak) / peak <= 0.003
    assert charge_error == pytest.approx(abs(kept - total) / abs(total))
    assert peak_error <= 0.003


@pytest.mark.parametrize("heights", [(1.0, 0.6), (0.6, 1.0)])
def test_resample_vector_keeps_the_greater_of_two_peaks(heights):
    time = np.linspace(0.0, 1 * NS, 2001)
    hump = lambda centre: np.exp(-(((time - centre) / 5e-11) ** 2))
    current = 1e-3 * (heights[0] * hump(3e-10) + heights[1] * hump(6e-10))
    picked_time, picked_current, _, peak_error = measure.resample_vector(time, current)
    assert np.abs(picked_current).max() == pytest.approx(np.abs(current).max(), rel=0.003)
    assert peak_error <= 0.003


def test_resample_vector_without_current_raises():
    time = np.linspace(0.0, 1 * NS, 101)
    with pytest.raises(MeasurementError, match="no charge"):
        measure.resample_vector(time, np.zeros(time.size))


def test_resample_vector_non_finite_sample_raises():
    time, current = pulse()
    current[100] = np.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.resample_vector(time, current)


def test_resample_vector_just_fits_sixty_points():
    time, current = comb(19)
    picked_time, picked_current, charge_error, _ = measure.resample_vector(time, current)
    assert len(picked_time) <= 60
    assert charge_error <= 0.002


def test_resample_vector_that_cannot_fit_raises():
    time, current = comb(20)
    with pytest.raises(MeasurementError, match="more than 60 points"):
        measure.resample_vector(time, current)


# ------------------------------------------------------------------------------
# Whole vector
# ------------------------------------------------------------------------------

def test_ccs_vector_rejects_wrong_load():
    time = np.linspace(0.0, 2 * NS, 4001)
    tau = 1e-10
    capacitance = 1e-13
    volts = VDD * (1 - np.exp(-time / tau))
    current = capacitance * VDD / tau * np.exp(-time / tau)
    vector = measure.ccs_vector(time, current, volts, 0.0, VDD, capacitance)
    charge = np.trapezoid(vector["current"], vector["time"])
    assert charge == pytest.approx(capacitance * (vector["v_end"] - vector["v_begin"]), rel=0.01)
    with pytest.raises(ChargeError):
        measure.ccs_vector(time, current, volts, 0.0, VDD, capacitance * 1.02)


def test_ccs_vector_with_a_dip_integrates_from_the_starting_rail():
    # the output first dips 20 mV below the rail, then rises to VDD
    time = np.linspace(0.0, 2 * NS, 4001)
    capacitance = 1e-13
    tau = 1e-10
    dip = -0.02 * np.exp(-(((time - 1e-10) / 3e-11) ** 2))
    rise = VDD * (1 - np.exp(-np.clip(time - 2e-10, 0, None) / tau))
    volts = dip + rise
    current = capacitance * np.gradient(volts, time)
    vector = measure.ccs_vector(time, current, volts, 0.0, VDD, capacitance)
    assert vector["v_begin"] == 0.0
    assert vector["time"][0] < 5e-11
    assert min(vector["current"]) < 0
    charge = np.trapezoid(vector["current"], vector["time"])
    assert charge == pytest.approx(capacitance * vector["v_end"], rel=0.01)


# ------------------------------------------------------------------------------
# Running integral
# ------------------------------------------------------------------------------

def test_running_integral_by_hand():
    # trapezoids of 1 s at (2 + 4) / 2 and of 2 s at (4 + 0) / 2, on unequal steps
    found = measure.running_integral([0.0, 1.0, 3.0], [2.0, 4.0, 0.0])
    np.testing.assert_allclose(found, [0.0, 3.0, 7.0], rtol=1e-15, atol=0)
    assert measure.running_integral([0.0, 1.0, 3.0], [2.0, 4.0, 0.0])[-1] == \
        pytest.approx(measure.integrate([0.0, 1.0, 3.0], [2.0, 4.0, 0.0]))


def noisy_pulse(seed, spread=0.01):
    """The pulse with 1% sample noise (fixed seed): no 60 chords follow it within the
    shape aim, and the shape points move the charge."""
    time, current = pulse()
    rng = np.random.default_rng(seed)
    return time, current * (1 + spread * rng.standard_normal(time.size))


@pytest.mark.parametrize("seed", [0, 1])
def test_resample_vector_that_met_the_limits_keeps_that_pick_when_full(seed):
    time, current = noisy_pulse(seed)
    picked_time, picked_current, charge_error, peak_error = measure.resample_vector(time, current)
    assert len(picked_time) <= 60
    total = np.trapezoid(current, time)
    assert abs(np.trapezoid(picked_current, picked_time) - total) / abs(total) <= 0.002
    assert charge_error <= 0.002 and peak_error <= 0.003


def test_resample_vector_follows_the_shape_within_the_aim():
    time, current = pulse()
    picked_time, picked_current, _, _ = measure.resample_vector(time, current)
    rebuilt = np.interp(time, picked_time, picked_current)
    assert np.abs(rebuilt - current).max() <= measure.CCS_SHAPE_AIM * np.abs(current).max()
    assert measure.CCS_SHAPE_AIM == 0.002


def test_vector_of_xnor2_1_pin_b_at_ff_is_scaled_to_its_charge():
    """This vector needs 72 raw samples to keep its charge within 0.2%; the 60 picked
    carry 0.28% too little, so their values are scaled to the raw charge, which moves
    the peak by as much, inside its 0.3%."""
    data = np.loadtxt(CASES / "ccs_vector_xnor2_1_B_ff.csv", delimiter=",", comments="#",
                      skiprows=3)
    time, current = data[:, 0], data[:, 1]
    picked_time, picked_current, charge_error, peak_error = measure.resample_vector(time,
                                                                                    current)
    assert len(picked_time) == 60 and set(picked_time) <= set(time)
    total = np.trapezoid(current, time)
    assert np.trapezoid(picked_current, picked_time) == pytest.approx(total, rel=1e-9)
    assert charge_error <= 1e-9
    assert 0.002 < peak_error <= 0.003
    raw = current[np.isin(time, picked_time)]
    np.testing.assert_allclose(picked_current / raw, picked_current[0] / raw[0], rtol=1e-9)


@pytest.mark.parametrize("tolerance, fits", [(0.0027, False), (0.0029, True)])
def test_scaling_a_full_vector_holds_the_peak_limit(monkeypatch, tolerance, fits):
    # the xnor2_1 vector's 60 picks need a scale of about 1.0028, so a peak limit just
    # below that refuses the vector and one just above takes it
    data = np.loadtxt(CASES / "ccs_vector_xnor2_1_B_ff.csv", delimiter=",", comments="#",
                      skiprows=3)
    monkeypatch.setattr(measure, "CCS_PEAK_TOLERANCE", tolerance)
    if fits:
        _, _, _, peak_error = measure.resample_vector(data[:, 0], data[:, 1])
        assert peak_error <= tolerance
    else:
        with pytest.raises(MeasurementError, match="more than 60 points"):
            measure.resample_vector(data[:, 0], data[:, 1])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_resample_vector_refuses_a_repeated_time_stamp(sign):
    # the step at 3 ns is two samples at one time stamp, on which the resampler once
    # looped without end
    data = np.loadtxt(CASES / "ccs_vector_step_at_repeated_time.csv", delimiter=",",
                      comments="#", skiprows=3)
    time, current = data[:, 0], sign * data[:, 1]
    repeated = int(np.flatnonzero(np.diff(time) == 0)[0]) + 1
    with pytest.raises(MeasurementError, match=f"does not rise at sample {repeated} \\(3e-09 s\\)"):
        measure.resample_vector(time, current)


def test_resample_vector_refuses_time_that_falls():
    time = np.array([0.0, 2e-10, 1e-10, 3e-10])
    with pytest.raises(MeasurementError, match="does not rise at sample 2"):
        measure.resample_vector(time, np.array([1e-4, 1e-3, 5e-4, 0.0]))


def test_resample_vector_whose_first_picks_are_all_its_samples_returns_them():
    # With every segment between adjacent samples the picks are the raw vector itself, so
    # its charge and peak match exactly and no split is ever needed.
    time = np.array([0.0, 1e-10, 2e-10])
    current = np.array([1e-4, 1e-3, 3e-4])
    picked_time, picked_current, charge_error, peak_error = measure.resample_vector(time,
                                                                                    current)
    np.testing.assert_array_equal(picked_time, time)
    np.testing.assert_array_equal(picked_current, current)
    assert charge_error == 0 and peak_error == 0
