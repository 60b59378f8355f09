# ==============================================================================
# ccs.py    CCS output current vectors played back in ngspice
# ==============================================================================

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from scipy.optimize import brentq

from .. import measure
from ..liberty.arcs import cap_scale, current_scale, thresholds, time_scale
from ..spice import SimulationError, read_wrdata, render, run_deck, spice_number

VOLT_ROWS     = 361         # voltage axis of the surface, between the margins
VOLT_MARGIN   = 0.25        # of VDD, beyond both rails
VOLT_OUTER    = 3           # rows out to -VDD and to 2 VDD
ROW_VOLTS     = 0.005       # of VDD, largest move of a trajectory between time rows
MAX_ROWS      = 6000
HALF_SAMPLES  = 4001
SWING_LIMIT   = 0.05        # of the swing, where a vector's own charge leaves it
TAIL_WINDOW   = 40e-9       # s after the heaviest vector's end
LEAD          = 10e-12      # s before the earliest vector sample
MAX_STEP      = 1e-12
MIN_STEP      = 0.05e-12
STEPS_PER_EDGE = 200
EDGES         = ("rise", "fall")
OWN_WINDOW    = (0.05, 0.30)    # of the lightest load's swing, where its share is read
OWN_REFERENCES = 3              # heavier loads the lightest is compared with
OWN_STEADY    = 1.5             # largest ratio of the window's two halves
DIP_STEPS     = 41              # steps of an edge's dip, in time
RISE_STEPS    = 121             # steps of an edge's rise, in share and in time
RECOVERY      = 0.1             # steps of the rise back to the starting rail
SETTLED_SAMPLES = 200           # moments of each vector once its driver is static
STATIC_SPREAD = 0.01            # of the peak current, largest departure from the static curve
STATIC_STEPS  = 50              # moments tried between the input's end and the heaviest's
STATIC_LOADS  = 3               # trajectories still moving that a static curve needs
SWING_FLOOR   = 1e-6            # of VDD, the least swing between the two levels


class CcsError(RuntimeError):
    pass


class CcsMiss(CcsError):
    """The playback never crosses a threshold or never settles: a measured miss."""


@dataclass
class Vectors:
    """output_current vectors of one arc and edge, in SI units, keyed by (slew, load) index."""
    slews: list
    loads: list
    reference: dict
    time: dict
    current: dict


# ------------------------------------------------------------------------------
# Vectors from a Liberty file or from stored arc results
# ------------------------------------------------------------------------------

VECTOR_KEYS    = ("reference_time", "index_1", "index_2", "index_3", "values")
MISSING_LISTED = 6          # grid holes named in one error


def _timing_group(cell, pin, when, path):
    outputs = [p for p in cell.get_groups("pin")
               if str(p.get("direction")).strip('"') == "output"]
    if len(outputs) != 1:
        raise CcsError(f"{path}: cell {cell.args[0]} has {len(outputs)} output pins")
    for group in outputs[0].get_groups("timing"):
        related = str(group.get("related_pin")).strip('"')
        condition = group.get("when")
        condition = str(condition).strip('"') if condition is not None else ""
        if related == pin and condition == when:
            return group
    raise CcsError(f"{path}: cell {cell.args[0]} has no timing group from {pin}"
                   + (f" when {when}" if when else ""))


@functools.lru_cache(maxsize=8)
def _parsed(path_text, stamp):
    try:
        return parse_liberty(Path(path_text).read_text())
    except Exception as error:
        raise CcsError(f"{path_text}: library cannot be parsed ({error})") from None


def parse_library(path):
    """Parsed library, read once per file version, because a parse takes seconds."""
    path = Path(path).resolve()
    if not path.is_file():
        raise CcsError(f"library {path} not found")
    status = path.stat()
    return _parsed(str(path), (status.st_mtime_ns, status.st_size))


def read_vectors(path, cell_name, pin, edge, when=""):
    """Vectors of a written library, converted from its own units to SI.

    The gate asks for the same arc many times, so the vectors are read once per file
    version and each caller gets its own copy of the grid around read-only arrays.
    """
    if edge not in EDGES:
        raise CcsError(f"edge '{edge}' is neither rise nor fall")
    parse_library(path)
    status = Path(path).resolve().stat()
    found = _read_vectors(str(path), (status.st_mtime_ns, status.st_size), cell_name, pin,
                          edge, when)
    return Vectors(list(found.slews), list(found.loads), dict(found.reference),
                   dict(found.time), dict(found.current))


@functools.lru_cache(maxsize=64)
def _read_vectors(path_text, stamp, cell_name, pin, edge, when):
    path = Path(path_text)
    library = parse_library(path)
    time_unit, cap_unit, current_unit = _library_scales(library, path)
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell_name]
    if not cells:
        raise CcsError(f"{path}: no cell {cell_name}")
    if len(cells) > 1:
        raise CcsError(f"{path}: {len(cells)} cells named {cell_name}")
    cell = cells[0]
    timing = f"{cell_name}/{pin}" + (f" when {when}" if when else "")
    group = f"{timing} output_current_{edge}"
    groups = _timing_group(cell, pin, when, path).get_groups(f"output_current_{edge}")
    if len(groups) != 1:
        raise CcsError(f"{path}: {timing} has no output_current_{edge}")
    found = {}
    try:
        for number, vector in enumerate(groups[0].get_groups("vector"), 1):
            absent = [key for key in VECTOR_KEYS if vector.get(key) is None]
            if absent:
                raise CcsError(f"{path}: {group} vector {number} has no "
                               f"{', '.join(absent)}")
            slew = float(vector.get_array("index_1").flatten()[0]) * time_unit
            load = float(vector.get_array("index_2").flatten()[0]) * cap_unit
            time = vector.get_array("index_3").flatten().astype(float) * time_unit
            current = vector.get_array("values").flatten().astype(float) * current_unit
            if (slew, load) in found:
                raise CcsError(f"{path}: {group} holds two vectors at slew {slew:.4g} s, "
                               f"load {load:.4g} F")
            found[(slew, load)] = (float(vector["reference_time"]) * time_unit, time, current)
    except (TypeError, ValueError, KeyError, AttributeError) as error:
        raise CcsError(f"{path}: {group} cannot be read ({error})") from None
    vectors = _grid_of(found, f"{path}: {group}")
    for arrays in (vectors.time, vectors.current):
        for array in arrays.values():
            array.flags.writeable = False
    return vectors


