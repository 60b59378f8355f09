# ==============================================================================
# unseen.py    STA against ngspice at points off the grid
# ==============================================================================

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

from .. import measure
from ..cells import State, get_cell, subckt_ports
from ..liberty import writer
from ..liberty.arcs import (MAX_STEP, SETTLE_BAND, T0, TAIL_WINDOW, TSTEP, ramp_corners,
                            thresholds)
from ..playback import ccs
from ..spice import SimulationError, render, run_settled_points
from . import opensta
from .compare import compare
from .spef import Connection, Net, write_spef

PI_NEAR        = 0.1                    # C1 of C_max
PI_FAMILY      = ((0.3, 0.3), (1.0, 0.3), (3.0, 0.3), (1.0, 0.6))    # R_fixture, C_max
EDGES          = ("rise", "fall")
STA_EDGE       = {"rise": "^", "fall": "v"}
PERCENT        = 5.0
FLOOR          = 2e-12
LIBRARY_KINDS  = ("written", "candidate")


class UnseenError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """One arc of the gate: a related pin in one side state, at one corner."""
    cell: str
    corner: str
    pin: str
    state: State
    cases: tuple
    liberty: Path
    group_when: str = ""    # the when of the state's timing group in the library

    @property
    def when(self):
        return self.state.when

    @property
    def label(self):
        return f"{self.pin}" + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class Case:
    label: str
    kind: str               # lumped or pi
    slew: float             # s
    c1: float               # F, at the driver pin
    r: float = 0.0          # ohm
    c2: float = 0.0         # F, at the far end


def one_third_in(low, high):
    return math.exp(math.log(low) + (math.log(high) - math.log(low)) / 3)


def unseen_values(index, what="index"):
    """One third of the way, in log, into the first and the last interval."""
    index = [float(x) for x in index]
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])) or index[0] <= 0:
        raise UnseenError(f"{what} {index} must be positive and rise, with two points")
    return one_third_in(index[0], index[1]), one_third_in(index[-2], index[-1])


def make_cases(slews, loads, r_fixture):
    unseen_slews = unseen_values(slews, "slew index")
    unseen_loads = unseen_values(loads, "load index")
    c_max = max(loads)
    cases = []
    for slew in unseen_slews:
        for load in unseen_loads:
            cases.append(Case(f"C={load * 1e15:.4g}f S={slew * 1e12:.4g}p", "lumped", slew,
                              load))
    for slew in unseen_slews:
        for r_share, far_share in PI_FAMILY:
            cases.append(Case(f"pi R={r_share:g}Rf C2={far_share:g}Cmax S={slew * 1e12:.4g}p",
                              "pi", slew, PI_NEAR * c_max, r_share * r_fixture,
                              far_share * c_max))
    return cases


def case_name(cell, pin, corner, when, label, edge):
    """The replay name of one case and output edge, - standing for a pin's one state."""
    return "/".join((cell, pin, corner, when or "-", label, edge))


def read_indices(build, corner, cell, pin):
    path = Path(build) / "char" / corner / cell / f"{pin}.json"
    if not path.is_file():
        raise UnseenError(f"characterisation result {path} not found")
    try:
        data = json.loads(path.read_text())
        return [float(x) for x in data["slews"]], [float(x) for x in data["loads"]]
    except (ValueError, KeyError, TypeError) as error:
        raise UnseenError(f"{path}: no readable slews and loads ({error})") from None


# ------------------------------------------------------------------------------
# Edges and measurement
# ------------------------------------------------------------------------------

def input_rising(state, edge):
    """Input edge that gives the output edge through the arc's sense."""
    output_rising = edge == "rise"
    return output_rising == (state.sense == "positive_unate")


def ramp_and_reference(slew, rising, header):
    limits = thresholds(header, rising)
    ramp = measure.full_ramp(slew, (limits["lower"] / 100, limits["upper"] / 100),
                             header["slew_derate_from_library"])
    fraction = limits["input"] / 100 if rising else 1 - limits["input"] / 100
    return ramp, T0 + ramp * fraction


