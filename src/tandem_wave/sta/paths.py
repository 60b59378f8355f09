# ==============================================================================
# paths.py    timed paths, synthesis mapping and OpenSTA read-back
# ==============================================================================

import re
import shutil
from pathlib import Path

from .. import measure
from ..cells import CELLS, subckt_ports
from ..liberty.arcs import MAX_STEP, SETTLE_BAND, T0, TAIL_WINDOW, TSTEP, thresholds
from ..spice import SimulationError, render, run_settled_points
from . import opensta
from .compare import compare
from .design import CONSTANTS, logic_levels, read_parasitics, read_structural
from .spef import write_spef
from .mapping import MappingError, map_design, read_library
from .unseen import LIBRARY_KINDS, library_path, ramp_and_reference

CASES      = Path("tests/cases")
DESIGN     = "tandem_path"
INPUT_SLEW = 100e-12
PERCENT    = 10.0
EDGES      = ("rise", "fall")
STA_EDGE   = {"rise": "^", "fall": "v"}


class PathError(RuntimeError):
    pass


def case_files(cases=CASES):
    files = {"netlist": Path(cases) / f"{DESIGN}.v",
             "rtl": Path(cases) / f"{DESIGN}_rtl.v",
             "rc": Path(cases) / f"{DESIGN}.rc.json"}
    for what, path in files.items():
        if not path.is_file():
            raise PathError(f"timed-path case file {path} ({what}) not found")
    return files


def load_case(cases=CASES):
    files = case_files(cases)
    design = read_structural(files["netlist"])
    nets = read_parasitics(files["rc"], design)
    if len(design.inputs()) != 1:
        raise PathError(f"{files['netlist']}: the case must have exactly one input port")
    return files, design, nets


# ------------------------------------------------------------------------------
# ngspice netlist
# ------------------------------------------------------------------------------

def spice_node(node):
    if ":" not in node:
        return f"port_{node.lower()}"
    first, second = node.split(":")
    if second.isdigit():
        return f"node_{first.lower()}_{second}"
    return f"pin_{first.lower()}_{second.lower()}"


def spice_network(design, nets, netlist):
    instances = []
    for instance in design.instances:
        nodes = []
        for port in subckt_ports(netlist, instance.cell):
            if instance.pins.get(port) in CONSTANTS:
                nodes.append("vdd" if CONSTANTS[instance.pins[port]] else "vss")
            elif port in instance.pins:
                nodes.append(spice_node(f"{instance.name}:{port}"))
            elif port.upper() in ("VDD", "VSS"):
                nodes.append(port.lower())
            else:
                raise PathError(f"{instance.cell} port {port} is neither a pin nor a supply")
        instances.append({"name": instance.name, "cell": instance.cell, "nodes": nodes})
    resistors, capacitors, names = [], [], {}
    for net in nets:
        for a, b, value in net.resistors:
            resistors.append({"a": spice_node(a), "b": spice_node(b), "value": value})
        for node, value in net.capacitors:
            capacitors.append({"node": spice_node(node), "value": value})
        for node in net.nodes():
            if names.setdefault(spice_node(node), node) != node:
                raise PathError(f"nodes {node} and {names[spice_node(node)]} share the "
                                f"ngspice name {spice_node(node)}")
    return instances, resistors, capacitors