def _library_scales(library, path):
    """Seconds, farads and amperes per library unit, by the writer's own conversions."""
    header = {}
    try:
        for key in ("time_unit", "current_unit"):
            text = str(library[key]).strip('"')
            number = text.rstrip("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ")
            header[key] = {"scale": float(number), "unit": text[len(number):]}
        load = library.get("capacitive_load_unit")
        header["capacitive_load_unit"] = {"scale": float(load[0]), "unit": str(load[1])}
        return time_scale(header), cap_scale(header), current_scale(header)
    except (TypeError, ValueError, KeyError, IndexError) as error:
        raise CcsError(f"{path}: library units cannot be read ({error})") from None


def _listed(name, values, unit):
    numbers = ", ".join(f"{value:.4g}" for value in values)
    return f"{name}{'s' if len(values) > 1 else ''} {numbers} {unit}"


def _grid_of(found, what):
    slews = sorted({key[0] for key in found})
    loads = sorted({key[1] for key in found})

    # at least two slews and two loads, every pair of them with a vector
    if not found:
        raise CcsError(f"{what} holds no vector")
    if len(slews) < 2 or len(loads) < 2:
        raise CcsError(f"{what} holds vectors at {_listed('slew', slews, 's')} and "
                       f"{_listed('load', loads, 'F')}, and a grid needs at least two "
                       f"slews and two loads")
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in found]
    if missing:
        pairs = [f"slew {slew:.4g} s with load {load:.4g} F"
                 for slew, load in missing[:MISSING_LISTED]]
        if len(missing) > MISSING_LISTED:
            pairs.append(f"{len(missing) - MISSING_LISTED} more")
        raise CcsError(f"{what} has no vector at {len(missing)} of the {len(slews)} by "
                       f"{len(loads)} points of its slew and load grid: {', '.join(pairs)}")

    vectors = Vectors(slews, loads, {}, {}, {})
    for (slew, load), (reference, time, current) in found.items():
        key = (slews.index(slew), loads.index(load))
        if time.size < 2 or time.size != current.size or np.any(np.diff(time) <= 0) \
                or not np.all(np.isfinite(current)):
            raise CcsError(f"{what} vector at slew {slew:.4g} s, load {load:.4g} F is garbled")
        vectors.reference[key], vectors.time[key], vectors.current[key] = reference, time, current
    return vectors


def stored_vectors(pin_data, state, edge):
    """Vectors of stored arc results (SI units) of one side state and output edge."""
    slots = pin_data["states"][state][edge]["ccs"]
    found = {}
    for i, slew in enumerate(pin_data["slews"]):
        for j, load in enumerate(pin_data["loads"]):
            vector = slots[i][j]
            if vector is None:
                raise CcsError(f"{pin_data['pin']}: no CCS vector at ({i}, {j})")
            found[(float(slew), float(load))] = (vector["reference_time"],
                                                 np.asarray(vector["time"], float),
                                                 np.asarray(vector["current"], float))
    return _grid_of(found, f"{pin_data['pin']} {edge}")


# ------------------------------------------------------------------------------
# Current surface over pin voltage and time
# ------------------------------------------------------------------------------

@dataclass
class Trajectory:
    """One load's vector as a trajectory: time from reference, current and pin voltage
    at its samples, the voltage integrated from the starting rail."""
    time: np.ndarray
    current: np.ndarray
    voltage: np.ndarray
    load: float

    def at(self, moments):
        """Pin voltage and current at any moments inside the vector, exactly: the
        current is linear between samples, so the voltage is quadratic."""
        moments = np.asarray(moments, float)
        k = np.clip(np.searchsorted(self.time, moments, side="right") - 1, 0,
                    self.time.size - 2)
        span = self.time[k + 1] - self.time[k]
        step = moments - self.time[k]
        slope = (self.current[k + 1] - self.current[k]) / span
        current = self.current[k] + slope * step
        voltage = self.voltage[k] + (self.current[k] * step + slope * step * step / 2) / self.load
        return voltage, current


def check_swing(paths, v_start, v_final):
    """Every vector must carry its load from rail to rail, within SWING_LIMIT.

    The characteriser holds the charge within 1%, so a vector that ends far from the
    final rail comes from a broken library, and no surface can be built from it:
    the case is a miss.
    """
    for path in paths:
        share = (path.voltage[-1] - v_start) / (v_final - v_start)
        if not abs(share - 1) <= SWING_LIMIT:
            raise CcsMiss(f"the vector of load {path.load:.4g} F carries its load to "
                          f"{share:.4g} of the swing")


def trajectories(vectors, slew_index, v_start, own=0.0):
    """One Trajectory for each load of a slew index, from the starting rail.

    With the pin's own capacitance (own, F) each trajectory carries the driver's whole
    current into the load and own together: the pin voltage is the load's, and the
    current is the vector's times (1 + own / load).
    """
    paths = []
    for j, load in enumerate(vectors.loads):
        key = (slew_index, j)
        time, current = vectors.time[key], vectors.current[key]
        charge = measure.running_integral(time, current)
        paths.append(Trajectory(time - vectors.reference[key], current * (1 + own / load),
                                v_start + charge / load, load + own))
    return paths