def edge_delay_and_slew(time, voltage, t_in, vdd, output_rising, header):
    """Delay from t_in to the output threshold and slew, with the library's thresholds."""
    limits = thresholds(header, output_rising)
    return measure.delay_and_slew(time, voltage, t_in, 0.0, vdd, output_rising,
                                  limits["output"], limits["lower"], limits["upper"],
                                  header["slew_derate_from_library"])


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def spice_job(conventions, plan, kind, items):
    """items: [(case, edge)] of one kind; returns a function for Pool.map. The side
    inputs sit at the plan's state."""
    cell_name, corner_name, pin, state = plan.cell, plan.corner, plan.pin, plan.state
    cell = get_cell(cell_name)
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    vdd = corner["vdd"]
    ports = [p.lower() for p in subckt_ports(conventions["paths"]["netlist"], cell_name)]
    output = cell.output.lower()
    settle = "far" if kind == "pi" else output

    # every point alters the load, the input ramp and the settle flag's sources
    points = []
    for k, (case, edge) in enumerate(items):
        rising = input_rising(state, edge)
        ramp, _ = ramp_and_reference(case.slew, rising, header)
        v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
        points.append({"c1": case.c1, "r": case.r, "c2": case.c2,
                       "pwl": ramp_corners(v0, v1, ramp, segments=1),
                       "vfinal": vdd if edge == "rise" else 0.0, "tend": T0 + ramp,
                       "file": f"p{k}.dat", "tmax": T0 + ramp + TAIL_WINDOW,
                       "maxstep": MAX_STEP})
    sides = [(side, vdd if level else 0.0) for side, level in state.sides]
    saves = [f"v({pin.lower()})", f"v({output})"] + (["v(far)"] if kind == "pi" else [])
    task = f"unseen_{kind}"
    text = render("rcload.sp.j2", task=task, cell=cell_name, corner=corner, t0=T0,
                  band=SETTLE_BAND * vdd, pi=kind == "pi", sides=sides,
                  switch=pin, ports=ports, output=cell.output, settle_node=settle,
                  points=points, tstep=TSTEP, saves=saves)

    def run(folder):
        name = f"{task}_{cell_name}_{pin}_{corner_name}"
        waves = run_settled_points(text, name, folder, conventions["paths"]["spiceinit"],
                                   len(items), TAIL_WINDOW)
        results = []
        for k, ((case, edge), wave) in enumerate(zip(items, waves)):
            _, t_in = ramp_and_reference(case.slew, input_rising(state, edge), header)
            try:
                delay, slew = edge_delay_and_slew(wave["time"], wave[f"v({output})"], t_in, vdd,
                                                  edge == "rise", header)
            except measure.MeasurementError as error:
                raise SimulationError(f"point {k} of deck {folder / name}.sp: {error} "
                                      f"(run folder {folder})") from None
            results.append((delay, slew))
        return results

    return run


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def side_port(pin):
    return f"side_{pin.lower()}"


def sta_design(cell_name, pin, state, cases):
    """One instance for each case, the related pin driven from its own port and each
    side input from one port per pin, which the script holds by set_case_analysis."""
    cell = get_cell(cell_name)
    top = f"unseen_{cell_name}"
    ports = [(side_port(side), "I") for side, _ in state.sides]
    nets, lines = [], []
    for k, case in enumerate(cases):
        ports += [(f"in{k}", "I"), (f"out{k}", "O")]
        driver = f"u{k}:{cell.output}"
        connections = [Connection(driver, "O"), Connection(f"out{k}", "O")]
        if case.kind == "pi":
            nets.append(Net(f"out{k}", connections, [(driver, case.c1), (f"out{k}", case.c2)],
                            [(driver, f"out{k}", case.r)]))
        else:
            nets.append(Net(f"out{k}", connections, [(driver, case.c1)]))
        sides = "".join(f", .{side}({side_port(side)})" for side, _ in state.sides)
        lines.append(f"  {cell_name} u{k} (.{pin}(in{k}){sides}, .{cell.output}(out{k}));")
    names = [name for name, _ in ports]
    declarations = [f"  {'input' if d == 'I' else 'output'} {name};" for name, d in ports]
    verilog = "\n".join([f"module {top} ({', '.join(names)});"] + declarations + lines
                        + ["endmodule", ""])
    return top, ports, nets, verilog


def sta_script(liberty, verilog, top, spef, cases, calculator="ccs_ceff", sides=()):
    lines = [f"source {opensta.tcl_word(opensta.TCL)}",
             f"tw_load {opensta.tcl_word(liberty)} {opensta.tcl_word(verilog)} {top} "
             f"{opensta.tcl_word(spef)}",
             f"tw_calculator {calculator}"]
    for side, level in sides:
        lines.append(f"set_case_analysis {int(level)} [get_ports {side_port(side)}]")
    for k, case in enumerate(cases):
        lines.append(f"set_input_transition {case.slew / 1e-12:.6f} [get_ports in{k}]")
    for k, _ in enumerate(cases):
        for edge in EDGES:
            lines.append(f"tw_path k{k}_{edge} in{k} any out{k} {edge}")
    lines.append("tw_done")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Crash:
    code: int
    log: Path


def plan_folder(build, plan, *parts):
    state = plan.when.replace("&", "_").replace("!", "n") or "all"
    return Path(build).joinpath("gates", *parts, plan.corner, plan.cell, plan.pin, state)


