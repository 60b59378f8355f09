# ==============================================================================
# cli.py    tandem-wave command line
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

from . import kit
from .cells import CELLS, built_cells, get_cell
from .kit import KitError
from .liberty import arcs, grid, writer
from .measure import MeasurementError
from .options import (JOBS_HELP, InputError, characterised_cells, check_names, corner_list,
                      jobs_count, rounds_count, stored_corners)
from .pending import Pending, PendingError
from .spice import Pool, SimulationError, require_ngspice

BUILD   = Path("build")
SAMPLE  = ("tt", "sg13g2_inv_1")
PENDING = "signoff/pending"


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def char_path(build, corner, cell, name):
    return Path(build) / "char" / corner / cell / f"{name}.json"


def library_path(build, corner):
    return Path(build) / "lib" / corner / f"{writer.PROJECT}_{corner}.lib"


def candidate_path(build, corner):
    """Every characterised arc, listed or not: what the accuracy gates judge."""
    return Path(build) / "lib" / "candidate" / corner / f"{writer.PROJECT}_{corner}.lib"


def sample_path(build, corner, cell):
    return Path(build) / "lib" / "samples" / f"{writer.PROJECT}_{corner}_{cell}.lib"


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def conventions_stage(build, cells):
    conventions = kit.build_conventions(cells)
    kit.write_conventions(conventions, Path(build) / "kit.json")
    return conventions


def present(pending, cell, corner):
    return not (pending.covers(f"{writer.PROJECT}:liberty:{cell}/{corner}/present")
                or pending.covers(f"{writer.PROJECT}:liberty:{corner}/present"))


def characterise(conventions, pool, build, cells, corners, pending, log):
    for corner in corners:
        for cell_name in cells:
            if not present(pending, cell_name, corner):
                log(f"{cell_name} at {corner}: listed as not present, not characterised")
                continue
            cell = get_cell(cell_name)
            header = conventions["corners"][corner]["header"]
            t_unit, c_unit = arcs.time_scale(header), arcs.cap_scale(header)
            for related in cell.related:
                index_1, index_2 = grid.pin_grid(conventions, corner, cell_name, related.pin)
                start = time.time()
                data = arcs.characterise_pin(pool, conventions, corner, cell_name, related.pin,
                                             [x * t_unit for x in index_1],
                                             [x * c_unit for x in index_2])
                arcs.save(data, char_path(build, corner, cell_name, related.pin))
                log(f"{cell_name}/{related.pin} at {corner}: {len(index_1)} by {len(index_2)} "
                    f"grid, {time.time() - start:.1f} s")
                start = time.time()
                count, worst = arcs.sample_check(pool, conventions, corner, data)
                log(f"{cell_name}/{related.pin} at {corner}: {count} corner and centre points "
                    f"again at a step of at most {arcs.SAMPLE_STEP * 1e12:g} ps and half "
                    f"their own, worst {worst:.0%} of 0.1% or 0.05 ps, "
                    f"{time.time() - start:.1f} s")
            arcs.save(arcs.leakage(pool, conventions, corner, cell_name),
                      char_path(build, corner, cell_name, "leakage"))


def stored_results(build, corner, cells):
    results = {}
    for cell_name in cells:
        cell = get_cell(cell_name)
        pins = {r.pin: arcs.load(char_path(build, corner, cell_name, r.pin)) for r in cell.related}
        results[cell_name] = {"pins": pins,
                              "leakage": arcs.load(char_path(build, corner, cell_name, "leakage"))}
    return results


