# ==============================================================================
# solve.py    switching coefficients from IBIS fixture waveforms
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..table import TableError, linear

COND_LIMIT    = 1e6
SOLVE_STEP    = 1e-12       # s
METHODS       = ("single", "dual")
EDGES         = ("rising", "falling")
FIXTURES      = ("gnd", "vdd")
FIXTURE_NAMES = {"gnd": "ground", "vdd": "VDD"}

# driver state before the edge, as (a, b)
INITIAL = {"rising": (1.0, 0.0), "falling": (0.0, 1.0)}

# V_fixture and [Voltage Range] are written to seven digits, so a fixture is
# matched to its rail within a part per million of VDD
FIXTURE_TOLERANCE = 1e-6

# the study stores its straight and smoothed ramps in the same file as the solved sets
FILE_METHODS = METHODS + ("ramp", "smoothed_ramp")

HEADER = "method,edge,fixture,held,time,a,b"
TRAILER = re.compile(r"# end, (\d+) sets, (\d+) rows")


class SolveError(RuntimeError):
    pass


@dataclass(eq=False)
class Coefficients:
    method: str                 # single or dual, or a ramp stored beside them
    edge: str                   # rising or falling
    fixture: str                # single: gnd or vdd, dual: both
    time: np.ndarray            # s, zero at the input's 50% crossing
    a: np.ndarray               # weight of the pull-down table
    b: np.ndarray               # weight of the pull-up table
    held: int                   # points that kept the previous coefficients


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def supply(model, column):
    if column not in model.columns:
        raise SolveError(f"model {model.name} has no {column} column")
    vdd = float(model.voltage_range[column])
    if not vdd > 0:
        raise SolveError(f"model {model.name}: [Voltage Range] {column} {vdd:.7g} is not "
                         f"positive")
    return vdd


def table_currents(model, column, volts):
    """Currents into the pin of the pull-down, the pull-up and both clamps at pin voltage volts."""
    vdd = supply(model, column)
    volts = np.asarray(volts, float)
    clamps = (model.gnd_clamp, model.power_clamp)
    if model.model_type == "3-state" and any(table is None for table in clamps):
        raise SolveError(f"3-state model {model.name} lacks a clamp table")
    if model.model_type != "3-state" and any(table is not None for table in clamps):
        raise SolveError(f"{model.model_type} model {model.name} carries a clamp table")

    # past the table's rows each current runs on straight, as ngspice's pwl() does
    try:
        i_low = linear(model.voltage, model.pulldown[column], volts)
        i_high = linear(model.voltage, model.pullup[column], vdd - volts)
        if model.model_type == "3-state":
            i_clamp = (linear(model.voltage, model.gnd_clamp[column], volts)
                       + linear(model.voltage, model.power_clamp[column], vdd - volts))
        else:
            i_clamp = np.zeros_like(volts)
    except TableError as error:
        raise SolveError(f"model {model.name}: I-V table cannot be read ({error})") from None
    return i_low, i_high, i_clamp


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def opposing_fixture(edge):
    if edge not in EDGES:
        raise SolveError(f"edge '{edge}' is neither rising nor falling")
    return "gnd" if edge == "rising" else "vdd"