def share_of_light(paths, sampled, low, high):
    """Own capacitance (F) from the lightest load's window between shares low and high of
    its swing (sampled: its swing_samples), the median of one value for each of the next
    OWN_REFERENCES loads.

    Where the output stage's current does not depend on the pin voltage, each load takes
    the share load / (load + own) of it, so the lightest load's charge over the window
    against a heavier load's charge over the same moments gives own.
    """
    light = paths[0]
    moments, share, current = sampled
    past = np.flatnonzero(share >= high)
    end = past[0] if past.size else 0
    inside = share[:end] > low
    window, light_current = moments[:end][inside], current[:end][inside]
    if window.size < 2:
        raise CcsError(f"the vector of the lightest load {light.load:.4g} F never passes "
                       f"{low:.1%} to {high:.1%} of its swing")
    values = []
    for heavy in paths[1:1 + OWN_REFERENCES]:
        _, heavy_current = heavy.at(window)
        heavy_current = np.where((window >= heavy.time[0]) & (window <= heavy.time[-1]),
                                 heavy_current, 0.0)
        ratio = np.trapezoid(light_current, window) / np.trapezoid(heavy_current, window)
        values.append(light.load * heavy.load * (1 - ratio) / (ratio * heavy.load - light.load))
    return float(np.median(values))


def own_capacitance(vectors, v_start, v_final):
    """The driver pin's own capacitance (F), read from the vectors of the fastest slew.

    A vector holds the current into its load only; the rest of the driver's current
    charges the pin's own capacitance (diffusion and the output stage's gate-drain
    capacitance). Early in a fast edge, while the lightest load's pin is between 5% and
    30% of its swing, a CMOS output stage is saturated and its current does not depend
    on the pin voltage, so the loads' shares of it give own (share_of_light); the median
    over OWN_REFERENCES heavier loads stands.

    The same value must come from both halves of that window, within OWN_STEADY. A
    driver whose current falls as the pin moves (a resistor) gives a much larger value
    in the second half, and one whose lightest load carries the larger share gives none
    at all; their vectors show no saturated stage, no own capacitance is read from them,
    and the surface holds the load's current alone (0 is returned). A value that cannot
    be computed is an error.
    """
    paths = trajectories(vectors, 0, v_start)
    check_swing(paths, v_start, v_final)
    sampled = swing_samples(paths[0], v_start, v_final)
    low, high = OWN_WINDOW
    middle = (low + high) / 2
    own = share_of_light(paths, sampled, low, high)
    halves = [share_of_light(paths, sampled, low, middle),
              share_of_light(paths, sampled, middle, high)]
    values = [own] + halves
    if not all(np.isfinite(values)):
        raise CcsError(f"the vectors of the fastest slew give no readable own capacitance "
                       f"({', '.join(f'{v:.4g}' for v in values)} F)")
    if min(values) <= 0 or max(halves) > OWN_STEADY * min(halves):
        return 0.0
    return own


def time_rows(paths, vdd, start=None):
    """The vectors' own sample times (or the times start gives), halved until no
    trajectory moves more than ROW_VOLTS of VDD from one row to the next."""
    rows = np.unique(np.concatenate([path.time for path in paths] if start is None
                                    else [start]))
    while True:
        moves = np.zeros(rows.size - 1)
        for path in paths:
            inside = np.clip(rows, path.time[0], path.time[-1])
            voltage, _ = path.at(inside)
            moves = np.maximum(moves, np.abs(np.diff(voltage)))
        split = moves > ROW_VOLTS * vdd
        if not split.any():
            return rows
        rows = np.unique(np.concatenate([rows, (rows[:-1][split] + rows[1:][split]) / 2]))
        if rows.size > MAX_ROWS:
            raise CcsError(f"CCS surface needs more than {MAX_ROWS} time rows")


def samples(paths, rows, v_start, v_final):
    """Pin voltage and current of every load at every row, and where each is defined.

    A load before its vector sits at the starting rail with no current. After it the
    load has reached the final rail, where the final-rail sample stands for it.
    """
    volts = np.empty((rows.size, len(paths)))
    currents = np.empty((rows.size, len(paths)))
    valid = np.ones((rows.size, len(paths)), bool)
    for j, path in enumerate(paths):
        voltage, current = path.at(np.clip(rows, path.time[0], path.time[-1]))
        before, after = rows < path.time[0], rows > path.time[-1]
        voltage[before], current[before] = v_start, 0.0
        volts[:, j], currents[:, j] = voltage, current
        valid[after, j] = False
    return volts, currents, valid


def slice_curve(axis, volts, currents, valid, v_final, rising):
    """The driver's I-V curve at one moment on the voltage axis.

    A dozen loads sample the curve sparsely, and straight lines between the samples cut
    under it where it bends, most near the final rail. The curve is the monotone cubic
    (PCHIP) through the samples, which follows the bend and never overshoots them.

    The final rail carries no current, and so does every voltage past it: a vector
    may end a charge tolerance beyond the rail with a tail of microamperes, which,
    held further out, would carry a light load away. Toward the starting rail the
    outermost sample is held.
    """
    return slice_curves(axis, volts[None], currents[None], valid[None], v_final, rising)[0]


def slice_curves(axis, volts, currents, valid, v_final, rising):
    """slice_curve of every row of volts, currents and valid at once."""
    beyond = (volts < v_final) if rising else (volts > v_final)
    keep = valid & beyond
    rail = np.full((volts.shape[0], 1), v_final)
    points = np.concatenate([np.where(keep, volts, np.inf), rail], axis=1)
    values = np.concatenate([np.where(keep, currents, 0.0), np.zeros_like(rail)], axis=1)
    x, y, count = merged(points, values)
    last = x[np.arange(x.shape[0]), count - 1]
    inside = np.clip(axis[None, :], x[:, :1], last[:, None])
    curve = pchip(x, y, count, inside)
    curve[:, (axis >= v_final) if rising else (axis <= v_final)] = 0.0
    return curve


