# ==============================================================================
# ccs_model.py    CCS model of each study point and its playback
# ==============================================================================

import time
from pathlib import Path

from ..cells import CELLS, get_cell
from ..ibis.points import fixture_slew, get_point
from ..liberty import arcs, writer
from ..liberty.grid import kit_grid
from ..playback import ccs, die
from ..spice import Pool
from .loads import EDGES, LoadError

CCS_FILE     = "ccs.lib"
LIBRARY      = "tandem_wave_ccs"
OUTPUT_EDGES = {"rising": "rise", "falling": "fall"}
SLEW_MATCH   = 1e-6         # relative, a file's slew index against the capture slew
POINT_MATCH  = 1e-6         # V and C, a file's nominal voltage and temperature


class CcsModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Paths and the point's corner
# ------------------------------------------------------------------------------

def ccs_path(build, point_name):
    return Path(build) / "study" / point_name / CCS_FILE


def result_path(build, point_name, cell_name):
    return Path(build) / "study" / point_name / f"{cell_name}.json"


def point_file(build, point):
    """The CCS model of a study point is read from that point's own file, never from
    another point's or from the signed-off library."""
    path = ccs_path(build, point["name"])
    if not path.is_file():
        raise CcsModelError(f"{path} not found: point {point['name']} has no CCS model of "
                            f"its own (run the study's CCS stage for it)")
    library = ccs.parse_library(path)
    for key, wanted, unit in (("nom_voltage", point["vdd"], "V"),
                              ("nom_temperature", point["temp"], "C")):
        try:
            value = float(library[key])
        except (KeyError, TypeError, ValueError):
            raise CcsModelError(f"{path}: no readable {key}, so the file cannot be matched "
                                f"to point {point['name']}") from None
        if abs(value - wanted) > POINT_MATCH:
            raise CcsModelError(f"{path}: {key} is {value:g} {unit}, but point "
                                f"{point['name']} is at {wanted:g} {unit}")
    return path


def point_corner(conventions, point):
    """The corner entry of a study point: its corner's kit header and process, at the
    point's own name and temperature."""
    corner = conventions["corners"][point["corner"]]
    return dict(corner, name=point["name"], temp=point["temp"], corner=point["corner"])


def point_conventions(conventions, points):
    """Conventions whose corners are the study points, so that the arc runs take a point
    name where they take a corner name."""
    corners = {point["name"]: point_corner(conventions, point) for point in points}
    return dict(conventions, corners=corners)


# ------------------------------------------------------------------------------
# Arc of the IBIS switching input
# ------------------------------------------------------------------------------

def study_cell(name):
    if name not in CELLS:
        raise CcsModelError(f"unknown cell '{name}' (known: {', '.join(CELLS)})")
    return get_cell(name)


def ibis_state(cell):
    """Index and side state of the IBIS switching input's arc that the IBIS side levels
    give."""
    related = cell.related_pin(cell.ibis_input)
    wanted = dict(cell.ibis_sides)
    for index, state in enumerate(related.states):
        if dict(state.sides) == wanted:
            return index, state
    known = "; ".join(state.when or "no side inputs" for state in related.states)
    raise CcsModelError(f"{cell.name}: the IBIS side levels {wanted} match no side state of "
                        f"{cell.ibis_input} (known: {known})")


def capture_slews(conventions, point):
    """The point's capture slew and the kit's next slew index above it, in s, so that
    the reader finds a grid of two slews."""
    header = conventions["corners"][point["corner"]]["header"]
    index = header["templates"][header["delay_template"]]["index_1"]
    capture = fixture_slew(conventions, point)
    above = [x * arcs.time_scale(header) for x in index
             if x * arcs.time_scale(header) > capture * (1 + SLEW_MATCH)]
    if not above:
        raise CcsModelError(f"delay template {header['delay_template']} has no slew index "
                            f"above the capture slew {capture * 1e12:.4g} ps")
    return [capture, min(above)]