def _samples(waveform, column):
    time = np.asarray(waveform.time, float)
    if column not in waveform.voltage:
        raise SolveError(f"{waveform.edge} waveform has no {column} column")
    volts = np.asarray(waveform.voltage[column], float)
    if time.ndim != 1 or time.size < 2 or volts.shape != time.shape:
        raise SolveError(f"{waveform.edge} waveform needs matching time and voltage "
                         f"columns of at least two rows")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise SolveError(f"{waveform.edge} waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise SolveError(f"{waveform.edge} waveform time does not rise strictly")
    return time, volts


def _fixture(model, column, waveform):
    vdd = supply(model, column)
    v_fixture = float(waveform.v_fixture[column])
    if abs(v_fixture) <= FIXTURE_TOLERANCE * vdd:
        return "gnd"
    if abs(v_fixture - vdd) <= FIXTURE_TOLERANCE * vdd:
        return "vdd"
    raise SolveError(f"model {model.name}: {waveform.edge} waveform V_fixture {column} "
                     f"{v_fixture:.7g} V is neither 0 nor VDD {vdd:.7g} V")


def _loads(model, column, edge):
    if edge not in EDGES:
        raise SolveError(f"edge '{edge}' is neither rising nor falling")
    found = {}
    for waveform in model.waveforms:
        if waveform.edge != edge:
            continue
        fixture = _fixture(model, column, waveform)
        if fixture in found:
            raise SolveError(f"model {model.name} has two {edge} waveforms into "
                             f"R_fixture to {FIXTURE_NAMES[fixture]}")
        if not waveform.r_fixture > 0:
            raise SolveError(f"model {model.name}: {edge} waveform R_fixture "
                             f"{waveform.r_fixture} is not positive")
        found[fixture] = waveform
    return found


def _missing(model, column, edge, fixture):
    return SolveError(f"model {model.name} has no {edge} waveform into R_fixture to "
                      f"{FIXTURE_NAMES[fixture]} ({column} column)")


def edge_waveforms(model, column, edge):
    """The edge's waveform into the fixture to ground and the one into the fixture to VDD."""
    found = _loads(model, column, edge)
    for fixture in FIXTURES:
        if fixture not in found:
            raise _missing(model, column, edge, fixture)
    return {fixture: found[fixture] for fixture in FIXTURES}


def time_grid(waveforms):
    """Uniform grid of SOLVE_STEP from the earliest row to the latest row of the waveforms."""
    times = [np.asarray(waveform.time, float) for waveform in waveforms]
    if not times:
        raise SolveError("no waveform to take a time grid from")
    if any(time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) for time in times):
        raise SolveError("waveform time needs at least two finite rows")
    start = min(time[0] for time in times)
    end = max(time[-1] for time in times)

    # the small allowance keeps rounding from dropping a step that ends on the last row
    steps = int(np.floor((end - start) / SOLVE_STEP + 1e-6))
    return start + SOLVE_STEP * np.arange(steps + 1)


def deembed(waveform, column, c_comp, grid):
    """Pin voltage and the current into the I-V stage on the grid, with the
    C_comp current taken out of the fixture current."""
    time, volts = _samples(waveform, column)
    grid = np.asarray(grid, float)
    half = SOLVE_STEP / 2

    # np.interp holds the end values beyond the waveform's own rows
    on_grid = np.interp(grid, time, volts)
    after = np.interp(grid + half, time, volts)
    before = np.interp(grid - half, time, volts)
    slope = (after - before) / SOLVE_STEP

    i_fixture = (waveform.v_fixture[column] - on_grid) / waveform.r_fixture
    i_stage = i_fixture - c_comp * slope
    return on_grid, i_stage


# ------------------------------------------------------------------------------
# Solvers
# ------------------------------------------------------------------------------

def _hold(pairs, usable, initial):
    """Carry the last usable (a, b) over the points that are not usable."""
    count = len(pairs)
    last = np.maximum.accumulate(np.where(usable, np.arange(count), -1))
    filled = np.vstack([np.asarray(initial, float), pairs])[last + 1]
    return filled[:, 0], filled[:, 1], int(count - np.count_nonzero(usable))


def well_conditioned(matrices):
    """True where a 2 by 2 matrix has a 2-norm condition number of at most COND_LIMIT."""
    matrices = np.asarray(matrices, float)
    finite = np.all(np.isfinite(matrices), axis=(-2, -1))
    cond = np.full(finite.shape, np.inf)
    with np.errstate(all="ignore"):
        cond[finite] = np.linalg.cond(matrices[finite])
    return cond <= COND_LIMIT