def sta_job(build, plan, cases, calculator="ccs_ceff", folder=None, name="unseen",
            keep_crash=False):
    """(case, edge) -> driver-pin (delay, slew) under one delay calculator, with the side
    inputs held at the plan's state by set_case_analysis.

    With keep_crash a run that exits non-zero returns a Crash, because a calculator's
    crash is what is being measured; otherwise it raises, like every other failure.
    """
    cell = get_cell(plan.cell)
    folder = Path(folder or plan_folder(build, plan, "unseen"))

    def run():
        top, ports, nets, verilog = sta_design(plan.cell, plan.pin, plan.state, cases)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.v").write_text(verilog)
        write_spef(folder / f"{name}.spef", top, ports, nets)
        script = sta_script(Path(plan.liberty).resolve(), f"{name}.v", top, f"{name}.spef",
                            cases, calculator, plan.state.sides)
        code, log = opensta.launch(script, name, folder)
        where = f"{folder / name}.log"
        if code != 0:
            if keep_crash:
                return Crash(code, Path(where))
            raise opensta.StaError(f"sta exited {code} on {where}")
        opensta.check_log(log, where)
        if calculator not in opensta.calculators(log):
            raise opensta.StaError(f"{where} does not name {calculator}")
        scale = opensta.time_unit(log)
        reports = opensta.sections(log, "path")
        results = {}
        for k, case in enumerate(cases):
            for edge in EDGES:
                label = f"k{k}_{edge}"
                if label not in reports:
                    raise opensta.StaError(f"{where}: path {label} not reported")
                results[(case, edge)] = opensta.driver_delay_and_slew(
                    reports[label], scale, f"in{k}", f"u{k}/{cell.output}", STA_EDGE[edge],
                    f"{where} {label}")
        return results

    return run


# ------------------------------------------------------------------------------
# CCS playback
# ------------------------------------------------------------------------------

def playback_job(conventions, plan, items):
    """items: [(case, edge)]; each plays the vectors of the plan's state into the case's
    load."""
    cell_name, corner_name, pin = plan.cell, plan.corner, plan.pin
    corner = conventions["corners"][corner_name]
    spiceinit = conventions["paths"]["spiceinit"]

    def run(folder):
        vectors = {edge: ccs.read_vectors(plan.liberty, cell_name, pin, edge, plan.group_when)
                   for edge in EDGES}
        # one surface for each slew and edge, played into every load of it
        surfaces, results, cache = {}, {}, {}
        name = f"playback_{cell_name}_{pin}_{corner_name}"
        for k, (case, edge) in enumerate(items):
            rising, key = edge == "rise", (case.slew, edge)
            if key not in surfaces:
                try:
                    surfaces[key] = ccs.prepare(vectors, case.slew, corner, rising, folder,
                                                f"{name}_{len(surfaces)}", cache)
                except ccs.CcsMiss as miss:
                    surfaces[key] = miss
            if isinstance(surfaces[key], ccs.CcsMiss):
                results[(case, edge)] = surfaces[key]
                continue
            try:
                results[(case, edge)] = ccs.measure_prepared(
                    surfaces[key], vectors[edge], case.slew, ccs.Load(case.c1, case.r, case.c2),
                    corner, rising, folder, spiceinit, f"{name}_{k}")
            except ccs.CcsMiss as miss:
                results[(case, edge)] = miss
        return results

    return run


def own_capacitances(conventions, plans):
    """The pin's own capacitance that the playback reads from each arc's vectors:
    (plan, edge, farads), or the miss that a vector off its swing gives."""
    found = []
    for plan in plans:
        vdd = conventions["corners"][plan.corner]["vdd"]
        for edge in EDGES:
            vectors = ccs.read_vectors(plan.liberty, plan.cell, plan.pin, edge,
                                       plan.group_when)
            try:
                value = ccs.own_capacitance(vectors, *ccs.rails(vdd, edge == "rise"))
            except ccs.CcsMiss as miss:
                value = miss
            found.append((plan, edge, value))
    return found


def base_row(plan, case, edge):
    output = get_cell(plan.cell).output
    return {"cell": plan.cell, "pin": plan.pin, "arc": f"{plan.pin}->{output}",
            "when": plan.when, "edge": edge,
            "corner": plan.corner, "case": case.label, "kind": case.kind,
            "slew_ps": case.slew * 1e12, "c1_fF": case.c1 * 1e15, "r_ohm": case.r,
            "c2_fF": case.c2 * 1e15}


