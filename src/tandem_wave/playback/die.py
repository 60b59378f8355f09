# ==============================================================================
# die.py    IBIS die model in ngspice behavioural sources
# ==============================================================================

from pathlib import Path

import numpy as np

from .. import measure
from ..edges import Edge, run_edges
from ..ibis import ibs
from ..spice import NotConverged, NotSettled, spice_number

LEAD          = 20e-12      # s of playback before the first coefficient row
PAIRS_PER_LINE = 4
RAMP_SHARE    = 0.6         # 20% to 80% of a straight ramp
CORNER_SHARE  = 0.1         # of the smoothed ramp, at each end
CORNER_STEPS  = 8
KEEP          = 1e12        # ohm, pin to ground
EDGE_STATES   = {"rising": ((1.0, 0.0), (0.0, 1.0)), "falling": ((0.0, 1.0), (1.0, 0.0))}


class PlaybackError(RuntimeError):
    pass


class PlaybackMiss(PlaybackError):
    """The model itself fails on a load: it never converges, settles or crosses."""

    def __init__(self, reason, detail):
        super().__init__(f"{reason}: {detail}")
        self.reason = reason


MISSES = {NotConverged: "no convergence", NotSettled: "not settled"}


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

def point_file(build, point_name, cell_name):
    """The model of a study point is read from that point's own file, never a column."""
    path = Path(build) / "ibis" / point_name / f"{cell_name}.ibs"
    if not path.is_file():
        raise PlaybackError(f"{path} not found: point {point_name} has no IBIS file of its "
                            f"own for {cell_name} (run tandem-wave ibis)")
    return path


def read_model(build, point_name, cell_name):
    try:
        return ibs.read(point_file(build, point_name, cell_name)).model
    except ibs.IbisError as error:
        raise PlaybackError(f"IBIS file of {cell_name} at {point_name} cannot be read: "
                            f"{error}") from None


# ------------------------------------------------------------------------------
# Ramp shapes
# ------------------------------------------------------------------------------

def ramp_shape(rise_time, smoothed=False):
    """Weight from 0 to 1 whose 20% to 80% time is rise_time, as (time, weight) rows.

    The straight ramp lasts rise_time / 0.6. The smoothed ramp keeps the same slope
    between its corners, which are parabolas over its first and last 10%, so its
    20% to 80% time is rise_time too and it lasts rise_time / 0.54.
    """
    if not rise_time > 0:
        raise PlaybackError(f"ramp time {rise_time} s is not positive")
    if not smoothed:
        return np.array([0.0, rise_time / RAMP_SHARE]), np.array([0.0, 1.0])
    length = rise_time / (RAMP_SHARE * (1 - CORNER_SHARE))
    corner = CORNER_SHARE * length
    slope = 1.0 / (length - corner)
    head = np.linspace(0.0, corner, CORNER_STEPS + 1)
    rise = slope * head * head / (2 * corner)
    time = np.concatenate([head, length - head[::-1]])
    weight = np.concatenate([rise, 1.0 - rise[::-1]])
    return time, weight


def ramp_coefficients(edge, rise_time, start, smoothed=False):
    """a(t) and b(t) of a ramp from the edge's initial to its final state, from start."""
    if edge not in EDGE_STATES:
        raise PlaybackError(f"edge '{edge}' is neither rising nor falling")
    time, weight = ramp_shape(rise_time, smoothed)
    (a0, b0), (a1, b1) = EDGE_STATES[edge]
    return start + time, a0 + (a1 - a0) * weight, b0 + (b1 - b0) * weight


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

def _pairs(xs, ys, separator):
    pairs = [f"{spice_number(x)}{separator}{spice_number(y)}" for x, y in zip(xs, ys)]
    joiner = ", " if separator == ", " else " "
    return [joiner.join(pairs[k:k + PAIRS_PER_LINE])
            for k in range(0, len(pairs), PAIRS_PER_LINE)]


def table_source(name, weight, argument, volts, currents):
    """A current source into the pin, weight times a table of the argument voltage."""
    rows = _pairs(volts, currents, ", ")
    lines = [f"{name} pin_dut 0 I = {weight}pwl({argument},"]
    lines += [f"+ {row}," for row in rows[:-1]] + [f"+ {rows[-1]})"]
    return lines


