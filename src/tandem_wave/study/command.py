# ==============================================================================
# command.py    tandem-wave study: coefficients, playback, record
# ==============================================================================

import sys
import time
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..options import JOBS_HELP, InputError, check_names
from ..kit import KitError
from ..spice import Pool, require_ngspice
from . import check

STAGES = ("coefficients", "check", "record")


def say(text=""):
    print(text, flush=True)


def command_study(args):
    started = time.time()
    build = Path(args.build)
    try:
        # every name, the record and the tool are checked before a deck is written
        cells = check_names("cell", args.cells or list(check.CHECK_CELLS), list(CELLS))
        recorded = check.read_findings(args.findings) if args.stage == "check" else None
        require_ngspice()
        conventions = kit.build_conventions(cells)
        pool = Pool(build / "study", conventions["paths"]["spiceinit"], args.jobs)

        if args.stage in ("coefficients", "record"):
            written = check.coefficient_stage(pool, conventions, build, cells, say)
            say(f"wrote {', '.join(str(path) for path in written)}")
        if args.stage == "coefficients":
            return 0

        rows = check.playback_stage(pool, conventions, build, cells)
        check.print_rows(rows, say)
        say()
        say("share of delay and slew figures within 5% of the transistor netlist "
            "(playback in ngspice, not a board simulator)")
        for method in sorted({row["method"] for row in rows}):
            say(f"  {method:<30} {check.share_within(rows, method):6.1%}")

        if args.stage == "record":
            path = check.write_findings(args.findings, rows)
            say(f"recorded {len(rows)} findings in {path}")
            return 0

        problems = check.reproduce(rows, recorded)
        for problem in problems:
            say(problem)
        figures = 2 * len(rows)
        if problems:
            say(f"study reproduction: FAIL: {len(problems)} differences from {args.findings} "
                f"over {len(rows)} cases ({time.time() - started:.1f} s)")
            return 1
        say(f"study reproduction: pass, {figures} figures within {check.REPRODUCE_TIME * 1e12:g} "
            f"ps or {check.REPRODUCE_SHARE:.0%} of the delay ({time.time() - started:.1f} s)")
        return 0
    except check.ERRORS + (InputError, KitError) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        say("study reproduction: FAIL: could not run")
        return 1


def add_commands(commands):
    study = commands.add_parser("study", help="IBIS-style playback on the check set")
    stage = study.add_mutually_exclusive_group(required=True)
    stage.add_argument("--coefficients", dest="stage", action="store_const",
                       const="coefficients", help="solve and calibrate, then store")
    stage.add_argument("--check", dest="stage", action="store_const", const="check",
                       help="replay stored coefficients against the record")
    stage.add_argument("--record", dest="stage", action="store_const", const="record",
                       help="solve, replay and record the findings")
    study.add_argument("--cells", nargs="*", metavar="CELL",
                       help=f"cells to play back, any of {', '.join(CELLS)} "
                            f"(default: {', '.join(check.CHECK_CELLS)})")
    study.add_argument("--jobs", metavar="N", help=JOBS_HELP)
    study.add_argument("--build", default="build",
                       help="build folder, whose ibis folder holds the .ibs files and takes "
                            "the coefficients (default: build)")
    study.add_argument("--findings", default=str(check.FINDINGS),
                       help=f"findings that --check compares with and --record writes "
                            f"(default: {check.FINDINGS})")
    study.set_defaults(run=command_study)