def merged(points, values):
    """Each row's finite points in rising order, equal points merged to the mean of their
    values, and how many are left in each row (the rest of the row is infinite)."""
    rows, width = points.shape
    order = np.argsort(points, axis=1, kind="stable")
    points = np.take_along_axis(points, order, 1)
    values = np.take_along_axis(values, order, 1)
    finite = np.isfinite(points)
    new = finite & np.concatenate([np.ones((rows, 1), bool), points[:, 1:] != points[:, :-1]],
                                  axis=1)
    slot = ((np.arange(rows) * width)[:, None] + np.cumsum(new, axis=1) - 1)[finite]
    sums = np.bincount(slot, weights=values[finite], minlength=rows * width)
    counts = np.bincount(slot, minlength=rows * width)
    x = np.full(rows * width, np.inf)
    x[slot] = points[finite]
    y = np.where(counts > 0, sums / np.maximum(counts, 1), 0.0)
    return x.reshape(rows, width), y.reshape(rows, width), new.sum(axis=1)


def pchip(x, y, count, at):
    """Monotone cubic through the first count points of each row of x (rising) and y,
    read at the positions of the same row of at, all inside them. A row of two points is
    a straight line and a row of one a constant.

    The arithmetic is that of scipy's PchipInterpolator, written out because the
    surface needs one curve per time row and scipy takes a millisecond for each.
    """
    rows, width = x.shape
    row = np.arange(rows)
    with np.errstate(divide="ignore", invalid="ignore"):
        h = np.diff(x, axis=1)
        slope = np.diff(y, axis=1) / h

        # interior derivatives, the weighted harmonic mean of the two slopes
        sign = np.sign(slope)
        flat = (sign[:, 1:] != sign[:, :-1]) | (slope[:, 1:] == 0) | (slope[:, :-1] == 0)
        w1 = 2 * h[:, 1:] + h[:, :-1]
        w2 = h[:, 1:] + 2 * h[:, :-1]
        mean = (w1 / slope[:, :-1] + w2 / slope[:, 1:]) / (w1 + w2)
        interior = np.arange(1, width - 1)[None, :] <= (count - 2)[:, None]
        derivative = np.zeros_like(x)
        derivative[:, 1:-1] = np.where(interior & ~flat, 1.0 / mean, 0.0)

        # end derivatives, one-sided from three points
        cubic = count >= 3
        last = np.minimum(np.maximum(count - 1, 2), width - 1)
        for end, near, far in ((np.zeros_like(last), 0, 1), (last, last - 1, last - 2)):
            h0, h1 = h[row, near], h[row, far]
            m0, m1 = slope[row, near], slope[row, far]
            value = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
            steep = (np.sign(m0) != np.sign(m1)) & (np.abs(value) > 3 * np.abs(m0))
            value = np.where(np.sign(value) != np.sign(m0), 0.0, np.where(steep, 3 * m0, value))
            derivative[row[cubic], end[cubic]] = value[cubic]
        straight = count == 2
        derivative[straight, 0] = derivative[straight, 1] = slope[straight, 0]

        # Hermite cubic of each interval
        k = (x[:, None, :] <= at[:, :, None]).sum(axis=2) - 1
        k = np.clip(k, 0, np.maximum(count - 2, 0)[:, None])
        pick = lambda values: np.take_along_axis(values, k, 1)
        t = (derivative[:, :-1] + derivative[:, 1:] - 2 * slope) / h
        c0, c1 = t / h, (slope - derivative[:, :-1]) / h - t
        step = at - pick(x)
        curve = ((pick(c0) * step + pick(c1)) * step + pick(derivative)) * step + pick(y)
    return np.where((count == 1)[:, None], y[:, :1], curve)


def voltage_axis(vdd):
    """Dense between the margins, sparse out to -VDD and 2 VDD, so that a pin that
    strays past the margins still finds the table."""
    inner = np.linspace(-VOLT_MARGIN * vdd, (1 + VOLT_MARGIN) * vdd, VOLT_ROWS)
    below = np.linspace(-vdd, inner[0], VOLT_OUTER + 1)[:-1]
    above = np.linspace(inner[-1], 2 * vdd, VOLT_OUTER + 1)[1:]
    return np.concatenate([below, inner, above])


def swing_samples(path, v_start, v_final):
    """HALF_SAMPLES moments across a trajectory, with its share of the swing and its
    current at each."""
    moments = np.linspace(path.time[0], path.time[-1], HALF_SAMPLES)
    voltage, current = path.at(moments)
    return moments, (voltage - v_start) / (v_final - v_start), current


@dataclass
class Progress:
    """A trajectory through its edge: the dip from the vector's start to its lowest
    share, stepped in time, then the rise from there, read at any step u from 0 to 1.
    The rise back to the starting rail takes the steps up to RECOVERY, the rest of the
    swing the steps after it, so that two edges share every level of the swing at the
    same step."""
    path: Trajectory
    dip_time: np.ndarray
    dip_length: float           # s, from the vector's start to its lowest share
    rise_moments: np.ndarray    # dense moments of the rise
    rise_shares: np.ndarray     # their shares, strictly increasing
    swing: float                # V, the signed swing

    def shares(self, steps):
        """Share of the swing at each step, and its change per step."""
        lowest, last = self.rise_shares[0], self.rise_shares[-1]
        below = min(lowest, 0.0)
        back = np.where(steps <= RECOVERY, below + (0.0 - below) * steps / RECOVERY, 0.0)
        up = np.where(steps > RECOVERY, (steps - RECOVERY) / (1 - RECOVERY) * last, 0.0)
        share = np.maximum(back + up, lowest)
        per_step = np.where(steps <= RECOVERY, (0.0 - below) / RECOVERY, last / (1 - RECOVERY))
        return share, per_step

    def steps(self, moments):
        """The steps that the edge reaches at the moments."""
        share = np.interp(moments, self.rise_moments, self.rise_shares)
        lowest, last = self.rise_shares[0], self.rise_shares[-1]
        below = min(lowest, 0.0)
        back = RECOVERY * (share - below) / (0.0 - below) if below < 0 else np.zeros_like(share)
        up = RECOVERY + (1 - RECOVERY) * share / last
        return np.clip(np.where(share < 0, back, up), 0.0, 1.0)

    def at_steps(self, steps):
        """Time, current and share change per step of the rise at the steps."""
        share, per_step = self.shares(steps)
        time = np.interp(share, self.rise_shares, self.rise_moments)
        return time, self.path.at(time)[1], per_step


