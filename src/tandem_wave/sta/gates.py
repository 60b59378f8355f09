# ==============================================================================
# gates.py    unseen-points and timed-paths accuracy gates
# ==============================================================================

import shutil
import sys
import time
from pathlib import Path

from ..cells import built_cells, get_cell
from .. import kit
from ..kit import KitError
from ..liberty.arcs import CharacterisationError
from ..measure import MeasurementError
from ..options import (JOBS_HELP, InputError, characterised_cells, check_names,
                       stored_corners)
from ..records import write_rows
from ..spice import Pool, SimulationError
from ..playback import ccs
from . import calculators, drive, paths, region, unseen, verdict
from .compare import worst
from .design import DesignError
from .mapping import MappingError
from .opensta import StaError
from .spef import SpefError

TOOLS   = ("ngspice", "sta", "yosys")
PENDING = "signoff/pending"
ERRORS  = (KitError, SimulationError, MeasurementError, StaError, SpefError, DesignError,
           CharacterisationError, drive.DriveError, unseen.UnseenError, paths.PathError,
           MappingError, verdict.VerdictError, calculators.CalculatorError,
           region.RegionError, ccs.CcsError)
REPLAY_TOOLS = ("ngspice", "sta")
REPLAY_FORM  = "CELL/PIN/CORNER/STATE/CASE/EDGE"
UNSEEN_COLUMNS = ["cell", "arc", "when", "edge", "corner", "case", "kind", "slew_ps", "c1_fF", "r_ohm",
                  "c2_fF", "model", "quantity", "model_ps", "spice_ps", "error_ps", "error_pct",
                  "limit_ps", "result", "note"]
ARC_COLUMNS = ["cell", "pin", "corner", "delay_pct", "delay_ps", "delay_limit_ps", "delay_edge",
               "delay_case", "slew_pct", "slew_ps", "slew_limit_ps", "slew_edge", "slew_case",
               "verdict"]
PATH_COLUMNS = ["corner", "path", "input_edge", "output_edge", "sta_ps", "spice_ps", "error_ps",
                "error_pct", "limit_ps", "result"]


class GateError(RuntimeError):
    pass


def say(text=""):
    print(text, flush=True)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def print_unseen(rows):
    say(f"{'cell':<14} {'arc':<6} {'when':<7} {'edge':<4} {'corner':<6} {'case':<22} {'model':<16} "
        f"{'':<5} {'model ps':>9} {'ngspice ps':>10} {'error ps':>8} {'error %':>7} "
        f"{'limit ps':>8}  result")
    for row in rows:
        say(f"{row['cell']:<14} {row['arc']:<6} {row['when'] or '-':<7} {row['edge']:<4} {row['corner']:<6} "
            f"{row['case']:<22} {row['model']:<16} {row['quantity']:<5} "
            f"{row['model_ps']:>9.3f} {row['spice_ps']:>10.3f} {row['error_ps']:>8.3f} "
            f"{row['error_pct']:>7.2f} {row['limit_ps']:>8.3f}  {row['result']}"
            + (f" ({row['note']})" if row["note"] else ""))


def worst_by_group(rows, keys):
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[k] for k in keys), []).append(row)
    return {group: worst(members) for group, members in groups.items()}


def print_worst(rows):
    say()
    say("worst error per cell and corner, as a share of its limit")
    for (cell, corner, model, quantity), row in worst_by_group(
            rows, ("cell", "corner", "model", "quantity")).items():
        say(f"  {cell:<13} {corner:<3} {model:<16} {quantity:<5} {row['error_pct']:6.2f} % "
            f"{row['error_ps']:7.3f} ps, limit {row['limit_ps']:6.3f} ps  {row['edge']:<4} "
            f"{row['case']:<22} {row['result']}")