def coefficient_source(name, node, dc_param, time, values):
    rows = _pairs(time, values, " ")
    return [f"{name} {node} 0 dc {{{dc_param}}} pwl("] + [f"+ {row}" for row in rows] + ["+ )"]


def die_lines(model, column, time, a, b, offset):
    """Die model: a(t) I_low(V) + b(t) I_high(V) + I_clamp(V), and C_comp, on pin_dut."""
    time = np.asarray(time, float) + offset
    if time[0] < 0 or np.any(np.diff(time) <= 0):
        raise PlaybackError("coefficient times must rise from zero or later")
    vdd = spice_number(model.voltage_range[column])
    volts = model.voltage
    # Newton starts with both weights at zero, which leaves a capacitive load's pin
    # without a DC path, so 1 Tohm holds it (1 pA at 1 V)
    lines = [f"CCOMP pin_dut 0 {spice_number(model.c_comp[column])}",
             f"RKEEP pin_dut 0 {spice_number(KEEP)}"]
    lines += coefficient_source("VA", "ka", "a_dc", time, a)
    lines += coefficient_source("VB", "kb", "b_dc", time, b)
    lines += table_source("BLOW", "v(ka) * ", "v(pin_dut)", volts, model.pulldown[column])
    lines += table_source("BHIGH", "v(kb) * ", f"{vdd} - v(pin_dut)", volts,
                          model.pullup[column])
    if model.gnd_clamp is not None:
        lines += table_source("BGND", "", "v(pin_dut)", volts, model.gnd_clamp[column])
        lines += table_source("BPOWER", "", f"{vdd} - v(pin_dut)", volts,
                              model.power_clamp[column])
    return lines


# ------------------------------------------------------------------------------
# Playback
# ------------------------------------------------------------------------------

def play(point, model, column, edge, time, a, b, loads, folder, spiceinit, name):
    """Play one edge's coefficients into each load; waveforms with time zero at the
    coefficients' zero, and their DC levels.

    The DC levels are taken with the coefficients' own first and last values, which a
    solved set meets only to within its fit, so that each run settles where it ends.
    """
    if edge not in EDGE_STATES:
        raise PlaybackError(f"edge '{edge}' is neither rising nor falling")
    time = np.asarray(time, float)
    offset = LEAD - min(time[0], 0.0)
    lines = die_lines(model, column, time, a, b, offset)
    first = {"a_dc": float(a[0]), "b_dc": float(b[0])}
    last = {"a_dc": float(a[-1]), "b_dc": float(b[-1])}
    results = {}
    for index, (label, load_lines) in enumerate(loads.items()):
        edges = [Edge(label, initial=first, final=last)]
        try:
            raw = run_edges(point, lines + list(load_lines), first, edges, folder, spiceinit,
                            f"{name}_{index}", offset + time[-1], "playback")
        except tuple(MISSES) as error:
            raise PlaybackMiss(MISSES[type(error)], str(error)) from None
        data = raw[label]
        results[label] = {"time": data["time"] - offset, "voltage": data["v(pin_dut)"],
                          "initial": data["initial"], "final": data["final"]}
    return results


def swing_times(time, voltage, initial, final, fractions=(0.2, 0.5, 0.8)):
    """Times at which the waveform crosses the given shares of its actual swing."""
    if initial == final:
        raise PlaybackError("waveform has no swing")
    rising = final > initial
    times, after = [], None
    for fraction in fractions:
        try:
            crossed = measure.crossing(time, voltage, initial + fraction * (final - initial),
                                       rising, after=after, what="playback")
        except measure.MeasurementError as error:
            raise PlaybackMiss("no crossing", str(error)) from None
        times.append(crossed)
        after = crossed
    return times


def delay_and_slew(wave):
    """Delay from time zero to 50% of the actual swing, slew from 20% to 80%."""
    low, middle, high = swing_times(wave["time"], wave["voltage"], wave["initial"],
                                    wave["final"])
    return middle, high - low
