# ==============================================================================
# ccomp.py    output pin capacitance by AC analysis
# ==============================================================================

import math
from pathlib import Path

from ..cells import get_cell
from ..spice import render, run_deck
from .device import cell_lines, state_levels

FREQUENCY = 100e6
AMPLITUDE = 1.0
RESULT = "ccomp.dat"

# pin bias of each driver state, as a fraction of VDD
BIAS = {"high": 1.0, "low": 0.0, "off": 0.5}


class CcompError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Capacitance from the pin current
# ------------------------------------------------------------------------------

def capacitance(current_real, current_imag, frequency, amplitude=1.0):
    """Capacitance in F from the complex current into the pin for an AC source of
    the given amplitude in V at frequency in Hz. The real part is the conductive
    current and only has to be a number."""
    if not (frequency > 0 and amplitude > 0):
        raise CcompError(f"AC frequency {frequency} Hz and amplitude {amplitude} V must "
                         f"both be positive")
    if not (math.isfinite(current_real) and math.isfinite(current_imag)):
        raise CcompError(f"pin current {current_real} + j{current_imag} A is not a number")
    value = current_imag / (2 * math.pi * frequency * amplitude)
    if not math.isfinite(value) or value <= 0:
        raise CcompError(f"pin capacitance {value:.6g} F is not positive (current "
                         f"{current_real:.6g} + j{current_imag:.6g} A at "
                         f"{frequency:.6g} Hz)")
    return value


# ------------------------------------------------------------------------------
# Deck and result file
# ------------------------------------------------------------------------------

def render_deck(point, stages, title):
    """Deck of one AC run that holds every stage's pin node pin_NAME with its own
    source VPIN_NAME at the stage's bias."""
    names = [stage["name"].lower() for stage in stages]
    if not names or len(set(names)) != len(names):
        raise CcompError(f"{title}: stage names {names} must be given and distinct")
    return render("ccomp.sp.j2", title=title, point=point, stages=stages,
                  frequency=FREQUENCY, amplitude=AMPLITUDE, result=RESULT)


def read_result(path, names, deck, folder):
    """Frequency and the complex i(VPIN_NAME) of every stage, read from wrdata."""
    path = Path(path)
    where = f"deck {deck} (run folder {folder})"
    if not path.is_file():
        raise CcompError(f"AC result {path.name} missing from {where}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    columns = ["frequency"] + [f"{part}_{name.lower()}" for name in names
                               for part in ("real", "imag")]
    if len(rows) != 2 or rows[0] != columns or len(rows[1]) != len(columns):
        raise CcompError(f"AC result {path.name} is garbled in {where}: expected the "
                         f"columns {' '.join(columns)} and exactly one row")
    try:
        row = [float(text) for text in rows[1]]
    except ValueError:
        raise CcompError(f"AC result {path.name} holds a value that is not a number in "
                         f"{where}") from None
    values = dict(zip(columns, row))
    currents = {name: (values[f"real_{name.lower()}"], values[f"imag_{name.lower()}"])
                for name in names}
    return values["frequency"], currents


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_stages(point, stages, folder, spiceinit, name):
    """Capacitance in F on the pin of every stage, by stage name."""
    folder = Path(folder)
    text = render_deck(point, stages, name)
    run_deck(text, name, folder, spiceinit)
    names = [stage["name"] for stage in stages]
    frequency, currents = read_result(folder / RESULT, names, f"{name}.sp", folder)

    # i(VPIN) flows from the pin node into the source, so the pin takes its negative
    values = {}
    for stage_name, (real, imag) in currents.items():
        try:
            values[stage_name] = capacitance(-real, -imag, frequency, AMPLITUDE)
        except CcompError as error:
            raise CcompError(f"{name}, stage {stage_name}: {error} (run folder "
                             f"{folder})") from None
    return values


def measure(conventions, cell_name, point, folder):
    """C_comp of the output pin with the driver high, low and, for a three-state
    cell, off. The IBIS value is the mean of high and low."""
    cell = get_cell(cell_name)
    states = ["high", "low"] + (["off"] if cell.three_state else [])
    netlist = conventions["paths"]["netlist"]
    vdd = point["vdd"]
    stages = [{"name": state,
               "lines": cell_lines(netlist, cell_name, state, vdd, state_levels(cell, state)),
               "bias": vdd * BIAS[state]}
              for state in states]

    name = f"ccomp_{cell_name}_{point['name']}"
    values = run_stages(point, stages, folder, conventions["paths"]["spiceinit"], name)
    values["mean"] = (values["high"] + values["low"]) / 2
    values["frequency"] = FREQUENCY
    return values