def compared_row(base, quantity, model, value, spice):
    """One gate row; a playback miss fails and a calculator's crash is kept, both
    without a figure."""
    row = dict(base, quantity=quantity, model=model, spice_ps=spice * 1e12)
    if isinstance(value, (ccs.CcsMiss, Crash)):
        limit = max(PERCENT / 100 * abs(spice), FLOOR)
        result, note = (("miss", str(value)) if isinstance(value, ccs.CcsMiss) else
                        ("crash", f"sta exited {value.code} (log {value.log})"))
        return dict(row, model_ps=math.nan, error_ps=math.inf, error_pct=math.inf,
                    limit_ps=limit * 1e12, ratio=math.inf, result=result, note=note)
    result = compare(value, spice, PERCENT, FLOOR)
    return dict(row, model_ps=value * 1e12, error_ps=result.error * 1e12,
                error_pct=result.percent, limit_ps=result.limit * 1e12, ratio=result.ratio,
                result="pass" if result.passed else "miss", note="")


# ------------------------------------------------------------------------------
# Gate
# ------------------------------------------------------------------------------

def library_path(build, corner_name, kind="written"):
    """The written library leaves listed arcs out, the candidate holds every arc."""
    if kind not in LIBRARY_KINDS:
        raise UnseenError(f"library kind {kind} is neither of {LIBRARY_KINDS}")
    folder = Path(build) / "lib"
    if kind == "candidate":
        folder = folder / "candidate"
    path = folder / corner_name / f"{writer.PROJECT}_{corner_name}.lib"
    if not path.is_file():
        raise UnseenError(f"{kind} library {path} not found: run tandem-wave lib first")
    return path


def simulated_key(plan, case, edge):
    return (plan.cell, plan.corner, plan.pin, plan.when, case, edge)


def selected(select, plan, case, edge):
    return select is None or case_name(plan.cell, plan.pin, plan.corner, plan.when,
                                       case.label, edge) in select


def make_plans(build, cells, corners, resistances, select=None):
    """One plan for every related pin and side state of every cell at every corner, on
    the pin's own indices and the cell's R_fixture. With select, a set of case names, a
    plan keeps only the cases named for either edge, and a plan left with none is dropped."""
    plans = []
    for corner_name in corners:
        liberty = library_path(build, corner_name, "candidate")
        for cell_name in cells:
            if cell_name not in resistances:
                raise UnseenError(f"no R_fixture for {cell_name}")
            for related in get_cell(cell_name).related:
                slews, loads = read_indices(build, corner_name, cell_name, related.pin)
                cases = tuple(make_cases(slews, loads, resistances[cell_name]))
                for state in related.states:
                    plan = Plan(cell_name, corner_name, related.pin, state, cases, liberty,
                                related.group_when(state))
                    kept = tuple(case for case in cases
                                 if any(selected(select, plan, case, edge) for edge in EDGES))
                    if kept:
                        plans.append(replace(plan, cases=kept))
    return plans


def run(pool, conventions, build, cells, corners, resistances, select=None):
    """Gate rows for every case, edge, side state, pin, cell and corner, the plans and
    the direct ngspice figures keyed by simulated_key. With select, a set of case names,
    only the named cases and edges are run and compared.

    The gate holds the lumped cases through OpenSTA and through the CCS playback, and
    the pi cases through the playback alone.
    """
    plans = make_plans(build, cells, corners, resistances, select)

    spice_jobs, keys = [], []
    for plan in plans:
        for kind in ("lumped", "pi"):
            items = [(c, e) for c in plan.cases if c.kind == kind for e in EDGES
                     if selected(select, plan, c, e)]
            if items:
                spice_jobs.append(spice_job(conventions, plan, kind, items))
                keys.append((plan, items))
    sta_jobs = [sta_job(build, plan, plan.cases) for plan in plans]
    playback_jobs = [playback_job(conventions, plan, [(c, e) for c in plan.cases for e in EDGES
                                                      if selected(select, plan, c, e)])
                     for plan in plans]

    spice_results = pool.map(lambda job, folder: job(folder), spice_jobs)
    sta_results = pool.map(lambda job, folder: job(), sta_jobs)
    playback_results = pool.map(lambda job, folder: job(folder), playback_jobs)

    simulated = {}
    for (plan, items), values in zip(keys, spice_results):
        for (case, edge), value in zip(items, values):
            simulated[simulated_key(plan, case, edge)] = value

    rows = []
    for plan, timed, played in zip(plans, sta_results, playback_results):
        for case in plan.cases:
            for edge in EDGES:
                if not selected(select, plan, case, edge):
                    continue
                base = base_row(plan, case, edge)
                spice_values = simulated[simulated_key(plan, case, edge)]
                models = [("playback", played[(case, edge)])]
                if case.kind == "lumped":
                    models.append(("opensta", timed[(case, edge)]))
                for model, values in models:
                    if isinstance(values, ccs.CcsMiss):
                        values = (values, values)
                    for quantity, value, spice in zip(("delay", "slew"), values, spice_values):
                        rows.append(compared_row(base, quantity, model, value, spice))
    return rows, plans, simulated