def _column_c_comp(model, column):
    supply(model, column)
    c_comp = float(model.c_comp[column])
    if not c_comp >= 0:
        raise SolveError(f"model {model.name}: C_comp {column} {c_comp:.7g} is not zero or "
                         f"more")
    return c_comp


def solve_single(model, column, edge, fixture=None):
    """a(t) from one waveform with b = 1 - a."""
    fixture = opposing_fixture(edge) if fixture is None else fixture
    if fixture not in FIXTURES:
        raise SolveError(f"fixture '{fixture}' is neither gnd nor vdd")
    found = _loads(model, column, edge)
    if fixture not in found:
        raise _missing(model, column, edge, fixture)
    waveform = found[fixture]
    c_comp = _column_c_comp(model, column)

    grid = time_grid([waveform])
    volts, i_stage = deembed(waveform, column, c_comp, grid)
    i_low, i_high, i_clamp = table_currents(model, column, volts)

    spread = i_low - i_high
    usable = np.abs(spread) > 0
    with np.errstate(all="ignore"):
        a = (i_stage - i_clamp - i_high) / spread
    a, b, held = _hold(np.column_stack([a, 1 - a]), usable, INITIAL[edge])
    return Coefficients("single", edge, fixture, grid, a, b, held)


def solve_dual(model, column, edge):
    """Independent a(t) and b(t) from the edge's two waveforms at each time point."""
    loads = edge_waveforms(model, column, edge)
    c_comp = _column_c_comp(model, column)
    grid = time_grid(loads.values())

    # de-embedding, each waveform with its own fixture
    v_ground, i_ground = deembed(loads["gnd"], column, c_comp, grid)
    v_supply, i_supply = deembed(loads["vdd"], column, c_comp, grid)

    low_ground, high_ground, clamp_ground = table_currents(model, column, v_ground)
    low_supply, high_supply, clamp_supply = table_currents(model, column, v_supply)

    # 2 by 2 system per point
    matrices = np.empty((grid.size, 2, 2))
    matrices[:, 0, 0], matrices[:, 0, 1] = low_ground, high_ground
    matrices[:, 1, 0], matrices[:, 1, 1] = low_supply, high_supply
    targets = np.column_stack([i_ground - clamp_ground, i_supply - clamp_supply])

    usable = well_conditioned(matrices)
    pairs = np.zeros((grid.size, 2))
    if np.any(usable):
        pairs[usable] = np.linalg.solve(matrices[usable], targets[usable][:, :, None])[:, :, 0]
    a, b, held = _hold(pairs, usable, INITIAL[edge])
    return Coefficients("dual", edge, "both", grid, a, b, held)


def solve_all(model, column):
    results = []
    for edge in EDGES:
        opposing = opposing_fixture(edge)
        other = "vdd" if opposing == "gnd" else "gnd"
        results += [solve_single(model, column, edge, opposing),
                    solve_single(model, column, edge, other),
                    solve_dual(model, column, edge)]
    return results


# ------------------------------------------------------------------------------
# Coefficient file
# ------------------------------------------------------------------------------

def _check_key(method, edge, fixture, error):
    if method not in FILE_METHODS:
        raise error(f"method '{method}' is not one of {', '.join(FILE_METHODS)}")
    if edge not in EDGES:
        raise error(f"edge '{edge}' is neither rising nor falling")
    allowed = ("both",) if method == "dual" else FIXTURES
    if fixture not in allowed:
        raise error(f"fixture '{fixture}' does not suit the {method} method, which takes "
                    f"{' or '.join(allowed)}")


def _check_sets(coefficients, error):
    """Every edge solved by every method, with no set given twice."""
    keys = [(item.method, item.edge, item.fixture) for item in coefficients]
    for key in keys:
        if keys.count(key) > 1:
            raise error(f"set {' '.join(key)} is given twice")
    for edge in EDGES:
        for method in METHODS:
            if not any(key[0] == method and key[1] == edge for key in keys):
                raise error(f"no {method} set for the {edge} edge")