def spice_job(conventions, corner_name, design, nets):
    corner = conventions["corners"][corner_name]
    header = corner["header"]
    vdd = corner["vdd"]
    source = design.inputs()[0]
    outputs = design.outputs()
    instances, resistors, capacitors = spice_network(design, nets, conventions["paths"]["netlist"])

    points, expected = [], []
    for k, edge in enumerate(EDGES):
        rising = edge == "rise"
        ramp, t_in = ramp_and_reference(INPUT_SLEW, rising, header)
        before = logic_levels(design, {source: 0 if rising else 1})
        after = logic_levels(design, {source: 1 if rising else 0})
        params = {"v0": 0.0 if rising else vdd, "v1": vdd if rising else 0.0, "tr": ramp,
                  "tend": T0 + ramp}
        for port in outputs:
            if before[port] == after[port]:
                raise PathError(f"{design.name}: {port} does not switch when {source} switches")
            params[f"vfinal_{spice_node(port)}"] = vdd * after[port]
        points.append({"params": params, "file": f"p{k}.dat", "tmax": T0 + ramp + TAIL_WINDOW,
                       "maxstep": MAX_STEP})
        expected.append((t_in, {port: bool(after[port]) for port in outputs}))
    saves = [f"v({spice_node(source)})"] + [f"v({spice_node(p)})" for p in outputs]
    text = render("path.sp.j2", design=design.name, corner=corner, t0=T0,
                  band=SETTLE_BAND * vdd, outputs=[{"node": spice_node(p)} for p in outputs],
                  input_node=spice_node(source), instances=instances, resistors=resistors,
                  capacitors=capacitors, points=points, tstep=TSTEP, saves=saves)

    def run(folder):
        name = f"paths_{design.name}_{corner_name}"
        waves = run_settled_points(text, name, folder, conventions["paths"]["spiceinit"],
                                   len(EDGES), TAIL_WINDOW)
        delays = {}
        for k, (edge, wave) in enumerate(zip(EDGES, waves)):
            t_in, finals = expected[k]
            for port, rising_out in finals.items():
                level = vdd * thresholds(header, rising_out)["output"] / 100
                try:
                    t_out = measure.crossing(wave["time"], wave[f"v({spice_node(port)})"], level,
                                             rising_out, what=f"{port} at point {k}")
                except measure.MeasurementError as error:
                    raise SimulationError(f"deck {folder / name}.sp: {error} "
                                          f"(run folder {folder})") from None
                delays[(port, edge)] = (t_out - t_in, "rise" if rising_out else "fall")
        return delays

    return run


# ------------------------------------------------------------------------------
# OpenSTA: paths, SDF round trip and delay calculation
# ------------------------------------------------------------------------------

def instance_arcs(design):
    """(instance, input pin, output pin, cell) of every cell arc in the design."""
    arcs = []
    for instance in design.instances:
        cell = CELLS[instance.cell]
        for pin in cell.inputs:
            arcs.append((instance.name, pin, cell.output, instance.cell))
    return arcs


def conditional_arcs(design):
    """(instance, switching pin, output pin, when) of every arc whose side inputs are tied:
    the timing group of the state whose sides are the tied levels, which OpenSTA must
    keep (no when where the pin has one state and so one group)."""
    found = []
    for instance in design.instances:
        cell = CELLS[instance.cell]
        tied = {pin: CONSTANTS[net] for pin, net in instance.pins.items() if net in CONSTANTS}
        if not tied:
            continue
        for related in cell.related:
            if related.pin in tied:
                continue
            states = [s for s in related.states if dict(s.sides) == tied]
            if len(states) != 1:
                raise PathError(f"{design.name}: {instance.name} ties {tied}, which is no side "
                                f"state of {cell.name}/{related.pin}")
            found.append((instance.name, related.pin, cell.output,
                          related.group_when(states[0])))
    return found


def sta_script(liberty, design, edges_out, sdf, report_paths):
    source = design.inputs()[0]
    lines = [f"source {opensta.tcl_word(opensta.TCL)}",
             f"tw_load {opensta.tcl_word(liberty)} {DESIGN}.v {design.name} {DESIGN}.spef",
             "tw_calculator ccs_ceff",
             f"set_input_transition {INPUT_SLEW / 1e-12:.6f} [get_ports {source}]"]
    for instance, pin, level in design.ties():
        lines.append(f"set_case_analysis {level} [get_pins {instance}/{pin}]")
    conditional = [word for arc in conditional_arcs(design) for word in arc[:3]]
    if conditional:
        lines.append(f"tw_edges {{{' '.join(conditional)}}}")
    if report_paths:
        for (port, edge), out_edge in edges_out.items():
            lines.append(f"tw_path {port}_{edge} {source} {edge} {port} {out_edge}")
    lines.append(f"tw_sdf {design.name} {opensta.tcl_word(sdf)}")
    arcs = [word for arc in instance_arcs(design) for word in arc[:3]]
    lines.append(f"tw_dcalc {{{' '.join(arcs)}}}")
    lines.append("tw_done")
    return "\n".join(lines) + "\n"