def arc_rows(verdicts):
    rows = []
    for item in verdicts:
        row = {"cell": item.cell, "pin": item.pin, "corner": item.corner,
               "verdict": item.verdict}
        for quantity, worst_row in (("delay", item.delay), ("slew", item.slew)):
            row.update({f"{quantity}_pct": worst_row["error_pct"],
                        f"{quantity}_ps": worst_row["error_ps"],
                        f"{quantity}_limit_ps": worst_row["limit_ps"],
                        f"{quantity}_edge": worst_row["edge"],
                        f"{quantity}_case": worst_row["case"]})
        rows.append(row)
    return rows


def print_arcs(rows):
    say()
    say("worst error per arc, both output edges, every case")
    say(f"{'cell':<13} {'pin':<4} {'corner':<6} {'delay %':>7}  {'case':<27} "
        f"{'slew %':>7}  {'case':<27} verdict")
    for row in rows:
        say(f"{row['cell']:<13} {row['pin']:<4} {row['corner']:<6} {row['delay_pct']:>7.2f}  "
            f"{row['delay_edge'] + ' ' + row['delay_case']:<27} {row['slew_pct']:>7.2f}  "
            f"{row['slew_edge'] + ' ' + row['slew_case']:<27} {row['verdict']}")


def print_paths(rows):
    say(f"{'corner':<6} {'path':<10} {'in':<4} {'out':<4} {'STA ps':>9} {'ngspice ps':>10} "
        f"{'error ps':>8} {'error %':>7} {'limit ps':>8}  result")
    for row in rows:
        say(f"{row['corner']:<6} {row['path']:<10} {row['input_edge']:<4} "
            f"{row['output_edge']:<4} {row['sta_ps']:>9.3f} {row['spice_ps']:>10.3f} "
            f"{row['error_ps']:>8.3f} {row['error_pct']:>7.2f} {row['limit_ps']:>8.3f}  "
            f"{row['result']}")


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def check_tools(tools=TOOLS):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise GateError(f"required tools not on PATH: {', '.join(missing)}")


def resistance_stage(pool, conventions, cells):
    values = pool.map(lambda cell, folder: drive.output_resistance(conventions, cell, folder),
                      cells)
    resistances = dict(zip(cells, values))
    for cell, value in resistances.items():
        say(f"R_fixture {cell}: {value:g} ohm (mid-swing, {drive.TYPICAL})")
    return resistances


def unseen_stage(pool, conventions, build, cells, corners, resistances, pending,
                 pending_path, notes):
    rows, plans, simulated = unseen.run(pool, conventions, build, cells, corners, resistances)
    print_unseen(rows)
    print_worst(rows)
    say()
    say("own capacitance of the driver pin, read by the playback from the vectors")
    for plan, edge, value in unseen.own_capacitances(conventions, plans):
        text = f"{value * 1e15:.3f} fF" if isinstance(value, float) else f"none: {value}"
        say(f"  {plan.cell:14s} {plan.label:14s} {plan.corner:3s} {edge:4s}  {text}")
    write_rows(Path(build) / "gates" / "unseen.csv", rows, UNSEEN_COLUMNS)

    tool_rows = calculators.run(pool, build, conventions, plans, simulated)
    say()
    say("OpenSTA's calculators on the pi loads, beside the gate and not gated by it")
    print_unseen(tool_rows)
    print_worst(tool_rows)
    write_rows(Path(build) / "gates" / "unseen_calculators.csv", tool_rows, UNSEEN_COLUMNS)

    verdicts = verdict.judge_arcs(rows, pending)
    table = arc_rows(verdicts)
    print_arcs(table)
    write_rows(Path(build) / "gates" / "unseen_arcs.csv", table, ARC_COLUMNS)
    say()
    for item in verdicts:
        if item.verdict != verdict.PASS:
            say(item.message(pending_path))
    for key in verdict.unjudged_rows(pending, verdicts):
        say(f"{key} is listed in {pending_path} but no such arc was judged in this run")

    missed = [v for v in verdicts if v.verdict == verdict.MISS]
    stale = [v for v in verdicts if v.verdict == verdict.LISTED_PASS]
    listed = [v for v in verdicts if v.verdict == verdict.LISTED_MISS]
    if listed:
        notes["unseen points"] = f"{len(listed)} listed arcs miss, as {pending_path} records"
    problems = []
    if missed:
        problems.append(f"{len(missed)} of {len(verdicts)} arcs miss and are not listed in "
                        f"{pending_path}")
    if stale:
        problems.append(f"{len(stale)} listed arcs pass every case and their rows must be "
                        f"removed from {pending_path}")
    return "; ".join(problems) or None