def _check_arrays(item, error):
    where = f"set {item.method} {item.edge} {item.fixture}"
    arrays = [np.asarray(values, float) for values in (item.time, item.a, item.b)]
    if arrays[0].ndim != 1 or arrays[0].size < 1 \
            or any(array.shape != arrays[0].shape for array in arrays):
        raise error(f"{where}: time, a and b must be columns of the same length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise error(f"{where}: holds a non-finite value")
    if np.any(np.diff(arrays[0]) <= 0):
        raise error(f"{where}: time does not rise strictly")
    if isinstance(item.held, bool) or not isinstance(item.held, (int, np.integer)) \
            or not 0 <= item.held <= arrays[0].size:
        raise error(f"{where}: held count {item.held} is not a whole number from 0 to "
                    f"{arrays[0].size}")
    return arrays


def write_coefficients(path, coefficients):
    path = Path(path)
    error = _error_at(path)
    lines = [HEADER]
    for item in coefficients:
        _check_key(item.method, item.edge, item.fixture, error)
        time, a, b = _check_arrays(item, error)
        key = f"{item.method},{item.edge},{item.fixture},{int(item.held)}"
        lines += [f"{key},{float(t)!r},{float(x)!r},{float(y)!r}" for t, x, y in zip(time, a, b)]
    _check_sets(coefficients, error)

    rows = len(lines) - 1
    lines.append(f"# end, {len(coefficients)} sets, {rows} rows")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _error_at(where):
    return lambda message: SolveError(f"{where}: {message}")


def _number(text, what, error):
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} '{text}' is not a number") from None
    if not np.isfinite(value):
        raise error(f"{what} '{text}' is not finite")
    return value


def read_coefficients(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as failure:
        raise SolveError(f"{path}: cannot be read ({failure.strerror or failure})") from None
    except UnicodeDecodeError:
        raise SolveError(f"{path}: holds a byte that is not ASCII") from None

    lines = text.splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise SolveError(f"{path}: does not begin with the header {HEADER}")
    closing = TRAILER.fullmatch(lines[-1].strip()) if len(lines) > 1 else None
    if closing is None:
        raise SolveError(f"{path}: has no closing '# end' line, so the file is cut short")

    # rows, grouped into sets in file order
    sets, keys = [], []
    for number, line in enumerate(lines[1:-1], 2):
        error = _error_at(f"{path}, line {number}")
        fields = line.strip().split(",")
        if len(fields) != 7:
            raise error(f"holds {len(fields)} fields where {HEADER} needs 7")
        method, edge, fixture, held = fields[:4]
        _check_key(method, edge, fixture, error)
        if not held.isdigit():
            raise error(f"held count '{held}' is not a whole number")
        time, a, b = (_number(field, name, error)
                      for field, name in zip(fields[4:], ("time", "a", "b")))
        key = (method, edge, fixture)
        if not keys or keys[-1] != key:
            if key in keys:
                raise error(f"set {' '.join(key)} is given twice")
            keys.append(key)
            sets.append({"held": int(held), "rows": []})
        elif int(held) != sets[-1]["held"]:
            raise error(f"held count {held} differs from {sets[-1]['held']} earlier in the set")
        sets[-1]["rows"].append((time, a, b))

    rows = len(lines) - 2
    if (len(sets), rows) != (int(closing[1]), int(closing[2])):
        raise SolveError(f"{path}: holds {len(sets)} sets and {rows} rows where its closing "
                         f"line gives {closing[1]} and {closing[2]}")

    error = _error_at(path)
    coefficients = []
    for (method, edge, fixture), entry in zip(keys, sets):
        time, a, b = (np.array(column) for column in zip(*entry["rows"]))
        item = Coefficients(method, edge, fixture, time, a, b, entry["held"])
        _check_arrays(item, error)
        coefficients.append(item)
    _check_sets(coefficients, error)
    return coefficients