def check_sdf(log, sdf_path, design, expected, where):
    """Every arc annotated, and one IOPATH for each cell arc the library holds."""
    annotation = opensta.sections(log, "sdf")
    if design.name not in annotation:
        raise opensta.StaError(f"{where}: no SDF annotation report")
    text = annotation[design.name]
    total, annotated, missing = opensta.parse_annotation(text, where)
    rows = opensta.annotation_rows(text, where)
    if missing or total == 0 or annotated != total:
        raise opensta.StaError(f"{where}: {sdf_path.name} annotates {annotated} of {total} arcs")
    if rows["cell arcs"][0] != expected:
        raise opensta.StaError(f"{where}: SDF annotation counts {rows['cell arcs'][0]} cell "
                               f"arcs, the library holds {expected} of the design's arcs")
    if not sdf_path.is_file():
        raise opensta.StaError(f"{where}: {sdf_path} was not written")
    iopaths = len(re.findall(r"\(IOPATH\b", sdf_path.read_text()))
    if iopaths != expected:
        raise opensta.StaError(f"{where}: {sdf_path.name} holds {iopaths} IOPATH entries, "
                               f"expected {expected}")
    return annotated, iopaths


def check_dcalc(log, design, held, where):
    """Two edges for each unate timing group and four for each non_unate one, for each
    arc the library holds (held: cell -> (pin, output) -> number of groups), and an
    empty report for each arc it leaves out."""
    reports = opensta.sections(log, "dcalc")
    arcs = 0
    for instance, pin, output, cell in instance_arcs(design):
        label = f"{instance}/{pin}-{output}"
        if label not in reports:
            raise opensta.StaError(f"{where}: report_dcalc {label} missing")
        if (pin, output) not in held[cell]:
            if reports[label].strip():
                raise opensta.StaError(f"{where}: report_dcalc {label} reports an arc that "
                                       f"the library leaves out")
            continue
        groups = opensta.parse_dcalc_groups(reports[label], f"{where} {label}")
        if len(groups) != held[cell][(pin, output)]:
            raise opensta.StaError(f"{where}: report_dcalc {label} holds {len(groups)} timing "
                                   f"groups, the library {held[cell][(pin, output)]}")
        for sense, parsed in groups:
            if len(parsed) != opensta.EDGE_COUNTS[sense]:
                raise opensta.StaError(f"{where}: report_dcalc {label} holds {len(parsed)} "
                                       f"edges in a {sense} group, expected "
                                       f"{opensta.EDGE_COUNTS[sense]}")
        arcs += 1
    return arcs


def check_conditions(log, design, where):
    """Every arc with tied side inputs keeps the timing group of the tied state and no
    other, the default group disabled too: (instance, pin, when) of each."""
    reports = opensta.sections(log, "edges")
    selected = []
    for instance, pin, output, when in conditional_arcs(design):
        label = f"{instance}/{pin}-{output}"
        if label not in reports:
            raise opensta.StaError(f"{where}: report_edges {label} missing")
        groups = opensta.parse_edges(reports[label], f"{where} {label}")
        opensta.selected_group(groups, when, f"{where} {label}")
        selected.append((instance, pin, when))
    return selected


def sta_job(build, corner_name, kind, files, design, nets, liberty, edges_out):
    """Read-back of one library. The candidate run also times the paths."""
    folder = Path(build) / "gates" / "paths" / kind / corner_name
    report_paths = kind == "candidate"

    def run():
        try:
            library = read_library(liberty)
        except MappingError as error:
            raise opensta.StaError(str(error)) from None
        missing = sorted({i.cell for i in design.instances} - set(library))
        if missing:
            raise opensta.StaError(f"{liberty}: cells {missing} of {design.name} not found")
        held = {name: cell.groups for name, cell in library.items()}
        expected = sum(held[cell].get((pin, output), 0)
                       for _, pin, output, cell in instance_arcs(design))

        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(files["netlist"], folder / f"{DESIGN}.v")
        ports = [(p, "I" if d == "input" else "O") for p, d in design.ports.items()]
        write_spef(folder / f"{DESIGN}.spef", design.name, ports, nets)
        sdf = folder / f"{DESIGN}_{corner_name}.sdf"
        sdf.unlink(missing_ok=True)
        log = opensta.run_sta(sta_script(Path(liberty).resolve(), design, edges_out, sdf.name,
                                         report_paths), "paths", folder)
        where = f"{folder}/paths.log"
        found = opensta.calculators(log)
        if found != ["ccs_ceff", "dmp_ceff_elmore"]:
            raise opensta.StaError(f"{where}: delay calculators {found}, expected ccs_ceff "
                                   f"then dmp_ceff_elmore")
        scale = opensta.time_unit(log)
        source = design.inputs()[0]

        delays = {}
        if report_paths:
            reports = opensta.sections(log, "path")
            for (port, edge), out_edge in edges_out.items():
                label = f"{port}_{edge}"
                if label not in reports:
                    raise opensta.StaError(f"{where}: path {label} not reported")
                delays[(port, edge)] = opensta.path_delay(reports[label], scale, source, port,
                                                          STA_EDGE[out_edge], f"{where} {label}")

        selected = check_conditions(log, design, where)
        annotated, iopaths = check_sdf(log, sdf, design, expected, where)
        arcs = check_dcalc(log, design, held, where)
        return {"delays": delays, "arcs": arcs, "sdf": str(sdf), "annotated": annotated,
                "conditional": selected,
                "iopaths": iopaths, "design_arcs": len(instance_arcs(design)),
                "library": str(liberty)}

    return run