def readback_stage(pool, build, corners, cases, timed):
    # the candidate goes first, so that a written library that fails to read back
    # still leaves the candidate's path delays to the timed-paths gate
    for kind in ("candidate", "written"):
        results = paths.run_sta(pool, build, corners, cases, kind)
        for corner, entry in results.items():
            sdf = Path(entry["sdf"]).name
            if entry["iopaths"]:
                iopaths = f"{entry['iopaths']} IOPATH"
            else:
                iopaths = (f"no IOPATH, as the library holds none of the design's "
                           f"{entry['design_arcs']} cell arcs")
            say(f"{kind:<9} {corner}: Liberty, SPEF and {sdf} ({iopaths}) read without "
                f"warnings, {entry['annotated']} arcs annotated from SDF, report_dcalc on "
                f"{entry['arcs']} of {entry['design_arcs']} arcs under dmp_ceff_elmore")
            for instance, pin, when in entry["conditional"]:
                say(f"{kind:<9} {corner}: {instance}/{pin} keeps its timing group when {when} "
                    f"under the tied side inputs, every other group of the arc disabled")
        if kind == "candidate":
            timed.update(results)


def paths_stage(pool, conventions, build, corners, cases, timed):
    if not timed:
        raise GateError("no OpenSTA path results to compare")
    rows = paths.run(pool, conventions, corners, timed, cases)
    print_paths(rows)
    write_rows(Path(build) / "gates" / "paths.csv", rows, PATH_COLUMNS)
    misses = [row for row in rows if row["result"] != "pass"]
    return f"{len(misses)} of {len(rows)} paths miss" if misses else None


def yosys_stage(pool, build, corners, cases):
    problems = []
    for corner, outcome in paths.run_yosys(pool, build, corners, cases).items():
        if isinstance(outcome, Exception):
            say(f"yosys {corner}: {outcome}")
            problems.append(corner)
        else:
            counts = {t: outcome.types.count(t) for t in sorted(set(outcome.types))}
            say(f"yosys {corner}: {outcome.flow} path, because {outcome.reason}")
            say(f"yosys {corner}: mapped to "
                + ", ".join(f"{n} x {t}" for t, n in counts.items())
                + ", every cell from the written library")
    return f"mapping failed at {', '.join(problems)}" if problems else None


# ------------------------------------------------------------------------------
# Replay of named unseen-points cases
# ------------------------------------------------------------------------------

def replay_names(names, path):
    """Names given on the command line, then those of the case list, one a line."""
    names = list(names or [])
    if path:
        path = Path(path)
        if not path.is_file():
            raise InputError(f"replay case list {path} not found")
        try:
            lines = path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"replay case list {path} cannot be read ({error})") from None
        listed = [line.strip() for line in lines
                  if line.strip() and not line.lstrip().startswith("#")]
        if not listed:
            raise InputError(f"replay case list {path} names no case (one {REPLAY_FORM} "
                             f"a line)")
        names += listed
    for name in names:
        if names.count(name) > 1:
            raise InputError(f"replay case '{name}' is named twice")
    return names


def case_labels(build, corner, cell_name, pin):
    # the pi labels give R as a share of R_fixture, so any value names the cases alike
    slews, loads = unseen.read_indices(build, corner, cell_name, pin)
    return [case.label for case in unseen.make_cases(slews, loads, 1.0)]


