# ==============================================================================
# fixture.py    V-t waveforms into R_fixture, resampling and [Ramp]
# ==============================================================================

import numpy as np

from .. import measure
from ..cells import get_cell
from ..edges import Edge, run_edges
from ..liberty.arcs import thresholds
from ..spice import SimulationError, spice_number
from . import device, iv
from .points import fixture_slew

EDGES          = ("rising", "falling")
FIXTURES       = ("gnd", "vdd")
T0             = 20e-12
RESAMPLE_LIMIT = 0.002      # of the swing, linear interpolation of the rows
END_ROW_LIMIT  = 0.01       # of the swing, first and last rows against the I-V tables
MAX_ROWS       = 100
RAMP_LOW       = 0.2
RAMP_HIGH      = 0.8


class FixtureError(RuntimeError):
    pass


def label(edge, fixture):
    return f"{edge}_{fixture}"


# ------------------------------------------------------------------------------
# Input edge
# ------------------------------------------------------------------------------

def input_edge(conventions, point, input_rising):
    """Full ramp time of the fixture's input and the time of its delay threshold, in s."""
    header = conventions["corners"][point["corner"]]["header"]
    limits = thresholds(header, input_rising)
    ramp = measure.full_ramp(fixture_slew(conventions, point),
                             (limits["lower"] / 100, limits["upper"] / 100),
                             header["slew_derate_from_library"])
    fraction = limits["input"] / 100 if input_rising else 1 - limits["input"] / 100
    return ramp, T0 + ramp * fraction


# the switching input on node in_dut: held at v0 until T0, then a ramp of tr to v1
INPUT_SOURCE = "VIN in_dut 0 pwl(0 {v0} {t0} {v0} {t0+tr} {v1})"


def input_params(ramp):
    """Parameters of INPUT_SOURCE, before an edge sets its levels."""
    return {"v0": 0.0, "v1": 0.0, "t0": T0, "tr": ramp}


def switching(label, v0, v1, **held):
    """An input edge from v0 to v1: the DC level with the input at v0 (and the held
    parameters), the one with it at v1, then the ramp between them."""
    return Edge(label, initial={**held, "v0": v0, "v1": v0}, final={"v0": v1, "v1": v1},
                edge={"v0": v0})


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_waves(point, lines, waves, r_fixture, ramp, folder, spiceinit, name):
    """Run each wave (label, v0, v1, v_fixture) of one device; raw waveforms and DC levels.

    The device lines must take the switching input on node in_dut and drive pin_dut.
    """
    circuit = list(lines) + [INPUT_SOURCE, f"RFIX pin_dut fix {spice_number(r_fixture)}",
                             "VFIX fix 0 {vfix}"]
    edges = [switching(wave["label"], wave["v0"], wave["v1"], vfix=wave["v_fixture"])
             for wave in waves]
    params = dict(input_params(ramp), vfix=0.0)
    try:
        raw = run_edges(point, circuit, params, edges, folder, spiceinit, name, T0 + ramp,
                        "fixture")
    except SimulationError as error:
        raise FixtureError(str(error)) from None
    return {label: {"time": data["time"], "voltage": data["v(pin_dut)"],
                    "initial": data["initial"], "final": data["final"]}
            for label, data in raw.items()}


def measure_cell(conventions, cell_name, point, r_fixture, folder):
    """The four waveforms of a cell at a point, time zero at the input's delay threshold."""
    cell = get_cell(cell_name)
    levels = device.switching_levels(cell)
    vdd = point["vdd"]
    sides = device.state_levels(cell, "low")
    lines = device.cell_lines(conventions["paths"]["netlist"], cell_name, "dut", vdd, sides,
                              switching=cell.ibis_input)
    results = {}
    for edge in EDGES:
        before, after = levels[edge]
        ramp, t_zero = input_edge(conventions, point, after > before)
        waves = [{"label": label(edge, fixture), "v0": vdd * before, "v1": vdd * after,
                  "v_fixture": 0.0 if fixture == "gnd" else vdd} for fixture in FIXTURES]
        raw = run_waves(point, lines, waves, r_fixture, ramp, folder,
                        conventions["paths"]["spiceinit"],
                        f"fixture_{cell_name}_{point['name']}_{edge}")
        for key, wave in raw.items():
            wave["time"] = wave["time"] - t_zero
            results[key] = wave
    return results


