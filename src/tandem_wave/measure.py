# ==============================================================================
# measure.py    delay, slew, charge and CCS vector measurements
# ==============================================================================

import numpy as np

CCS_START_FRACTION = 0.005
CCS_END_SWING = 0.999
CCS_MAX_POINTS = 60
CCS_CHARGE_TOLERANCE = 0.002
CCS_PEAK_TOLERANCE = 0.003
CCS_SHAPE_AIM = 0.002         # of the peak, largest gap between the raw and the picked current
CHARGE_CHECK_TOLERANCE = 0.01


class MeasurementError(RuntimeError):
    pass


class ChargeError(MeasurementError):
    pass


class TurnBackError(MeasurementError):
    pass


def require_finite(what, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, float))):
            raise MeasurementError(f"{what}: waveform holds a non-finite sample")


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossing(time, value, level, rising, after=None, what="signal"):
    """First time the waveform crosses level in the given direction."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size < 2 or time.size != value.size:
        raise MeasurementError(f"{what}: waveform too short to find a crossing")
    require_finite(what, time, value)
    above = value >= level if rising else value <= level
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), time.size):
        if above[index] and not above[index - 1]:
            v0, v1 = value[index - 1], value[index]
            t0, t1 = time[index - 1], time[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    direction = "rising" if rising else "falling"
    raise MeasurementError(f"{what}: no {direction} crossing of {level:.6g}")


def ramp_times(t_start, ramp, fractions):
    return [t_start + ramp * f for f in fractions]


def full_ramp(slew, thresholds, derate):
    """Full 0-100% time of a straight ramp whose threshold-to-threshold time is slew."""
    lower, upper = thresholds
    if not 0 <= lower < upper <= 1:
        raise MeasurementError(f"slew thresholds {thresholds} are not ordered")
    return slew * derate / (upper - lower)


# ------------------------------------------------------------------------------
# Delay and transition
# ------------------------------------------------------------------------------

def delay_and_slew(time, v_out, t_in_delay, v_low, v_high, rising, delay_pct, lower_pct,
                   upper_pct, derate=1.0):
    """Delay from the input's delay-threshold time, and output slew between thresholds."""
    swing = v_high - v_low
    if swing <= 0:
        raise MeasurementError("output swing is not positive")
    level = lambda pct: v_low + swing * pct / 100.0
    t_out = crossing(time, v_out, level(delay_pct), rising, what="output delay threshold")
    first, last = (lower_pct, upper_pct) if rising else (upper_pct, lower_pct)
    t_first = crossing(time, v_out, level(first), rising, what="output first slew threshold")
    t_last = crossing(time, v_out, level(last), rising, after=t_first,
                      what="output last slew threshold")
    return t_out - t_in_delay, (t_last - t_first) / derate


def check_settled(time, value, v_start, v_final, fractions):
    """The run ended past every level that a measurement reads, and crossed each once.

    A level crossed again after its first pass means the output turned back, so the run
    may have stopped inside a second transition; that is an error, not a measurement.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    require_finite("settle check", time, value)
    if time.size < 2 or time.size != value.size:
        raise MeasurementError("settle check: waveform too short")
    sense = 1.0 if v_final > v_start else -1.0
    for fraction in sorted(fractions):
        level = v_start + fraction * (v_final - v_start)
        past = sense * (value - level) >= 0
        if not past[-1]:
            raise MeasurementError(f"run ended before the output passed {fraction:.1%} of "
                                   f"its swing")
        first = int(np.argmax(past))
        back = np.flatnonzero(~past[first:])
        if back.size:
            raise TurnBackError(
                f"output crosses {fraction:.1%} of its swing again at "
                f"{time[first + back[0]]:.6g} s after passing it at {time[first]:.6g} s")


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def integrate(time, value, t_from=None, t_to=None):
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    require_finite("integral", time, value)
    t_from = time[0] if t_from is None else t_from
    t_to = time[-1] if t_to is None else t_to
    if t_to < t_from:
        raise MeasurementError("integration window is reversed")
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t))


def running_integral(time, value):
    """Trapezoidal integral from the first sample to each sample, zero at the first."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    return np.concatenate([[0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))])


def split_charge(time, current, t_first, t_delay, t_last):
    """Charges of the two halves of an input edge, in time order."""
    if not t_first <= t_delay <= t_last:
        raise MeasurementError("input thresholds are not in time order")
    q1 = integrate(time, current, t_first, t_delay)
    q2 = integrate(time, current, t_delay, t_last)
    return q1, q2


def receiver_capacitances(time, current, vdd, rising, delay_pct, lower_pct, upper_pct,
                          t_ramp_start, ramp):
    """C1 from the first slew threshold crossed to the delay threshold, C2 from there on.

    current is the current into the pin. On a falling edge the first threshold crossed
    is the upper one, so C1 takes the charge between upper and delay thresholds.
    """
    if ramp <= 0:
        raise MeasurementError(f"input ramp time {ramp:.4g} s is not positive")
    if rising:
        first, last = lower_pct, upper_pct
    else:
        first, last = upper_pct, lower_pct
    fraction = lambda pct: pct / 100.0 if rising else 1.0 - pct / 100.0
    t_first, t_delay, t_last = ramp_times(
        t_ramp_start, ramp, [fraction(first), fraction(delay_pct), fraction(last)])
    q1, q2 = split_charge(time, current, t_first, t_delay, t_last)
    step1 = vdd * (delay_pct - first) / 100.0
    step2 = vdd * (last - delay_pct) / 100.0
    return q1 / step1, q2 / step2


# ------------------------------------------------------------------------------
# CCS vectors
# ------------------------------------------------------------------------------