def check_replay(build, conventions, kit_file, names):
    """Cells and corners of the named cases, once each, every part of each name found in
    the build."""
    stored = stored_corners(conventions)
    cells, corners, labels = [], [], {}
    for name in names:
        parts = name.split("/")
        if len(parts) != 6 or not all(part.strip() == part != "" for part in parts):
            raise InputError(f"replay case '{name}' is not of the form {REPLAY_FORM}")
        cell_name, pin, corner, state, label, edge = parts
        try:
            characterised_cells([cell_name], conventions, kit_file)
            check_names("corner", [corner], stored)
            unseen.library_path(build, corner, "candidate")
            cell = get_cell(cell_name)
            pins = [entry.pin for entry in cell.related]
            if pin not in pins:
                raise InputError(f"{cell_name} has no arc from pin '{pin}' "
                                 f"(valid: {', '.join(pins)})")
            states = [entry.when or "-" for entry in cell.related_pin(pin).states]
            if state not in states:
                raise InputError(f"{cell_name}/{pin} has no side state '{state}' "
                                 f"(valid: {', '.join(states)})")
            key = (cell_name, pin, corner)
            if key not in labels:
                labels[key] = case_labels(build, corner, cell_name, pin)
            if label not in labels[key]:
                raise InputError(f"{cell_name}/{pin} at {corner} has no case '{label}' "
                                 f"(valid: {', '.join(labels[key])})")
            check_names("edge", [edge], list(unseen.EDGES))
        except (InputError, unseen.UnseenError) as error:
            raise InputError(f"replay case '{name}': {error}") from None
        if cell_name not in cells:
            cells.append(cell_name)
        if corner not in corners:
            corners.append(corner)
    return cells, corners


def replay_name(row):
    return unseen.case_name(row["cell"], row["pin"], row["corner"], row["when"], row["case"],
                            row["edge"])


def replay_verdicts(names, rows):
    """(name, worst row, passed) for each name, in the order given. A case passes when
    every row of it passes, and a name that gave no row is an error."""
    groups = {}
    for row in rows:
        groups.setdefault(replay_name(row), []).append(row)
    verdicts = []
    for name in names:
        if name not in groups:
            raise GateError(f"replay case '{name}' gave no compared row")
        members = groups[name]
        verdicts.append((name, worst(members), all(r["result"] == "pass" for r in members)))
    return verdicts


def print_replay(verdicts):
    width = max(len(name) for name, _, _ in verdicts)
    for name, row, passed in verdicts:
        say(f"{name:<{width}}  {'pass' if passed else 'MISS'}  worst {row['model']} "
            f"{row['quantity']} {row['error_pct']:.2f} % ({row['error_ps']:.3f} ps, limit "
            f"{row['limit_ps']:.3f} ps)" + (f" ({row['note']})" if row["note"] else ""))


