# ==============================================================================
# cli.py    tandem-wave command line
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

from . import kit
from .cells import built_cells, get_cell
from .kit import KitError
from .liberty import arcs, grid, writer
from .measure import MeasurementError
from .pending import Pending, PendingError
from .spice import Pool, SimulationError

BUILD = Path("build")
SAMPLE = ("tt", "sg13g2_inv_1")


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
            # the sample takes its file's name, because OpenSTA refuses a second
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
    cells = args.cells or built_cells()
    pending = Pending.read(args.pending)
    build = Path(args.build)
    corners_all, _ = kit.read_corners()
    corners = args.corners or list(corners_all)
    if args.write_only:
        conventions = kit.load_conventions(build / "kit.json")
        write_libraries(conventions, build, cells, corners, pending, log)
        return 0
    conventions = conventions_stage(build, cells)
    pool = Pool(build, conventions["paths"]["spiceinit"], args.jobs)
    if args.refine:
        for corner in corners:
            for cell_name in cells:
                for related in get_cell(cell_name).related:
                    index_1, index_2, report = grid.refine_pin(pool, conventions, corner,
                                                               cell_name, related.pin, log)
                    grid.write_grid(cell_name, corner, related.pin, index_1, index_2, report)
    characterise(conventions, pool, build, cells, corners, pending, log)
    write_libraries(conventions, build, cells, corners, pending, log)
    return 0


def command_pending_guard(args):
    from .pending import main
    return main([args.pending])


def parser():
    top = argparse.ArgumentParser(prog="tandem-wave")
    commands = top.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise and write the Liberty library")
    lib.add_argument("--refine", action="store_true", help="refine the indices first")
    lib.add_argument("--write-only", action="store_true", help="rewrite from stored results")
    lib.add_argument("--cells", nargs="*")
    lib.add_argument("--corners", nargs="*")
    lib.add_argument("--jobs", type=int, default=None)
    lib.add_argument("--build", default=str(BUILD))
    lib.add_argument("--pending", default="signoff/pending")
    lib.set_defaults(run=command_lib)

    guard = commands.add_parser("pending-guard", help="fail when a gate stands on the list")
    guard.add_argument("--pending", default="signoff/pending")
    guard.set_defaults(run=command_pending_guard)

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
        return args.run(args)
    except (KitError, SimulationError, MeasurementError, PendingError,
            arcs.CharacterisationError, grid.GridError, writer.WriterError) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