def progress(path, v_start, v_final):
    """A trajectory split at its lowest share into its dip and its rise. One that never
    crosses half its swing after its start has no edge to mix and is refused."""
    moments, share, _ = swing_samples(path, v_start, v_final)
    passed = np.flatnonzero(share >= 0.5)
    if passed.size == 0 or passed[0] == 0:
        raise CcsError("a vector never crosses half its swing")
    low = int(np.argmin(share))
    dip_time = moments[0] + np.linspace(0.0, 1.0, DIP_STEPS) * (moments[low] - moments[0])
    # the rise, made strictly increasing so that it can be read backwards
    rising = np.maximum.accumulate(share[low:])
    rising = rising + np.arange(rising.size) * 1e-12
    return Progress(path, dip_time, float(moments[low] - moments[0]), moments[low:], rising,
                    v_final - v_start)


def rise_steps(a, b):
    """Steps where both edges are read: RISE_STEPS even steps, and the steps that each
    edge reaches at RISE_STEPS even steps of its own time, so that the samples are close
    where the share moves fast and where it moves slowly."""
    even = np.linspace(0.0, 1.0, RISE_STEPS)
    own = [edge.steps(edge.rise_moments[0] + even * (edge.rise_moments[-1]
                                                     - edge.rise_moments[0]))
           for edge in (a, b)]
    return np.unique(np.concatenate([even] + own))[1:]


def between_slews(lower, upper, share, v_start, v_final):
    """Trajectories at a slew between two indices, load by load.

    Each pair is taken step by step through its edge (progress): the dip at the same
    fractions of its length, the rise at the same steps, which above the starting rail
    are the same levels of the swing. The time of each step is mixed by the slew share,
    and so is the change per step, so the current is the mixed change over the mixed
    time per step (each edge's time per step is its change per step over its current).
    The voltage is the integral of that current from the starting rail. An edge
    between two slews is so placed and shaped between the two, as linear
    interpolation of the tables places its delay and its slew, instead of being the
    sum of two shifted currents.
    """
    mixed = []
    mix = lambda x, y: (1 - share) * x + share * y
    for low, high in zip(lower, upper):
        a, b = progress(low, v_start, v_final), progress(high, v_start, v_final)
        lengths = mix(a.dip_length, b.dip_length)
        dip_a, dip_b = low.at(a.dip_time)[1], high.at(b.dip_time)[1]
        if lengths > 0:
            dip_current = mix(dip_a * a.dip_length, dip_b * b.dip_length) / lengths
        else:
            dip_current = mix(dip_a, dip_b)
        steps = rise_steps(a, b)
        time_a, current_a, per_a = a.at_steps(steps)
        time_b, current_b, per_b = b.at_steps(steps)
        charge = low.load * abs(a.swing)
        floor = 1e-9 * max(np.abs(current_a).max(), np.abs(current_b).max())
        slope_a = np.maximum(np.abs(current_a), floor) / charge       # share per second
        slope_b = np.maximum(np.abs(current_b), floor) / charge
        per_step = mix(per_a, per_b)
        seconds = mix(per_a / slope_a, per_b / slope_b)
        keep = per_step > 0
        rise_current = np.sign(a.swing) * charge * per_step[keep] / seconds[keep]
        time = np.concatenate([mix(a.dip_time, b.dip_time), mix(time_a, time_b)[keep]])
        current = np.concatenate([dip_current, rise_current])
        time, first = np.unique(time, return_index=True)
        current = current[first]
        integral = measure.running_integral(time, current)
        mixed.append(Trajectory(time, current, v_start + integral / low.load, low.load))
    return mixed


def rails(vdd, rising):
    """Starting and final rail of an output edge."""
    return (0.0, vdd) if rising else (vdd, 0.0)


def surface(vectors, slew, vdd, rising, own=0.0):
    """Current over (time from reference, pin voltage) at the input slew.

    Between two slew indices the trajectories are mixed load by load (between_slews).
    The rows run until the heaviest vector ends. Each row is the I-V curve through the
    loads' samples at that moment (slice_curve).

    With the pin's own capacitance (own, F) the surface holds the driver's whole current
    (trajectories), and the playback deck puts own on the pin beside the load.
    """
    rows, axis, sampled = surface_samples(vectors, slew, vdd, rising, own)
    return rows, axis, slices(axis, sampled, vdd, rising)