def write_libraries(conventions, build, cells, corners, pending, log):
    written = []
    for corner in corners:
        library = library_path(build, corner)
        candidate = candidate_path(build, corner)
        for old in (library, candidate):
            if old.exists():
                old.unlink()
        if pending.covers(f"{writer.PROJECT}:liberty:{corner}/present"):
            log(f"{corner}: listed as not present, no library written")
            continue
        kept = [c for c in cells if present(pending, c, corner)]
        results = stored_results(build, corner, kept)
        writer.write_library(candidate, writer.library_text(conventions, corner, kept, results,
                                                            Pending([])))
        text = writer.library_text(conventions, corner, kept, results, pending)
        writer.write_library(library, text)
        written.append(library)
        left_out = [f"{c}/{r.pin}" for c in kept for r in get_cell(c).related
                    if pending.covers(f"arc:{c}/{r.pin}/{corner}")]
        log(f"wrote {library} ({len(kept)} cells"
            + (f", arcs left out as listed: {', '.join(left_out)})" if left_out else ")"))
        if corner == SAMPLE[0] and SAMPLE[1] in kept:
            # the sample takes its file's name, because OpenSTA warns of a second
            # library of the same name in one session (Warning 1140)
            path = sample_path(build, corner, SAMPLE[1])
            sample = writer.library_text(conventions, corner, [SAMPLE[1]],
                                         {SAMPLE[1]: results[SAMPLE[1]]}, pending,
                                         name=path.stem)
            writer.write_library(path, sample)
    return written


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_lib(args):
    log = lambda text: print(text, flush=True)
    pending = Pending.read(args.pending)
    build = Path(args.build)
    corners_all, _ = kit.read_corners()
    if args.write_only:
        kit_file = build / "kit.json"
        conventions = kit.load_conventions(kit_file, "tandem-wave lib")
        cells = characterised_cells(args.cells or built_cells(), conventions, kit_file)
        stored = stored_corners(conventions)
        corners = check_names("corner", args.corners or stored, stored)
        write_libraries(conventions, build, cells, corners, pending, log)
        return 0

    # every name and tool is checked before kit.json or a deck is written
    cells = check_names("cell", args.cells or built_cells(), list(CELLS))
    corners = check_names("corner", args.corners or list(corners_all), list(corners_all))
    require_ngspice()
    conventions = conventions_stage(build, cells)
    pool = Pool(build, conventions["paths"]["spiceinit"], args.jobs)
    if args.refine:
        for corner in corners:
            for cell_name in cells:
                for related in get_cell(cell_name).related:
                    index_1, index_2, report = grid.refine_pin(pool, conventions, corner,
                                                               cell_name, related.pin, log,
                                                               args.rounds)
                    grid.write_grid(cell_name, corner, related.pin, index_1, index_2, report)
    characterise(conventions, pool, build, cells, corners, pending, log)
    write_libraries(conventions, build, cells, corners, pending, log)
    return 0


def command_pending_guard(args):
    from .pending import main
    return main([args.pending])


def command_left_out(args):
    from .sta.verdict import VerdictError, read_pending
    try:
        pending = read_pending(args.pending)
    except VerdictError as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        return 1
    for key, _ in pending.rows:
        if key.startswith("arc:"):
            print(key)
    return 0


def parser():
    top = argparse.ArgumentParser(prog="tandem-wave")
    commands = top.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise and write the Liberty library")
    lib.add_argument("--refine", action="store_true",
                     help="refine the indices into liberty/grids first")
    lib.add_argument("--rounds", metavar="N", default=str(grid.MAX_ROUNDS),
                     help=f"with --refine, rounds of midpoints at most, 0 to "
                          f"{grid.MAX_ROUNDS}, where 0 measures the kit's grid and keeps it "
                          f"(default: {grid.MAX_ROUNDS})")
    lib.add_argument("--write-only", action="store_true",
                     help="rewrite the libraries from the results stored in the build folder")
    lib.add_argument("--cells", nargs="*", metavar="CELL",
                     help=f"cells to characterise, any of {', '.join(CELLS)}, or with "
                          f"--write-only those of the build's kit.json "
                          f"(default: {', '.join(built_cells())})")
    lib.add_argument("--corners", nargs="*", metavar="CORNER",
                     help=f"corners to characterise, any of {corner_list()} "
                          f"(default: every corner)")
    lib.add_argument("--jobs", metavar="N", help=JOBS_HELP)
    lib.add_argument("--build", default=str(BUILD), help=f"build folder (default: {BUILD})")
    lib.add_argument("--pending", default=PENDING,
                     help=f"pending list of the corners, cells and arcs to leave out "
                          f"(default: {PENDING})")
    lib.set_defaults(run=command_lib)

    guard = commands.add_parser("pending-guard", help="fail when a gate stands on the list")
    guard.add_argument("--pending", default=PENDING,
                       help=f"pending list to check (default: {PENDING})")
    guard.set_defaults(run=command_pending_guard)

    left_out = commands.add_parser("left-out", help="print the arc rows of the pending list, "
                                   "the arcs that the written library leaves out")
    left_out.add_argument("--pending", default=PENDING,
                          help=f"pending list to read (default: {PENDING})")
    left_out.set_defaults(run=command_left_out)

    from .ibis import command as ibis_command
    from .sta import gates
    from .study import command as study_command
    gates.add_commands(commands)
    ibis_command.add_commands(commands)
    study_command.add_commands(commands)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if getattr(args, "jobs", None) is not None:
            args.jobs = jobs_count(args.jobs)
        if getattr(args, "rounds", None) is not None:
            args.rounds = rounds_count(args.rounds, grid.MAX_ROUNDS)
        return args.run(args)
    except (InputError, KitError, SimulationError, MeasurementError, PendingError,
            arcs.CharacterisationError, grid.GridError, writer.WriterError) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