def cell_loads(conventions, point, cell_name):
    """The cell's whole kit load index at the point's corner, in F.

    The kit's index is taken even where liberty/grids holds a refined one, so that
    every cell of the set is characterised alike.
    """
    header = conventions["corners"][point["corner"]]["header"]
    _, loads = kit_grid(conventions, point["corner"], cell_name)
    return [x * arcs.cap_scale(header) for x in loads]


def kept_state(data, index):
    """Arc results restricted to one side state."""
    return dict(data, states=[data["states"][index]])


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def ccs_stage(pool, conventions, build, cells, points, log):
    """Characterise the switching arc of each cell at every named study point and write
    build/study/POINT/ccs.lib; returns the written paths.

    A point's old file is removed before its runs, so a failed run leaves none.
    """
    chosen = [get_point(conventions, name) for name in points]
    plans = []
    for point in chosen:
        slews = capture_slews(conventions, point)
        for cell_name in cells:
            cell = study_cell(cell_name)
            index, _ = ibis_state(cell)
            plans.append((point, cell, index, slews, cell_loads(conventions, point, cell_name)))
    local = point_conventions(conventions, chosen)

    for point in chosen:
        old = ccs_path(build, point["name"])
        if old.exists():
            old.unlink()

    # each cell and point runs on one worker, because a pin of 28 to 84 points fills
    # only a few decks and would leave most workers of a shared pool idle
    def run(plan, folder):
        point, cell, index, slews, loads = plan
        started = time.time()
        inner = Pool(folder, conventions["paths"]["spiceinit"], 1)
        data = arcs.characterise_pin(inner, local, point["name"], cell.name, cell.ibis_input,
                                     slews, loads, task="ccs")
        data = kept_state(data, index)
        arcs.save(data, result_path(build, point["name"], cell.name))
        log(f"{cell.name}/{cell.ibis_input} at {point['name']}: {len(slews)} by "
            f"{len(loads)} grid, {time.time() - started:.1f} s")
        return data

    results = pool.map(run, plans)
    written = []
    for point in chosen:
        found = {plan[1].name: data for plan, data in zip(plans, results) if plan[0] is point}
        text = library_text(local, point["name"], found)
        written.append(writer.write_library(ccs_path(build, point["name"]), text))
    return written


# ------------------------------------------------------------------------------
# Liberty file
# ------------------------------------------------------------------------------

def library_text(conventions, point_name, results):
    """One switching arc a cell (results: the kept arc results of each cell, SI units),
    with its NLDM tables and output_current vectors only."""
    corner = conventions["corners"][point_name]
    header = corner["header"]
    units = writer.Units(header)
    lines = writer.header_lines(
        corner, f"{LIBRARY}_{point_name}", point_name,
        f"Generated by tandem-wave from its own ngspice runs at study point {point_name}. "
        f"Do not edit.", units=writer.UNITS[:3])

    templates = writer.Templates(units)
    body = []
    for cell_name, data in results.items():
        body += cell_lines(conventions, point_name, cell_name, data, units, templates)
    return "\n".join(lines + templates.lines() + body + ["}"]) + "\n"


def cell_lines(conventions, point_name, cell_name, data, units, templates):
    cell = get_cell(cell_name)
    if data["pin"] != cell.ibis_input or len(data["states"]) != 1:
        raise CcsModelError(f"{cell_name} at {point_name}: results hold {data['pin']} with "
                            f"{len(data['states'])} side states, not the one arc of "
                            f"{cell.ibis_input}")
    state = data["states"][0]
    related = cell.related_pin(cell.ibis_input)
    _, wanted = ibis_state(cell)
    when = related.group_when(wanted)
    if state["when"] != wanted.when:
        raise CcsModelError(f"{cell_name} at {point_name}: results hold side state "
                            f"'{state['when']}', not '{wanted.when}' of the IBIS side levels")
    header = conventions["corners"][point_name]["header"]
    output = header["cells"][cell_name]["pins"][cell.output]

    lines = [f"  cell ({cell_name}) {{",
             f"    area : {writer.number(conventions['areas'][cell_name])};"]
    for name in cell.inputs:
        lines += [f"    pin ({name}) {{", "      direction : input;", "    }"]
    lines += [f"    pin ({cell.output}) {{", "      direction : output;",
              f'      function : "{cell.function}";',
              f"      max_capacitance : {writer.number(output['max_capacitance'])};"]
    lines += writer.timing_group(data, state, state["sense"], when, units, templates, 6)
    lines += ["    }", "  }"]
    return lines


