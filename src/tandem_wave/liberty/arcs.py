# ==============================================================================
# arcs.py    arc runs: NLDM, CCS, receiver capacitance, power
# ==============================================================================

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import measure
from ..cells import get_cell, subckt_ports
from ..spice import SimulationError, read_values, render, run_deck, run_settled_points

MIN_LOAD = 1e-15
T0 = 20e-12
SETTLE_BAND = 0.0005          # of VDD, the gate's and the timed paths' settle band
TAIL_WINDOW = 40e-9
TSTEP = 1e-12
MAX_STEP = 5e-12              # s, the gate's and the timed paths' fixed step
POINTS_PER_DECK = (8, 64)     # fewest and most points a deck
STEP_HALVINGS = 4
STEPS_PER_EDGE = 60
STEP_MARGIN = 1.25
DELAY_STEPS = 30
EDGE_MAX_STEP = 50e-12
MIN_STEP = 0.2e-12
RAMP_SEGMENTS = 10
COARSE_RATIO = 4               # a heavy load first runs coarse below EDGE_MAX_STEP over this
SAMPLE_STEP = 1e-12
SAMPLE_TOLERANCE = 0.001
SAMPLE_FLOOR = 0.05e-12
PICO = {"ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15}
AMPERE = {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9}


class CharacterisationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Units and indices
# ------------------------------------------------------------------------------

def time_scale(header):
    unit = header["time_unit"]
    return unit["scale"] * PICO[unit["unit"].lower()[-2:]]


def cap_scale(header):
    unit = header["capacitive_load_unit"]
    return unit["scale"] * PICO[unit["unit"].lower()]


def current_scale(header):
    unit = header["current_unit"]
    return unit["scale"] * AMPERE[unit["unit"]]


def load_index(template_loads, max_capacitance, extra=0.0, minimum=0.001):
    """Kit convention: first point kept, the rest scaled by the cell's max_capacitance."""
    template_loads = [float(x) for x in template_loads]
    if len(template_loads) < 2 or any(b <= a for a, b in zip(template_loads, template_loads[1:])):
        raise CharacterisationError("template load index must rise and hold two points")
    if max_capacitance <= 0:
        raise CharacterisationError("max_capacitance must be positive")
    top = template_loads[-1]
    index = [template_loads[0]] + [x * max_capacitance / top for x in template_loads[1:]]
    index = [x + extra for x in index]
    if min(index) < minimum - 1e-15:
        raise CharacterisationError(
            f"load index point {min(index):.6g} is below the smallest simulated load {minimum}")
    return index


def thresholds(header, rising):
    suffix = "rise" if rising else "fall"
    return {
        "input": header[f"input_threshold_pct_{suffix}"],
        "output": header[f"output_threshold_pct_{suffix}"],
        "lower": header[f"slew_lower_threshold_pct_{suffix}"],
        "upper": header[f"slew_upper_threshold_pct_{suffix}"],
    }


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclass
class Point:
    state: int
    input_rising: bool
    slew: float          # s, threshold to threshold
    load: float          # F
    key: tuple
    max_step: float = EDGE_MAX_STEP
    edge_checked: bool = False

    def output_rising(self, sense):
        return self.input_rising == (sense == "positive_unate")


def make_points(cell, pin, slews, loads, keys=None):
    related = cell.related_pin(pin)
    points = []
    for state_index, _ in enumerate(related.states):
        for input_rising in (True, False):
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    key = (state_index, input_rising, i, j) if keys is None else keys(i, j)
                    points.append(Point(state_index, input_rising, slew, load,
                                        (state_index, input_rising) + tuple(key[-2:])))
    return points


def point_params(point, state, corner, header, switch):
    vdd = corner["vdd"]
    limits = thresholds(header, point.input_rising)
    ramp = measure.full_ramp(point.slew, (limits["lower"] / 100, limits["upper"] / 100),
                             header["slew_derate_from_library"])
    rising_out = point.output_rising(state.sense)
    params = {
        "v0": 0.0 if point.input_rising else vdd,
        "v1": vdd if point.input_rising else 0.0,
        "tr": ramp,
        "cload": point.load,
        "vfinal": vdd if rising_out else 0.0,
        "tend": T0 + ramp,
    }
    for side, level in state.sides:
        params[f"lvl_{side.lower()}"] = vdd if level else 0.0
    return params, ramp


def ramp_corners(v0, v1, ramp, segments=None):
    """Corners of the straight input ramp as (time, level) pairs.

    The ramp is cut into equal segments because ngspice places a time point at every
    corner of a pwl source, so the input edge is resolved whatever the maximum step.
    """
    segments = RAMP_SEGMENTS if segments is None else segments
    corners = [(0.0, v0)]
    for k in range(segments + 1):
        corners.append((T0 + ramp * k / segments, v0 + (v1 - v0) * k / segments))
    return corners


# ------------------------------------------------------------------------------
# Running the decks
# ------------------------------------------------------------------------------

def deck_size(count, jobs):
    """Points a deck: two decks a worker where that keeps each within its bounds, so a
    deck's start (about 0.26 s to load the models) is shared by many points."""
    fewest, most = POINTS_PER_DECK
    return min(most, max(fewest, -(-count // (2 * jobs))))


def _chunks(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def run_points(pool, conventions, corner_name, cell, pin, points, task):
    """Simulate points and return their waveforms, in order."""
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    netlist = conventions["paths"]["netlist"]
    ports = [p.lower() for p in subckt_ports(netlist, cell.name)]
    related = cell.related_pin(pin)
    saves = [f"v({pin.lower()})", f"v({cell.output.lower()})", "i(vsense)", "i(vdd)",
             "i(vin)"]

    def run_chunk(job, folder):
        index, chunk = job
        deck_points = []
        for k, point in enumerate(chunk):
            params, ramp = point_params(point, related.states[point.state], corner, header, pin)
            sides = {side: params[f"lvl_{side.lower()}"]
                     for side, _ in related.states[point.state].sides}
            deck_points.append({"pwl": ramp_corners(params["v0"], params["v1"], ramp),
                                "cload": params["cload"], "vfinal": params["vfinal"],
                                "tend": params["tend"], "sides": sides, "file": f"p{k}.dat",
                                "tmax": T0 + ramp + TAIL_WINDOW, "maxstep": point.max_step})
        text = render("transient.sp.j2", task=task, cell=cell.name, corner=corner,
                      t0=T0, band=(1 - measure.CCS_END_SWING) * corner["vdd"],
                      inputs=cell.inputs, switch=pin, ports=ports, output=cell.output, points=deck_points,
                      tstep=TSTEP, saves=saves)
        name = f"{task}_{cell.name}_{pin}_{corner_name}_{index:03d}"
        return run_settled_points(text, name, folder, conventions["paths"]["spiceinit"],
                                  len(chunk), TAIL_WINDOW)

    jobs = list(enumerate(_chunks(points, deck_size(len(points), pool.jobs))))
    results = pool.map(run_chunk, jobs)
    return [wave for chunk in results for wave in chunk]


# ------------------------------------------------------------------------------
# Measuring one point
# ------------------------------------------------------------------------------

def measure_point(point, wave, state, corner, header, cell, pin, with_ccs=True):
    vdd = corner["vdd"]
    time = wave["time"]
    rising_out = point.output_rising(state.sense)
    in_limits = thresholds(header, point.input_rising)
    out_limits = thresholds(header, rising_out)
    derate = header["slew_derate_from_library"]
    ramp = measure.full_ramp(point.slew, (in_limits["lower"] / 100, in_limits["upper"] / 100),
                             derate)
    t_in = T0 + ramp * (in_limits["input"] / 100 if point.input_rising
                        else 1 - in_limits["input"] / 100)
    v_out = wave[f"v({cell.output.lower()})"]
    measure.check_settled(time, v_out, *((0.0, vdd) if rising_out else (vdd, 0.0)),
                          [out_limits[name] / 100 for name in ("output", "lower", "upper")]
                          + [measure.CCS_END_SWING])
    delay, slew = measure.delay_and_slew(
        time, v_out, t_in, 0.0, vdd, rising_out, out_limits["output"], out_limits["lower"],
        out_limits["upper"], derate)
    result = {"delay": delay, "slew": slew, "reference_time": t_in}

    if with_ccs:
        current = wave["i(vsense)"]
        v_start, v_final = (0.0, vdd) if rising_out else (vdd, 0.0)
        vector = measure.ccs_vector(time, current, v_out, v_start, v_final, point.load)
        result["ccs_time"] = vector["time"].tolist()
        result["ccs_current"] = vector["current"].tolist()
        result["ccs_charge_error"] = vector["charge_error"]
        result["ccs_charge"] = vector["charge"]
        result["ccs_charge_to_end"] = vector["charge_to_end"]

    supply = -vdd * wave["i(vdd)"]
    energy = measure.integrate(time, supply)
    leak_before, leak_after = supply[0], supply[-1]
    energy -= leak_before * t_in + leak_after * (time[-1] - t_in)
    if rising_out:
        energy -= point.load * vdd * vdd
    result["energy"] = energy

    pin_current = -wave["i(vin)"]
    c1, c2 = measure.receiver_capacitances(
        time, pin_current, vdd, point.input_rising, in_limits["input"], in_limits["lower"],
        in_limits["upper"], T0, ramp)
    total = measure.integrate(time, pin_current)
    result["receiver"] = [c1, c2]
    result["pin_capacitance"] = total / (vdd if point.input_rising else -vdd)
    return result


def edge_step(slew):
    """Maximum time step for an output edge of the given slew."""
    if not slew > 0:
        raise CharacterisationError(f"edge of slew {slew:.4g} s has no time step")
    return min(max(slew / STEPS_PER_EDGE, MIN_STEP), EDGE_MAX_STEP)


def point_step(slew, delay):
    """Maximum time step for a point of the given output slew and delay.

    A slow input into a light load gives a delay far shorter than the output slew, and
    the step that resolves the slew moves that delay by up to 0.1% (sg13g2_a21oi_2 B1 at
    ff, 2.507 ns, 1 fF: 76.73 ps at 4.2 ps against 76.80 ps at 1 ps), so the delay is
    resolved too, down to the span whose 0.1% is the sample's 0.05 ps floor.
    """
    if not math.isfinite(delay):
        raise CharacterisationError(f"point of delay {delay:.4g} s has no time step")
    span = max(abs(delay), SAMPLE_FLOOR / SAMPLE_TOLERANCE)
    return max(min(edge_step(slew), span / DELAY_STEPS), MIN_STEP)


def outer_loads(points):
    """Indices of the lightest and heaviest load of every slew row, and of the rest."""
    rows = {}
    for k, point in enumerate(points):
        rows.setdefault((point.state, point.input_rising, point.slew), []).append(k)
    outer = set()
    for members in rows.values():
        outer.add(min(members, key=lambda k: points[k].load))
        outer.add(max(members, key=lambda k: points[k].load))
    return sorted(outer), [k for k in range(len(points)) if k not in outer], rows


def chord_slew(point, lightest, heaviest):
    """Output slew at point's load on the straight line between two measured loads."""
    (c0, s0), (c1, s1) = lightest, heaviest
    if c1 == c0:
        return min(s0, s1)
    return s0 + (s1 - s0) * (point.load - c0) / (c1 - c0)


def measure_points(pool, conventions, corner_name, cell, pin, points, task, with_ccs=True):
    """Run and measure points with a maximum step that follows the output edge.

    The lightest and heaviest load of each slew row run first, from a step set by the
    input ramp, or for the heaviest load of a fast row from a coarse run (coarse_first).
    The loads between them start from the straight line between the two measured
    slews, divided by STEP_MARGIN, because output slew bends away from that line in
    either direction by up to about 20%. A point whose measured slew asks for
    a finer step runs again at it, and a CCS charge miss or an output that turns back
    across a measured level runs again with half the step.
    """
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    related = cell.related_pin(pin)
    results = [None] * len(points)
    outer, inner, rows = outer_loads(points)

    for k in outer:
        point = points[k]
        _, ramp = point_params(point, related.states[point.state], corner, header, pin)
        point.max_step = edge_step(ramp)
    coarse_first(pool, conventions, corner_name, cell, pin, points, rows, task)
    _measure(pool, conventions, corner_name, cell, pin, points, outer, results, task,
             with_ccs)

    for members in rows.values():
        ends = [k for k in members if k in outer]
        lightest = min(ends, key=lambda k: points[k].load)
        heaviest = max(ends, key=lambda k: points[k].load)
        measured = [(points[k].load, results[k]["slew"]) for k in (lightest, heaviest)]
        for k in members:
            if k not in outer:
                points[k].max_step = edge_step(chord_slew(points[k], *measured) / STEP_MARGIN)
    _measure(pool, conventions, corner_name, cell, pin, points, inner, results, task,
             with_ccs)
    return results


def coarse_first(pool, conventions, corner_name, cell, pin, points, rows, task):
    """Start the heaviest load of a fast row from a run at the largest step.

    A heavy load's output edge is far slower than a fast input ramp, so a run at the
    ramp's step spends most of its time points on the long output edge and tail, and
    its result stands because it is finer than the rule asks (sg13g2_mux2_1 S at ss,
    18.6 ps, 300 fF). Where the ramp's step is under EDGE_MAX_STEP / COARSE_RATIO, the
    heaviest load first runs at EDGE_MAX_STEP without its vectors, and its measured
    slew and delay over STEP_MARGIN give its first real step, never finer than the
    ramp's. That first step is then checked against the measured slew as any other, so
    the estimate moves only the cost. A coarse run that cannot be measured leaves the
    ramp's step.
    """
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    related = cell.related_pin(pin)
    heaviest = [max(members, key=lambda k: points[k].load) for members in rows.values()]
    chosen = [k for k in heaviest if points[k].max_step < EDGE_MAX_STEP / COARSE_RATIO]
    if not chosen:
        return []
    trial = [Point(points[k].state, points[k].input_rising, points[k].slew, points[k].load,
                   points[k].key, EDGE_MAX_STEP) for k in chosen]
    try:
        waves = run_points(pool, conventions, corner_name, cell, pin, trial, f"{task}_coarse")
    except SimulationError:
        return []
    raised = []
    for k, point, wave in zip(chosen, trial, waves):
        try:
            result = measure_point(point, wave, related.states[point.state], corner, header,
                                   cell, pin, with_ccs=False)
            estimate = point_step(result["slew"] / STEP_MARGIN,
                                  result["delay"] / STEP_MARGIN)
        except (measure.MeasurementError, CharacterisationError):
            continue
        if estimate > points[k].max_step:
            points[k].max_step = estimate
            raised.append(k)
    return raised


def _measure(pool, conventions, corner_name, cell, pin, points, indices, results, task,
             with_ccs):
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    related = cell.related_pin(pin)
    pending = list(indices)
    for attempt in range(STEP_HALVINGS + 2):
        if not pending:
            return
        waves = run_points(pool, conventions, corner_name, cell, pin,
                           [points[k] for k in pending], task)
        retry = []
        for k, wave in zip(pending, waves):
            point = points[k]
            where = (f"{cell.name} {pin} at {corner_name}, slew {point.slew:.4g} s, "
                     f"load {point.load:.4g} F, step {point.max_step:.3g} s")
            try:
                result = measure_point(point, wave, related.states[point.state], corner,
                                       header, cell, pin, with_ccs)
            except (measure.ChargeError, measure.TurnBackError) as error:
                if attempt >= STEP_HALVINGS:
                    raise CharacterisationError(f"{where}: {error}") from None
                point.max_step /= 2
                retry.append(k)
                continue
            except measure.MeasurementError as error:
                raise CharacterisationError(f"{where}: {error}") from None
            fine = point_step(result["slew"], result["delay"])
            if fine < point.max_step * 0.999 and not point.edge_checked:
                point.max_step = fine
                point.edge_checked = True
                retry.append(k)
                continue
            results[k] = result
        pending = retry
    if pending:
        raise CharacterisationError(f"{cell.name} {pin} at {corner_name}: time step search "
                                    f"did not end after {STEP_HALVINGS + 2} runs")


# ------------------------------------------------------------------------------
# One related pin over its grid
# ------------------------------------------------------------------------------

def point_key(point):
    """A point's state, input edge, slew and load, the same for the same run."""
    return (point.state, point.input_rising, f"{point.slew:.9e}", f"{point.load:.9e}")


def characterise_pin(pool, conventions, corner_name, cell_name, pin, slews, loads, with_ccs=True,
                     task="arcs", cache=None):
    """slews in s and loads in F; returns per state, per output edge, tables of [slew][load].

    With a cache (a dict kept by the caller), a point already measured with the same CCS
    setting is taken from it instead of being run again, and new points are added to it.
    """
    cell = get_cell(cell_name)
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    related = cell.related_pin(pin)
    if min(loads) < MIN_LOAD * (1 - 1e-9):
        raise CharacterisationError(f"{cell_name}: load {min(loads):.3e} F is below 1 fF")
    points = make_points(cell, pin, slews, loads)
    if cache is None:
        results = measure_points(pool, conventions, corner_name, cell, pin, points, task,
                                 with_ccs)
    else:
        keys = [point_key(point) + (with_ccs,) for point in points]
        new = [k for k, key in enumerate(keys) if key not in cache]
        measured = measure_points(pool, conventions, corner_name, cell, pin,
                                  [points[k] for k in new], task, with_ccs) if new else []
        for k, result in zip(new, measured):
            cache[keys[k]] = result
        results = [cache[key] for key in keys]

    shape = (len(slews), len(loads))
    states = []
    for state in related.states:
        states.append({"when": state.when, "sense": state.sense, "sides": list(state.sides),
                       "rise": _empty(shape), "fall": _empty(shape)})
    for point, result in zip(points, results):
        state = related.states[point.state]
        edge = "rise" if point.output_rising(state.sense) else "fall"
        _, _, i, j = point.key
        slot = states[point.state][edge]
        slot["delay"][i][j] = result["delay"]
        slot["slew"][i][j] = result["slew"]
        slot["energy"][i][j] = result["energy"]
        slot["input_rising"] = point.input_rising
        slot["receiver"][i][j] = result["receiver"]
        slot["pin_capacitance"][i][j] = result["pin_capacitance"]
        if with_ccs:
            slot["ccs"][i][j] = {"reference_time": result["reference_time"],
                                 "time": result["ccs_time"], "current": result["ccs_current"],
                                 "charge_error": result["ccs_charge_error"],
                                 "charge": result["ccs_charge"],
                                 "charge_to_end": result["ccs_charge_to_end"]}
    return {"cell": cell_name, "pin": pin, "corner": corner_name, "slews": list(slews),
            "loads": list(loads), "states": states}


def _empty(shape):
    rows, cols = shape
    return {"delay": [[None] * cols for _ in range(rows)],
            "slew": [[None] * cols for _ in range(rows)],
            "energy": [[None] * cols for _ in range(rows)],
            "receiver": [[None] * cols for _ in range(rows)],
            "pin_capacitance": [[None] * cols for _ in range(rows)],
            "ccs": [[None] * cols for _ in range(rows)]}


# ------------------------------------------------------------------------------
# Sample at a fine step
# ------------------------------------------------------------------------------

def agrees(value, reference, tolerance=SAMPLE_TOLERANCE, floor=SAMPLE_FLOOR):
    return abs(value - reference) <= max(tolerance * abs(reference), floor)


def sample_indices(rows, cols):
    """The grid's four corners and its centre, each once."""
    picks = [(0, 0), (0, cols - 1), (rows - 1, 0), (rows - 1, cols - 1), (rows // 2, cols // 2)]
    return sorted(set(picks))


def sample_check(pool, conventions, corner_name, data, task="sample"):
    """Run the corners and centre of every table again at SAMPLE_STEP and compare.

    An edge whose own step was already finer than SAMPLE_STEP runs at half its step,
    so the sample is always the finer of the two runs.

    Returns the count of points and the worst share of its bound, or raises with every
    quantity that misses.
    """
    cell = get_cell(data["cell"])
    pin = data["pin"]
    related = cell.related_pin(pin)
    slews, loads = data["slews"], data["loads"]
    cells = sample_indices(len(slews), len(loads))
    points = []
    for state_index, state in enumerate(related.states):
        for input_rising in (True, False):
            for i, j in cells:
                point = Point(state_index, input_rising, slews[i], loads[j],
                              (state_index, input_rising, i, j), edge_checked=True)
                edge = "rise" if point.output_rising(state.sense) else "fall"
                table = data["states"][state_index][edge]
                own = point_step(table["slew"][i][j], table["delay"][i][j])
                point.max_step = min(SAMPLE_STEP, own / 2)
                points.append(point)
    results = [None] * len(points)
    _measure(pool, conventions, corner_name, cell, pin, points, range(len(points)), results,
             task, with_ccs=True)

    worst, misses = 0.0, []
    for point, result in zip(points, results):
        state = related.states[point.state]
        edge = "rise" if point.output_rising(state.sense) else "fall"
        _, _, i, j = point.key
        table = data["states"][point.state][edge]
        pairs = [("delay", result["delay"], table["delay"][i][j], SAMPLE_FLOOR),
                 ("slew", result["slew"], table["slew"][i][j], SAMPLE_FLOOR)]
        # the charge runs from the start of the run, because the vector's own start
        # moves by hundreds of ps where the current coupled by the input edge lies near
        # 0.5% of the peak, which is no matter of the step
        if table["ccs"][i][j] is not None:
            pairs.append(("CCS charge", result["ccs_charge_to_end"],
                          table["ccs"][i][j]["charge_to_end"], 0.0))
        for name, fine, stored, floor in pairs:
            bound = max(SAMPLE_TOLERANCE * abs(fine), floor)
            worst = max(worst, abs(stored - fine) / bound)
            if not agrees(stored, fine, floor=floor):
                misses.append(f"{state.when or 'default'} {edge} {name} at slew "
                              f"{slews[i]:.4g} s, load {loads[j]:.4g} F: {stored:.6g} against "
                              f"{fine:.6g} at a {point.max_step * 1e12:.3g} ps step")
    if misses:
        raise CharacterisationError(f"{cell.name}/{pin} at {corner_name}: {len(misses)} "
                                    f"sampled figures miss 0.1% or 0.05 ps: "
                                    + "; ".join(misses))
    return len(points), worst


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def leakage(pool, conventions, corner_name, cell_name):
    """Power from all sources at every input vector, in W."""
    cell = get_cell(cell_name)
    corner = conventions["corners"][corner_name]
    netlist = conventions["paths"]["netlist"]
    ports = [p.lower() for p in subckt_ports(netlist, cell.name)]
    vectors = []
    for code in range(2 ** len(cell.inputs)):
        levels = {pin: (code >> k) & 1 for k, pin in enumerate(cell.inputs)}
        vectors.append(levels)

    def run_vector(job, folder):
        index, levels = job
        text = render("leakage.sp.j2", cell=cell.name, corner=corner, ports=ports,
                      inputs=cell.inputs, levels=levels)
        name = f"leakage_{cell.name}_{corner_name}_{index}"
        log = run_deck(text, name, folder, conventions["paths"]["spiceinit"])
        values = read_values(log, ["leakage_power"], f"{name}.sp", folder)
        return values["leakage_power"]

    powers = pool.map(run_vector, list(enumerate(vectors)))
    states = []
    for levels, power in zip(vectors, powers):
        from ..cells import evaluate
        out = evaluate(cell.function, levels)
        when = "&".join((p if levels[p] else f"!{p}") for p in cell.inputs)
        when += "&" + (cell.output if out else f"!{cell.output}")
        states.append({"levels": levels, "when": when, "power": power})
    return {"cell": cell_name, "corner": corner_name, "states": states}


def save(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"characterisation result {path} not found")
    return json.loads(path.read_text())
