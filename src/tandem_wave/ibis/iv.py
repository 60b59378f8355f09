# ==============================================================================
# iv.py    pull-up, pull-down and clamp I-V tables
# ==============================================================================

import numpy as np
from scipy.optimize import brentq

from ..cells import get_cell
from ..spice import read_wrdata, render, run_deck
from ..table import linear
from . import device

MAX_ROWS     = 100
DENSE_STEP   = 0.025        # V, between -0.3 V and VDD + 0.3 V
DENSE_MARGIN = 0.3          # V
OUTER_ROWS   = 10           # per side, beyond the dense band
VOLT_DIGITS  = 6            # decimals kept in a table voltage
PIN_TOLERANCE = 1e-6        # V, swept pin voltage against the row's own


class IVError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Voltage column
# ------------------------------------------------------------------------------

def voltage_column(vdd_max):
    """Rows from -VDD to 2 VDD, densest between -0.3 V and VDD + 0.3 V.

    The dense band sits on a 25 mV lattice through 0 V, so that every table holds
    its own zero row, where the clamp currents are referred.
    """
    if not vdd_max > 0:
        raise IVError(f"VDD {vdd_max} V is not positive")
    low = int(np.floor(-DENSE_MARGIN / DENSE_STEP + 1e-9))
    high = int(np.ceil((vdd_max + DENSE_MARGIN) / DENSE_STEP - 1e-9))
    dense = np.arange(low, high + 1) * DENSE_STEP
    below = np.linspace(-vdd_max, dense[0], OUTER_ROWS + 1)[:-1]
    above = np.linspace(dense[-1], 2 * vdd_max, OUTER_ROWS + 1)[1:]
    column = np.round(np.concatenate([below, dense, above]), VOLT_DIGITS)
    if column.size > MAX_ROWS:
        raise IVError(f"voltage column of {column.size} rows passes the limit of {MAX_ROWS}")
    if np.any(np.diff(column) <= 0):
        raise IVError("voltage column does not rise strictly")
    return column


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweep_stages(netlist, cell_name, vdd, column):
    """Stages of the I-V deck: pin voltages for each table and state.

    Pull-down and the ground half of the off state are swept at the column's own pin
    voltages, pull-up and the supply half at VDD minus the column.
    """
    cell = get_cell(cell_name)
    plans = [("low", "low", column), ("high", "high", vdd - column)]
    if cell.three_state:
        plans += [("offg", "off", column), ("offp", "off", vdd - column)]
    return [{"name": name, "pin_voltages": list(pins),
             "lines": device.cell_lines(netlist, cell_name, name, vdd,
                                        device.state_levels(cell, state))}
            for name, state, pins in plans]


def run_sweeps(point, stages, folder, spiceinit, name):
    """Current into the pin and out of each supply, per stage, in A."""
    rows = len(stages[0]["pin_voltages"])
    if any(len(stage["pin_voltages"]) != rows for stage in stages):
        raise IVError("stages of one I-V deck differ in row count")
    text = render("iv.sp.j2", title=name, point=point, stages=stages, rows=rows)
    log = run_deck(text, name, folder, spiceinit)
    if "deck complete" not in log:
        raise IVError(f"deck {folder}/{name}.sp stopped before its end (run folder {folder})")
    wave = read_wrdata(folder / "iv.dat", f"{name}.sp", folder)
    results = {}
    for stage in stages:
        label = stage["name"]
        pins = np.asarray(stage["pin_voltages"], float)
        swept = wave.get(f"v(pin_{label})")
        if swept is None or swept.size != rows:
            raise IVError(f"deck {folder}/{name}.sp wrote {0 if swept is None else swept.size} "
                          f"rows of stage {label}, expected {rows} (run folder {folder})")
        worst = float(np.max(np.abs(swept - pins)))
        if worst > PIN_TOLERANCE:
            raise IVError(f"stage {label} of deck {folder}/{name}.sp held the pin {worst:.3g} V "
                          f"off its row voltage (run folder {folder})")

        # ngspice gives the current into a source's + node: out of the pin into the
        # sense source, and out of the cell's supply ports into VDD and VSS
        results[label] = {"pin": -wave[f"i(vsense_{label})"],
                          "vdd": wave[f"i(vdd_{label})"], "vss": wave[f"i(vss_{label})"]}
    return results


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def zero_row(column):
    rows = np.flatnonzero(np.asarray(column) == 0.0)
    if rows.size != 1:
        raise IVError("voltage column holds no 0 V row to refer the clamps to")
    return int(rows[0])