def command_replay(args):
    build = Path(args.build)
    started = time.time()

    # every name is found in the build before a run writes into it
    try:
        if args.cells or args.corners:
            raise InputError("--replay and --replay-file take the cells and corners from "
                             "the case names, so --cells and --corners cannot go with them")
        names = replay_names(args.replay, args.replay_file)
        kit_file = build / "kit.json"
        conventions = kit.load_conventions(kit_file, "tandem-wave lib")
        cells, corners = check_replay(build, conventions, kit_file, names)
        check_tools(REPLAY_TOOLS)
    except (GateError, InputError, KitError) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        return 1
    pool = Pool(build / "gates", conventions["paths"]["spiceinit"], args.jobs)

    try:
        resistances = resistance_stage(pool, conventions, cells)
        rows, _, _ = unseen.run(pool, conventions, build, cells, corners, resistances,
                                set(names))
        verdicts = replay_verdicts(names, rows)
    except ERRORS + (GateError,) as error:
        say(f"replay could not run: {error}")
        return 1
    print_unseen(rows)
    say()
    print_replay(verdicts)

    say()
    missed = [name for name, _, passed in verdicts if not passed]
    for name in missed:
        say(f"replay case {name} misses")
    say(f"replay: {len(missed)} of {len(verdicts)} cases miss ({time.time() - started:.1f} s)")
    return 1 if missed else 0


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command_gates(args):
    if args.replay or args.replay_file:
        return command_replay(args)
    build = Path(args.build)
    started = time.time()
    outcomes = []

    def stage(name, function, *arguments):
        say()
        say(f"== {name}")
        begin = time.time()
        try:
            problem = function(*arguments)
        except ERRORS + (GateError,) as error:
            problem = f"could not run: {error}"
            say(f"{name}: {problem}")
        outcomes.append((name, problem))
        say(f"{name}: {'pass' if problem is None else 'FAIL'} ({time.time() - begin:.1f} s)")
        return problem

    # every name, case file and tool is checked before a stage writes into the build
    try:
        pending = verdict.read_pending(args.pending)
        kit_file = build / "kit.json"
        conventions = kit.load_conventions(kit_file, "tandem-wave lib")
        cells = characterised_cells(args.cells or built_cells(), conventions, kit_file)
        stored = stored_corners(conventions)
        corners = check_names("corner", args.corners or stored, stored)
        paths.case_files(args.cases)
        check_tools()
    except (GateError, InputError, KitError, paths.PathError, verdict.VerdictError) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        return 1
    pool = Pool(build / "gates", conventions["paths"]["spiceinit"], args.jobs)

    resistances = {}
    notes = {}

    def resistance():
        resistances.update(resistance_stage(pool, conventions, cells))

    stage("output resistance", resistance)
    if resistances:
        stage("unseen points", unseen_stage, pool, conventions, build, cells, corners,
              resistances, pending, args.pending, notes)
    else:
        outcomes.append(("unseen points", "could not run without R_fixture"))
    timed = {}
    stage("OpenSTA read-back", readback_stage, pool, build, corners, Path(args.cases), timed)
    stage("timed paths", paths_stage, pool, conventions, build, corners, Path(args.cases),
          timed)
    stage("yosys mapping", yosys_stage, pool, build, corners, Path(args.cases))

    say()
    say(f"{'gate':<28} result")
    for name, problem in outcomes:
        result = "pass" if problem is None else "FAIL: " + problem
        if problem is None and name in notes:
            result += f" ({notes[name]})"
        say(f"{name:<28} {result}")
    say(f"gates took {time.time() - started:.1f} s")
    return 0 if all(problem is None for _, problem in outcomes) else 1


def add_commands(commands):
    gates = commands.add_parser("gates", help="compare STA with ngspice on unseen points "
                                "and timed paths")
    gates.add_argument("--cells", nargs="*", metavar="CELL",
                       help=f"cells to gate, any of the cells of the build's kit.json, which "
                            f"the last tandem-wave lib run wrote (default: "
                            f"{', '.join(built_cells())})")
    gates.add_argument("--corners", nargs="*", metavar="CORNER",
                       help="corners to gate, any of the corners of the build's kit.json "
                            "(default: every corner)")
    gates.add_argument("--jobs", metavar="N", help=JOBS_HELP)
    gates.add_argument("--build", default="build", help="build folder (default: build)")
    gates.add_argument("--cases", default=str(paths.CASES),
                       help=f"folder of the timed-path design, {paths.DESIGN}.v, "
                            f"{paths.DESIGN}_rtl.v and {paths.DESIGN}.rc.json "
                            f"(default: {paths.CASES})")
    gates.add_argument("--pending", default=PENDING,
                       help=f"pending list whose arc rows excuse listed misses "
                            f"(default: {PENDING})")
    gates.add_argument("--replay", nargs="+", metavar="NAME",
                       help=f"replay only the named unseen-points cases, each named "
                            f"{REPLAY_FORM} in the gate's own labels (STATE is the when of "
                            f"the side state, or - for a pin's one state), for example "
                            f"'sg13g2_inv_1/A/tt/-/C=213.4f S=23.62p/rise' (default: "
                            f"every case, with the timed-paths gate)")
    gates.add_argument("--replay-file", metavar="FILE",
                       help="replay the cases named in FILE, one a line, as --replay does, "
                            "skipping blank lines and lines that start with # (default: "
                            "none)")
    gates.set_defaults(run=command_gates)