def surface_samples(vectors, slew, vdd, rising, own=0.0):
    """Time rows and voltage axis of the surface at the input slew, and every load's pin
    voltage and current at each row (samples)."""
    slews = vectors.slews
    if not slews[0] <= slew <= slews[-1]:
        raise CcsError(f"slew {slew:.4g} s lies outside the index {slews[0]:.4g} to "
                       f"{slews[-1]:.4g} s")
    v_start, v_final = rails(vdd, rising)
    start = None
    if slew in slews:
        paths = trajectories(vectors, slews.index(slew), v_start, own)
        check_swing(paths, v_start, v_final)
    else:
        k = int(np.searchsorted(slews, slew)) - 1
        share = (slew - slews[k]) / (slews[k + 1] - slews[k])
        lower = trajectories(vectors, k, v_start, own)
        upper = trajectories(vectors, k + 1, v_start, own)
        check_swing(lower + upper, v_start, v_final)
        paths = between_slews(lower, upper, share, v_start, v_final)
        # the mixed edges are sampled densely, so the rows start from the two indices'
        # own vector times, which span them, and are halved where the mixed edges move
        start = np.concatenate([path.time for path in lower + upper])
    rows = time_rows(paths, vdd, start)
    return rows, voltage_axis(vdd), samples(paths, rows, v_start, v_final)


def slices(axis, sampled, vdd, rising, computed=None):
    """The I-V curve of each time row (slice_curve), or of the rows that the mask computed
    selects, the rest left at zero for the caller to fill."""
    volts, currents, valid = sampled
    _, v_final = rails(vdd, rising)
    chosen = np.arange(volts.shape[0]) if computed is None else np.flatnonzero(computed)
    table = np.zeros((volts.shape[0], axis.size))
    table[chosen] = slice_curves(axis, volts[chosen], currents[chosen], valid[chosen], v_final,
                                 rising)
    return table


# ------------------------------------------------------------------------------
# Static driver before and after the edge
# ------------------------------------------------------------------------------

def input_window(slew, header):
    """Seconds from the input's start to its reference crossing, and from that crossing
    to its end, of a straight ramp of the slew. The input edge of an arc follows its
    sense, so each is the longer of a rising and a falling input."""
    before, after = 0.0, 0.0
    for rising in (True, False):
        limits = thresholds(header, rising)
        ramp = measure.full_ramp(slew, (limits["lower"] / 100, limits["upper"] / 100),
                                 header["slew_derate_from_library"])
        crossed = limits["input"] / 100 if rising else 1 - limits["input"] / 100
        before, after = max(before, ramp * crossed), max(after, ramp * (1 - crossed))
    return before, after


def settled_samples(paths, start):
    """Pin voltage and current of every trajectory from a moment on, SETTLED_SAMPLES
    each, and how many trajectories gave them."""
    volts, currents = [], []
    for path in paths:
        if path.time[-1] <= start:
            continue
        voltage, current = path.at(np.linspace(max(start, path.time[0]), path.time[-1],
                                                SETTLED_SAMPLES))
        volts.append(voltage)
        currents.append(current)
    if not volts:
        return np.empty(0), np.empty(0), 0
    return np.concatenate(volts), np.concatenate(currents), len(volts)


def binned(volts, currents, width):
    """Mean voltage and current of the samples in each bin of the width, in rising
    voltage."""
    bins = np.round(volts / width).astype(int)
    _, inverse = np.unique(bins, return_inverse=True)
    counts = np.bincount(inverse)
    return (np.bincount(inverse, weights=volts) / counts,
            np.bincount(inverse, weights=currents) / counts)


def static_time(paths, after, width):
    """The moment after the reference from which the driver is static: every trajectory's
    samples from then on lie within STATIC_SPREAD of the peak current of the curve that
    they pool to, with STATIC_LOADS trajectories or more still moving.

    The input has settled at after, but a cell of two stages (sg13g2_buf_8) keeps
    turning its output stage on for some 100 ps more at a fast input slew, so the
    moment is read from the vectors. Without one, the heaviest vector's end stands.
    """
    peak = max(np.abs(path.current).max() for path in paths)
    end = max(path.time[-1] for path in paths)
    for moment in after + (end - after) * np.linspace(0.0, 1.0, STATIC_STEPS + 1)[:-1]:
        volts, currents, count = settled_samples(paths, moment)
        if count < STATIC_LOADS:
            break
        mean_volts, mean_currents = binned(volts, currents, width)
        if mean_volts.size < 2:
            continue
        spread = np.abs(currents - np.interp(volts, mean_volts, mean_currents)).max()
        if spread <= STATIC_SPREAD * peak:
            return float(moment)
    return float(end)


def settled_curve(vectors, header, vdd, rising, own, axis):
    """The driver's static I-V curve, on the voltage axis, and the moment of each slew
    index from which the driver is static (static_time).

    Every vector of the edge samples it from that moment on. The heavy loads pass
    through most of the swing then, so the pooled samples cover it densely, where a
    single time row holds a few loads and the rest at the rail with no current. The
    samples are averaged on the axis spacing and joined as in slice_curve.
    """
    v_start, v_final = rails(vdd, rising)
    spacing = np.diff(axis)
    width = float(np.min(spacing[spacing > 0]))
    volts, currents, moments = [], [], []
    for i, slew in enumerate(vectors.slews):
        _, after = input_window(slew, header)
        paths = trajectories(vectors, i, v_start, own)
        moment = static_time(paths, after, width)
        voltage, current, _ = settled_samples(paths, moment)
        volts.append(voltage)
        currents.append(current)
        moments.append(moment)
    volts, currents = np.concatenate(volts), np.concatenate(currents)
    if volts.size == 0:
        raise CcsMiss("the vectors of the edge never agree on one static I-V curve within "
                      f"{STATIC_SPREAD:.0%} of the peak current")
    mean_volts, mean_currents = binned(volts, currents, width)
    curve = slice_curve(axis, mean_volts, mean_currents, np.ones(mean_volts.size, bool),
                        v_final, rising)
    return curve, np.array(moments)