# ------------------------------------------------------------------------------
# Yosys mapping
# ------------------------------------------------------------------------------

def yosys_job(build, corner_name, files, design, liberty):
    folder = Path(build) / "gates" / "yosys" / corner_name
    return lambda: map_design(liberty, files["rtl"], design.name, folder)


# ------------------------------------------------------------------------------
# Gate
# ------------------------------------------------------------------------------

def output_edges(design):
    """(port, input edge) -> output edge, from the settled logic levels."""
    source = design.inputs()[0]
    edges = {}
    for edge in EDGES:
        after = logic_levels(design, {source: 1 if edge == "rise" else 0})
        for port in design.outputs():
            edges[(port, edge)] = "rise" if after[port] else "fall"
    return edges


def run_sta(pool, build, corners, cases=CASES, kind="candidate"):
    """Per corner: read-back counts of one library kind, with path delays for the candidate."""
    if kind not in LIBRARY_KINDS:
        raise PathError(f"library kind {kind} is neither of {LIBRARY_KINDS}")
    files, design, nets = load_case(cases)
    edges_out = output_edges(design)
    jobs = [sta_job(build, corner, kind, files, design, nets,
                    library_path(build, corner, kind), edges_out)
            for corner in corners]
    return dict(zip(corners, pool.map(lambda job, folder: job(), jobs)))


def run(pool, conventions, corners, timed, cases=CASES):
    """Path rows per corner, port and input edge, against the candidate's STA delays."""
    _, design, nets = load_case(cases)
    source = design.inputs()[0]
    edges_out = output_edges(design)
    simulated = pool.map(lambda job, folder: job(folder),
                         [spice_job(conventions, corner, design, nets) for corner in corners])

    rows = []
    for corner, spice_delays in zip(corners, simulated):
        if corner not in timed:
            raise PathError(f"no STA result of the candidate library at {corner}")
        for (port, edge), out_edge in edges_out.items():
            spice, spice_edge = spice_delays[(port, edge)]
            if spice_edge != out_edge:
                raise PathError(f"{port}: ngspice output edge {spice_edge}, STA {out_edge}")
            sta = timed[corner]["delays"][(port, edge)]
            result = compare(sta, spice, PERCENT)
            rows.append({"corner": corner, "path": f"{source}->{port}", "input_edge": edge,
                         "output_edge": out_edge, "sta_ps": sta * 1e12, "spice_ps": spice * 1e12,
                         "error_ps": result.error * 1e12, "error_pct": result.percent,
                         "limit_ps": result.limit * 1e12, "ratio": result.ratio,
                         "result": "pass" if result.passed else "miss"})
    return rows


def run_yosys(pool, build, corners, cases=CASES):
    """Per corner: the written library's Mapped result, or the error that stopped it."""
    files, design, _ = load_case(cases)
    jobs = [yosys_job(build, corner, files, design, library_path(build, corner, "written"))
            for corner in corners]

    def attempt(job, folder):
        try:
            return job()
        except MappingError as error:
            return error

    return dict(zip(corners, pool.map(attempt, jobs)))