# ------------------------------------------------------------------------------
# Playback
# ------------------------------------------------------------------------------

def ccs_load(load, vdd):
    """The playback's load for a study load."""
    if load.kind == "capacitance":
        return ccs.Load(load.c1)
    if load.kind == "pi":
        return ccs.Load(load.c1, load.r, load.c2)
    if load.kind == "midrail":
        return ccs.Load(0.0, r_term=load.r, v_term=vdd / 2)
    raise LoadError(f"load kind '{load.kind}' is none of capacitance, pi, midrail")


def ccs_playback(pool, conventions, build, cell_name, point, loads):
    """Delay and slew (s) of the point's CCS model of the cell at the capture slew into
    each load, keyed (output edge, load label) as the direct runs are, or a CcsMiss for a
    case whose playback never crosses a threshold of its actual swing. The point is a
    dict of points.study_points.

    Both runs put time zero at the input's delay threshold of the same straight ramp.
    The direct run subtracts that crossing from its own time (fixture.input_edge), and
    every vector of the file carries it as its reference_time, which is the playback's
    time zero. Both are then measured by die.delay_and_slew, at 50% of the actual swing
    and from 20% to 80% of it.
    """
    cell = study_cell(cell_name)
    path = point_file(build, point)
    _, state = ibis_state(cell)
    when = cell.related_pin(cell.ibis_input).group_when(state)
    corner = point_corner(conventions, point)
    circuits = [ccs_load(load, point["vdd"]) for load in loads]
    for circuit in circuits:
        circuit.check(point["vdd"])
    edges = {edge: ccs.read_vectors(path, cell_name, cell.ibis_input, edge, when)
             for edge in ccs.EDGES}
    slew = file_slew(edges, fixture_slew(conventions, point), path, cell_name)
    spiceinit = conventions["paths"]["spiceinit"]

    def run(edge, folder):
        rising = edge == "rising"
        name = f"ccs_{cell_name}_{edge}"
        found = {}
        try:
            prepared = ccs.prepare(edges, slew, corner, rising, folder, name)
        except ccs.CcsMiss as miss:
            return {(edge, load.label): miss for load in loads}
        for index, (load, circuit) in enumerate(zip(loads, circuits)):
            key = (edge, load.label)
            try:
                moments, voltage, initial, final = ccs.play_prepared(
                    prepared, edges[OUTPUT_EDGES[edge]], slew, circuit, corner, rising, folder,
                    spiceinit, f"{name}_{index}")
                found[key] = die.delay_and_slew({"time": moments, "voltage": voltage,
                                                 "initial": initial, "final": final})
            except ccs.CcsMiss as miss:
                found[key] = miss
            except die.PlaybackMiss as miss:
                found[key] = ccs.CcsMiss(f"playback never crosses a threshold: {miss}")
        return found

    results = {}
    for found in pool.map(run, list(EDGES)):
        results.update(found)
    return results


def file_slew(edges, capture, path, cell_name):
    """The file's slew index at the capture slew, as the file gives it, so that the
    playback takes that index's own vectors."""
    found = set()
    for edge, vectors in edges.items():
        matches = [slew for slew in vectors.slews if abs(slew - capture) <= SLEW_MATCH * capture]
        if not matches:
            listed = ", ".join(f"{slew * 1e12:.4g}" for slew in vectors.slews)
            raise CcsModelError(f"{path}: {cell_name} output_current_{edge} holds slews "
                                f"{listed} ps, none of them the capture slew "
                                f"{capture * 1e12:.4g} ps")
        found.update(matches)
    if len(found) != 1:
        raise CcsModelError(f"{path}: {cell_name} gives the capture slew as "
                            f"{', '.join(f'{slew:.9g}' for slew in sorted(found))} s on its "
                            f"two edges")
    return found.pop()