def static_curves(edges, slew, corner, rising, axis, own, cache=None):
    """The starting state's curve, from the opposite edge's settled samples, the final
    state's curve, from this edge's own, and the moment after the reference from which
    the final curve holds at the slew (own: the pin's own capacitance of each edge,
    keyed by edge; cache: as in prepare)."""
    vdd, header = corner["vdd"], corner["header"]
    edge, opposite = ("rise", "fall") if rising else ("fall", "rise")
    settled = {both: kept(cache, ("settled", both), (edges[both], corner, axis),
                          lambda both=both: settled_curve(edges[both], header, vdd,
                                                          both == "rise", own[both], axis))
               for both in (opposite, edge)}
    start, _ = settled[opposite]
    final, moments = settled[edge]
    static = float(np.interp(slew, edges[edge].slews, moments))
    return start, final, static


def kept(cache, key, inputs, make):
    """make(), or the value that cache holds under key from the same inputs: the same
    objects, and equal arrays."""
    if cache is None:
        return make()
    same = lambda a, b: np.array_equal(a, b) if isinstance(a, np.ndarray) else a is b
    entry = cache.get(key)
    if entry is None or not all(same(a, b) for a, b in zip(entry[0], inputs)):
        entry = cache[key] = (inputs, make())
    return entry[1]


def dc_level(axis, curve, load, rail):
    """Pin voltage where a static curve meets the load's DC path (rail without one)."""
    if load.r_term <= 0:
        return rail
    balance = lambda v: np.interp(v, axis, curve) - (v - load.v_term) / load.r_term
    if balance(load.v_term) * balance(rail) > 0:
        raise CcsError(f"the static curve meets no level between {load.v_term:.4g} V and "
                       f"the rail {rail:.4g} V")
    return float(brentq(balance, min(load.v_term, rail), max(load.v_term, rail),
                        xtol=1e-9))


# ------------------------------------------------------------------------------
# Playback deck
# ------------------------------------------------------------------------------

def repeated(table):
    """Rows of the table equal to the two rows on each side of them."""
    found = np.zeros(table.shape[0], bool)
    end = max(table.shape[0] - 2, 2)
    found[2:end] = True
    for shift in (-2, -1, 1, 2):
        found[2:end] &= np.all(table[2:end] == table[2 + shift:end + shift], axis=1)
    return found


def write_table(path, times, volts, table, start, end, first=None, last=None):
    """table2D file: x the pin voltage, y the time in ns.

    Rows at start and end (first and last, or no current) keep the clock inside the
    table, because table2D leaves its output unset outside it.
    """
    times = np.concatenate([[start], times, [end]])
    first = np.zeros(volts.size) if first is None else first
    last = np.zeros(volts.size) if last is None else last
    table = np.vstack([first, table, last])

    # table2D's read-in is most of a playback run's time, so a row or column equal to
    # the two on each side of it is left out. No lookup changes, because table2D
    # interpolates between neighbours and takes its derivatives from the nearest row or
    # column and the spacing of the two next to it
    rows, columns = ~repeated(table), ~repeated(table.T)
    times, volts, table = times[rows], volts[columns], table[rows][:, columns]

    with open(path, "w") as handle:
        handle.write("* CCS current surface: x pin voltage (V), y time (ns), values (A)\n")
        handle.write(f"{volts.size}\n{times.size}\n")
        np.savetxt(handle, volts[None, :], fmt="%.9g")
        np.savetxt(handle, times[None, :] * 1e9, fmt="%.9g")
        np.savetxt(handle, table, fmt="%.7g")


@dataclass(frozen=True)
class Load:
    """A load on the driver pin (out): c1 at the pin, r to c2 where r is set, and a
    resistor r_term to a source of v_term where r_term is set (the study's resistor to
    mid-rail)."""
    c1: float
    r: float = 0.0
    c2: float = 0.0
    r_term: float = 0.0
    v_term: float = 0.0

    @property
    def total(self):
        return self.c1 + self.c2

    def lines(self):
        lines = [f"CNEAR out 0 {spice_number(self.c1)}"] if self.c1 > 0 else []
        if self.r > 0:
            lines += [f"RPI out far {spice_number(self.r)}", f"CFAR far 0 {spice_number(self.c2)}"]
        if self.r_term > 0:
            lines += [f"RTERM out term {spice_number(self.r_term)}",
                      f"VTERM term 0 {spice_number(self.v_term)}"]
        return lines

    def nodes(self):
        return ["out", "far"] if self.r > 0 else ["out"]

    def check(self, vdd):
        if min(self.c1, self.r, self.c2, self.r_term) < 0 or not (self.total > 0
                                                                  or self.r_term > 0):
            raise CcsError(f"load {self} holds a negative value or no element")
        if self.r_term > 0 and not 0 <= self.v_term <= vdd:
            raise CcsError(f"a resistor to {self.v_term:.4g} V lies outside the rails 0 to "
                           f"{vdd:.4g} V")


def step_for(vectors, slew, load):
    """Largest time step: a two-hundredth of the edge of the nearest grid point."""
    i = int(np.argmin(np.abs(np.log(np.asarray(vectors.slews) / slew))))
    total = max(load.total, vectors.loads[0])
    j = int(np.argmin(np.abs(np.log(np.asarray(vectors.loads) / total))))
    length = vectors.time[(i, j)][-1] - vectors.time[(i, j)][0]
    return float(np.clip(length / STEPS_PER_EDGE, MIN_STEP, MAX_STEP))


@dataclass(frozen=True)
class Prepared:
    """A surface written as a table2D file, ready for any number of loads."""
    table: Path
    offset: float           # s of playback before the first row
    heaviest: float         # s, end of the heaviest vector after the reference
    axis: np.ndarray        # V, the table's voltage axis
    start: np.ndarray       # A, the static curve before the edge
    final: np.ndarray       # A, the static curve once the driver is static
    own: float = 0.0        # F, the pin's own capacitance, on the pin in the deck
    static: float = math.inf    # s after the reference, from which the rows hold final