# ------------------------------------------------------------------------------
# Resampling onto one time axis
# ------------------------------------------------------------------------------

def resample(waves, limit=RESAMPLE_LIMIT, max_rows=MAX_ROWS):
    """Rows on one time axis for several columns, each interpolated within limit of its swing.

    waves maps a column to (time, voltage, swing). Before its first sample and after
    its last a column holds its end values, which are its DC levels. The worst point
    over all columns is added until every column passes.
    """
    if not waves:
        raise FixtureError("no waveform to resample")
    for column, (time, voltage, swing) in waves.items():
        time, voltage = np.asarray(time, float), np.asarray(voltage, float)
        if time.size < 2 or time.size != voltage.size:
            raise FixtureError(f"column {column}: waveform too short or ragged")
        if not np.all(np.isfinite(time)) or not np.all(np.isfinite(voltage)):
            raise FixtureError(f"column {column}: waveform holds a non-finite sample")
        if np.any(np.diff(time) <= 0):
            raise FixtureError(f"column {column}: time does not rise strictly")
        if not swing > 0:
            raise FixtureError(f"column {column}: swing {swing} is not positive")

    candidates = np.unique(np.concatenate([np.asarray(w[0], float) for w in waves.values()]))
    chosen = [0, candidates.size - 1]
    exact = {c: np.interp(candidates, w[0], w[1]) for c, w in waves.items()}
    while True:
        picked = candidates[chosen]
        worst_share, worst_index = 0.0, None
        for column, (_, _, swing) in waves.items():
            rebuilt = np.interp(candidates, picked, exact[column][chosen])
            share = np.abs(rebuilt - exact[column]) / swing
            index = int(np.argmax(share))
            if share[index] > worst_share:
                worst_share, worst_index = float(share[index]), index
        if worst_share <= limit:
            return picked, {c: exact[c][chosen] for c in waves}, worst_share
        if len(chosen) >= max_rows:
            raise FixtureError(f"waveform needs more than {max_rows} rows to stay within "
                               f"{limit:.1%} of its swing (worst {worst_share:.3%})")
        chosen = sorted(set(chosen) | {worst_index})


# ------------------------------------------------------------------------------
# End rows against the I-V tables
# ------------------------------------------------------------------------------

def check_end_rows(voltage, expected_first, expected_last, limit=END_ROW_LIMIT, what="waveform"):
    """First and last rows within limit of the swing of the tables' DC levels."""
    swing = abs(expected_last - expected_first)
    if not swing > 0:
        raise FixtureError(f"{what}: the I-V tables give no swing between the fixture's DC levels")
    for row, expected, name in ((voltage[0], expected_first, "first"),
                                (voltage[-1], expected_last, "last")):
        share = abs(row - expected) / swing
        if share > limit:
            raise FixtureError(f"{what}: {name} row {row:.6g} V differs from the I-V tables' DC "
                               f"level {expected:.6g} V by {share:.2%} of the swing, past "
                               f"{limit:.0%}")
    return swing


def table_levels(tables, edge, fixture, vdd, r_fixture):
    """DC levels of the I-V tables into the fixture, before and after the edge."""
    v_fixture = 0.0 if fixture == "gnd" else vdd
    states = ("low", "high") if edge == "rising" else ("high", "low")
    return tuple(iv.dc_level(tables, state, vdd, r_fixture, v_fixture) for state in states)


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def ramp(time, voltage):
    """dV and dt between 20% and 80% of the waveform's own swing, unreduced."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    start, end = voltage[0], voltage[-1]
    if start == end:
        raise FixtureError("waveform has no swing to take a ramp from")
    rising = end > start
    low = start + RAMP_LOW * (end - start)
    high = start + RAMP_HIGH * (end - start)
    t_low = measure.crossing(time, voltage, low, rising, what="ramp 20% level")
    t_high = measure.crossing(time, voltage, high, rising, after=t_low, what="ramp 80% level")
    return abs(high - low), t_high - t_low