def ccs_span(time, current, v_out, v_start, v_final):
    """Indices of the raw samples that bound the vector.

    The vector opens on the magnitude of the current, so the dip that the input edge
    couples onto the output, which flows against the switching direction, stays in
    the vector and the output integrates from the starting rail.
    """
    require_finite("CCS span", time, current, v_out)
    sense = 1.0 if v_final > v_start else -1.0
    current = np.asarray(current, float)
    if not (sense * current).max() > 0:
        raise MeasurementError("output current never flows in the switching direction")
    magnitude = np.abs(current)
    first_over = int(np.argmax(magnitude > CCS_START_FRACTION * magnitude.max()))
    start = max(first_over - 1, 0)
    target = v_start + CCS_END_SWING * (v_final - v_start)
    passed = (v_out >= target) if v_final > v_start else (v_out <= target)
    passed[:first_over] = False
    if not passed.any():
        raise MeasurementError("output never passes 99.9% of its swing")
    end = int(np.argmax(passed))
    if end <= start + 1:
        raise MeasurementError("CCS vector span holds too few samples")
    return start, end


def resample_vector(time, current):
    """Pick raw samples so that charge and peak stay within the CCS limits.

    Once the limits are met, points go where the straight lines between picked samples
    stray most from the raw current, until they stray less than CCS_SHAPE_AIM of the
    peak or the vector holds CCS_MAX_POINTS. Chords through a bowed current cut under it,
    which a reader plays back as a slower edge: at an aim of 1% the playback of a grid
    point's own vector came out about 0.5% slow in slew (sg13g2_inv_1 at ss), at 0.2%
    about 0.1%. Where the shape points move the charge past its limit again and the
    vector is full, the last pick that met both limits stands. A full vector that never
    met the charge limit (a long tail beside a short edge) has its values scaled so that
    it carries the raw charge, where the peak then stays within its limit; else it is an
    error.
    """
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    require_finite("CCS vector", time, current)

    # a repeated time stamp would make a segment of two neighbouring samples lose
    # charge, which no pick can mend
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        raise MeasurementError(f"CCS vector time does not rise at sample {stalled[0] + 1} "
                               f"({time[stalled[0] + 1]:.9g} s)")
    total = np.trapezoid(current, time)
    peak_index = int(np.argmax(np.abs(current)))
    peak = abs(current[peak_index])
    if total == 0 or peak == 0:
        raise MeasurementError("CCS vector carries no charge")
    chosen = sorted({0, peak_index, time.size - 1})
    last_met = None
    while True:
        picked_t, picked_i = time[chosen], current[chosen]
        charge_error = abs(np.trapezoid(picked_i, picked_t) - total) / abs(total)
        peak_error = abs(np.abs(picked_i).max() - peak) / peak
        rebuilt = np.interp(time, picked_t, picked_i)
        deviation = np.abs(rebuilt - current)
        limits_met = charge_error <= CCS_CHARGE_TOLERANCE and peak_error <= CCS_PEAK_TOLERANCE
        if limits_met:
            last_met = (picked_t, picked_i, charge_error, peak_error)
        if limits_met and (deviation.max() <= CCS_SHAPE_AIM * peak
                           or len(chosen) >= CCS_MAX_POINTS):
            return last_met
        if len(chosen) >= CCS_MAX_POINTS:
            if last_met is not None:
                return last_met
            scaled = picked_i * total / np.trapezoid(picked_i, picked_t)
            scaled_peak = abs(np.abs(scaled).max() - peak) / peak
            if scaled_peak <= CCS_PEAK_TOLERANCE:
                scaled_charge = abs(np.trapezoid(scaled, picked_t) - total) / abs(total)
                return picked_t, scaled, scaled_charge, scaled_peak
            raise MeasurementError(
                f"CCS vector needs more than {CCS_MAX_POINTS} points "
                f"(charge {charge_error:.3%}, peak {peak_error:.3%})")

        # split the segment that loses most charge, or else the worst shaped one
        excess = running_integral(time, rebuilt - current)
        segment_error = np.abs(np.diff(excess[chosen]))
        if limits_met:
            worst = int(np.argmax(deviation))
        else:
            # a segment of two neighbouring samples loses no charge, so the worst one
            # always holds a sample to pick
            k = int(np.argmax(segment_error))
            a, b = chosen[k], chosen[k + 1]
            worst = a + 1 + int(np.argmax(deviation[a + 1:b]))
        chosen = sorted(set(chosen) | {worst})


def check_vector_charge(time, current, capacitance, v_begin, v_end):
    """The vector's charge equals C times its own voltage change."""
    require_finite("CCS charge check", time, current)
    charge = np.trapezoid(current, time)
    expected = capacitance * (v_end - v_begin)
    if expected == 0:
        raise MeasurementError("vector has no voltage change")
    error = (charge - expected) / expected
    if abs(error) > CHARGE_CHECK_TOLERANCE:
        raise ChargeError(
            f"CCS charge {charge:.4e} C differs from C*dV {expected:.4e} C by {error:+.2%}")
    return error


def ccs_vector(time, current, v_out, v_start, v_final, capacitance):
    """The vector of one edge, its charge checked against C times the change from the
    starting rail, which is where a reader integrates it from."""
    start, end = ccs_span(time, current, v_out, v_start, v_final)
    t = time[start:end + 1]
    i = current[start:end + 1]
    check_vector_charge(t, i, capacitance, v_start, v_out[end])
    picked_t, picked_i, charge_error, peak_error = resample_vector(t, i)
    return {"time": picked_t, "current": picked_i, "charge": float(np.trapezoid(i, t)),
            "charge_to_end": float(np.trapezoid(current[:end + 1], time[:end + 1])),
            "charge_error": charge_error,
            "peak_error": peak_error, "v_begin": float(v_start),
            "v_end": float(v_out[end])}