def prepare(edges, slew, corner, rising, folder, name, cache=None):
    """Build the surface of one edge at the input slew, with the pin's own capacitance
    read from the vectors, and write its table into folder (edges: the vectors of both
    output edges, keyed rise and fall).

    Once the driver is static the rows hold the final state's static curve, and the
    rows before the edge hold the starting state's (static_curves). Neither depends on
    the slew, so with a cache (a dict kept by the caller) the own capacitance and the
    static curves are computed once for the same vectors and corner.
    """
    vdd, edge = corner["vdd"], "rise" if rising else "fall"
    own = {both: kept(cache, ("own", both), (edges[both], corner),
                      lambda both=both: own_capacitance(edges[both], *rails(vdd, both == "rise")))
           for both in EDGES}
    times, volts, sampled = surface_samples(edges[edge], slew, vdd, rising, own[edge])
    start, final, static = static_curves(edges, slew, corner, rising, volts, own, cache)
    before, _ = input_window(slew, corner["header"])

    # only the rows between the two static curves are sliced
    table = slices(volts, sampled, vdd, rising, (times > -before) & (times < static))
    table[times >= static] = final
    table[times <= -before] = start
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    offset = LEAD - times[0]
    path = folder / f"{name}.table"
    write_table(path, times, volts, table, -offset, times[-1] + TAIL_WINDOW + 1e-12, start,
                final)
    return Prepared(path, offset, times[-1], volts, start, final, own[edge], static)


def levels(prepared, load, vdd, rising):
    """The pin's level before the edge and after it, where the static curves meet the
    load's DC path: the rails for a load of capacitors alone. Levels within SWING_FLOOR
    of VDD of each other leave no swing to measure, which is a miss."""
    v_start, v_final = rails(vdd, rising)
    initial = dc_level(prepared.axis, prepared.start, load, v_start)
    final = dc_level(prepared.axis, prepared.final, load, v_final)
    if abs(final - initial) <= SWING_FLOOR * vdd:
        raise CcsMiss(f"no swing into the load: the pin stays at {initial:.6g} V")
    return initial, final


def slew_levels(initial, final, corner, rising):
    """The pin voltages of the first and last slew threshold of the actual swing."""
    limits = thresholds(corner["header"], rising)
    low, high = min(initial, final), max(initial, final)
    first, last = (limits["lower"], limits["upper"]) if rising else (limits["upper"],
                                                                      limits["lower"])
    return low + (high - low) * first / 100, low + (high - low) * last / 100


def play_prepared(prepared, vectors, slew, load, corner, rising, folder, spiceinit, name):
    """Pin waveform of a prepared surface into the load, time zero at the reference time,
    and the pin's level before and after the edge.

    The run starts at the level before the edge and ends once the driver is static (or
    the heaviest vector has ended) and the pin has passed the last slew threshold of its
    actual swing; a run that never gets there is a miss. The measurement reads first
    crossings, which all lie before that stop.
    """
    vdd = corner["vdd"]
    load.check(vdd)
    folder = Path(folder)
    initial, final = levels(prepared, load, vdd, rising)
    _, last = slew_levels(initial, final, corner, rising)
    offset, heaviest = prepared.offset, prepared.heaviest
    tmax = offset + heaviest + TAIL_WINDOW
    step = step_for(vectors, slew, load)
    text = render("ccs.sp.j2", title=name, corner=corner, offset=offset, tmax=tmax,
                  table=str(prepared.table), own=prepared.own, load_lines=load.lines(),
                  nodes=load.nodes(), v_start=initial, last=last, rising=rising,
                  tend=offset + min(prepared.static, heaviest), tstep=step, maxstep=step)
    log = run_deck(text, name, folder, spiceinit)
    if "deck complete" not in log:
        raise SimulationError(f"deck {folder}/{name}.sp stopped before its end "
                              f"(run folder {folder})")
    wave = read_wrdata(folder / "playback.dat", f"{name}.sp", folder)
    if wave["v(done)"][-1] < 0.5:
        raise CcsMiss(f"playback {name} never passed its last slew threshold "
                      f"{last:.4g} V within {TAIL_WINDOW * 1e9:.0f} ns of the "
                      f"heaviest vector's end")
    return wave["time"] - offset, wave["v(out)"], initial, final


def delay_and_slew(time, voltage, initial, final, rising, limits, derate=1.0):
    """Delay from time zero and slew, by the library's thresholds of the actual swing
    from initial to final (the rails for a load of capacitors alone).

    A playback that never crosses a threshold is a miss of that case, not an error.
    """
    try:
        return measure.delay_and_slew(time, voltage, 0.0, min(initial, final),
                                      max(initial, final), rising, limits["output"],
                                      limits["lower"], limits["upper"], derate)
    except measure.MeasurementError as error:
        raise CcsMiss(f"playback never crosses a threshold: {error}") from None


def measure_prepared(prepared, vectors, slew, load, corner, rising, folder, spiceinit, name):
    """Driver-pin delay and slew of one load on a prepared surface."""
    header = corner["header"]
    time, voltage, initial, final = play_prepared(prepared, vectors, slew, load, corner,
                                                  rising, folder, spiceinit, name)
    return delay_and_slew(time, voltage, initial, final, rising, thresholds(header, rising),
                          header["slew_derate_from_library"])


def measure_case(edges, slew, load, corner, rising, folder, spiceinit, name):
    """Driver-pin delay and slew of one case, by the corner's library thresholds (edges:
    the vectors of both output edges)."""
    load.check(corner["vdd"])
    prepared = prepare(edges, slew, corner, rising, folder, name)
    return measure_prepared(prepared, edges["rise" if rising else "fall"], slew, load, corner,
                            rising, folder, spiceinit, name)