def make_tables(column, sweeps):
    """Pull-down, pull-up and, with an off state, clamp tables on the column.

    The clamps split the off-state pin current by the supply it leaves through,
    each referred to its own rail: the ground clamp is zero at 0 V and the power
    clamp at VDD. Both are taken off the raw tables, so that the two clamps and
    either driver table add up to the raw current and nothing is counted twice.
    """
    column = np.asarray(column, float)
    tables = {"voltage": column, "pulldown": np.array(sweeps["low"]["pin"], float),
              "pullup": np.array(sweeps["high"]["pin"], float)}
    if "offg" in sweeps:
        zero = zero_row(column)
        ground = sweeps["offg"]["vss"] - sweeps["offg"]["vss"][zero]
        power = sweeps["offp"]["vdd"] - sweeps["offp"]["vdd"][zero]
        tables["gnd_clamp"] = np.asarray(ground, float)
        tables["power_clamp"] = np.asarray(power, float)
        tables["pulldown"] = tables["pulldown"] - sweeps["offg"]["pin"]
        tables["pullup"] = tables["pullup"] - sweeps["offp"]["pin"]
    for key, values in tables.items():
        if values.shape != column.shape or not np.all(np.isfinite(values)):
            raise IVError(f"{key} table is not a finite column of {column.size} rows")
    return tables


def check_senses(tables, vdd):
    """The pull-down sinks and the pull-up sources current at mid-swing."""
    middle = vdd / 2
    sink = linear(tables["voltage"], tables["pulldown"], middle)
    source = linear(tables["voltage"], tables["pullup"], middle)
    if not sink > 0:
        raise IVError(f"pull-down table gives {sink:.4g} A into the pin at {middle:g} V, "
                      f"where the driver must sink current: pull-up and pull-down swapped?")
    if not source < 0:
        raise IVError(f"pull-up table gives {source:.4g} A into the pin at VDD - {middle:g} V, "
                      f"where the driver must source current: pull-up and pull-down swapped?")


# ------------------------------------------------------------------------------
# Pin current of a state, and its DC level into a fixture
# ------------------------------------------------------------------------------

def pin_current(tables, state, vdd, volts):
    """Current into the pin from the tables at pin voltage volts, for low or high."""
    column = tables["voltage"]
    if state == "low":
        current = linear(column, tables["pulldown"], volts)
    elif state == "high":
        current = linear(column, tables["pullup"], vdd - volts)
    else:
        raise IVError(f"driver state '{state}' is neither low nor high")
    if "gnd_clamp" in tables:
        current += linear(column, tables["gnd_clamp"], volts)
        current += linear(column, tables["power_clamp"], vdd - volts)
    return current


def dc_level(tables, state, vdd, r_fixture, v_fixture):
    """Pin voltage where the table current equals the fixture's, (V_fixture - V) / R."""
    if not r_fixture > 0:
        raise IVError(f"R_fixture {r_fixture} ohm is not positive")
    balance = lambda volts: pin_current(tables, state, vdd, volts) - (v_fixture - volts) / r_fixture
    low, high = -vdd, 2 * vdd
    if balance(low) * balance(high) > 0:
        raise IVError(f"no DC level of the {state} table into {r_fixture:g} ohm to "
                      f"{v_fixture:g} V between {low:g} V and {high:g} V")
    return brentq(balance, low, high, xtol=1e-9)


# ------------------------------------------------------------------------------
# One cell at one point
# ------------------------------------------------------------------------------

def measure(conventions, cell_name, point, column, folder):
    netlist = conventions["paths"]["netlist"]
    stages = sweep_stages(netlist, cell_name, point["vdd"], column)
    sweeps = run_sweeps(point, stages, folder, conventions["paths"]["spiceinit"],
                        f"iv_{cell_name}_{point['name']}")
    tables = make_tables(column, sweeps)
    check_senses(tables, point["vdd"])
    return tables
