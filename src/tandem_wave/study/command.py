# ==============================================================================
# command.py    tandem-wave study: check set and whole study
# ==============================================================================

import resource
import shlex
import shutil
import sys
import time
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..ibis.command import point_list
from ..ibis.points import PointError, study_points
from ..options import JOBS_HELP, InputError, check_names
from ..kit import KitError
from ..playback.ccs import CcsError
from ..spice import Pool, require_ngspice
from . import ccs_model, check, histograms, whole

STAGES = ("coefficients", "check", "record", "whole")

# figures of the whole study that are copied beside its record
REPORTED = ("dual_waveform_delay", "dual_waveform_slew", "ramp_delay", "ccs_delay")


def say(text=""):
    print(text, flush=True)


def command_study(args):
    if args.stage == "whole":
        return command_whole(args)
    started = time.time()
    build = Path(args.build)
    try:
        if args.points or args.study_file:
            raise InputError("--points and --study-file apply to --whole only")
        findings = args.findings or str(check.FINDINGS)
        # every name, the record and the tool are checked before a deck is written
        cells = check_names("cell", args.cells or list(check.CHECK_CELLS), list(CELLS))
        recorded = check.read_findings(findings) if args.stage == "check" else None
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
        say("share of delay and slew figures within 5% of the transistor netlist, delays "
            "into the resistor to mid-rail left out (playback in ngspice, not a board "
            "simulator)")
        for method in sorted({row["method"] for row in rows}):
            chosen = [row for row in rows if row["method"] == method]
            say(f"  {method:<30} {whole.share(chosen):6.1%}")

        if args.stage == "record":
            path = check.write_findings(findings, rows)
            say(f"recorded {len(rows)} findings in {path}")
            return 0

        problems = check.reproduce(rows, recorded)
        for problem in problems:
            say(problem)
        figures = 2 * len(rows)
        if problems:
            say(f"study reproduction: FAIL: {len(problems)} differences from {findings} "
                f"over {len(rows)} cases ({time.time() - started:.1f} s)")
            return 1
        say(f"study reproduction: pass, {figures} figures within {check.REPRODUCE_TIME * 1e12:g} "
            f"ps or {check.REPRODUCE_SHARE:.0%} of the delay ({time.time() - started:.1f} s)")
        return 0
    except check.ERRORS + (InputError, KitError) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        say("study reproduction: FAIL: could not run")
        return 1


def whole_command(args):
    """The command line of a whole study, rebuilt from its options."""
    words = ["tandem-wave", "study", "--whole"]
    for option, value in (("--cells", args.cells), ("--points", args.points)):
        if value:
            words += [option, *value]
    if args.jobs:
        words += ["--jobs", str(args.jobs)]
    if Path(args.build) != Path("build"):
        words += ["--build", str(args.build)]
    if args.study_file:
        words += ["--study-file", str(args.study_file)]
    return shlex.join(words)


def command_whole(args):
    started = time.time()
    build = Path(args.build)
    record = Path(args.study_file or whole.RECORD)
    try:
        # every name, every point's own files and the tool are checked before a deck is
        # written
        cells = check_names("cell", args.cells or list(CELLS), list(CELLS))
        if args.findings:
            raise InputError("--findings applies to --check and --record, --whole writes "
                             "--study-file")
        conventions = kit.build_conventions(cells)
        points = study_points(conventions)
        names = check_names("study point", args.points or list(points), list(points))
        points = {name: points[name] for name in names}
        subjects = whole.subjects(conventions, build, cells, list(points.values()))
        require_ngspice()
        command, commit = whole_command(args), whole.tree_commit()
        pool = Pool(build / "study", conventions["paths"]["spiceinit"], args.jobs)

        # IBIS-style methods
        written = check.solve_subjects(pool, conventions, subjects, say)
        say(f"solved {len(written)} coefficient files under {build / 'study'} "
            f"({time.time() - started:.1f} s)")
        rows, direct = check.play_subjects(pool, conventions, subjects)
        say(f"played {len(rows)} IBIS-style cases ({time.time() - started:.1f} s)")

        # CCS
        found = whole.ccs_rows(ccs_model, pool, conventions, build, subjects, direct, say)
        rows = sorted(rows + found, key=lambda row: [row[k] for k in check.KEY])
        say(f"played {len(found)} CCS cases ({time.time() - started:.1f} s)")

        path = whole.write_record(record, rows, command, commit)
        say(f"recorded {len(rows)} cases in {path}")
        say()
        whole.print_summary(rows, points, command, commit, say)
        say()
        plots = histograms.plot_all(rows, points, build / "study" / "plots",
                                    f"{command} at commit {commit}")
        say(f"drew {len(plots)} histograms under {build / 'study' / 'plots'}")
        for plot in plots:
            if plot.stem in REPORTED:
                copied = shutil.copyfile(plot, path.parent / f"study_{plot.name}")
                say(f"copied {plot.name} to {copied}")
    except check.ERRORS + (InputError, KitError, PointError, CcsError) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        say("whole study: FAIL: could not run")
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    say(f"whole study: {len(rows)} cases recorded ({time.time() - started:.0f} s, "
        f"{cpu:.0f} core-s)")
    return 0


def add_commands(commands):
    study = commands.add_parser("study", help="driver models played back on unseen loads")
    stage = study.add_mutually_exclusive_group(required=True)
    stage.add_argument("--coefficients", dest="stage", action="store_const",
                       const="coefficients", help="solve and calibrate, then store")
    stage.add_argument("--check", dest="stage", action="store_const", const="check",
                       help="replay stored coefficients against the record")
    stage.add_argument("--record", dest="stage", action="store_const", const="record",
                       help="solve, replay and record the findings")
    stage.add_argument("--whole", dest="stage", action="store_const", const="whole",
                       help="every cell, study point, load and method, recorded in "
                            "--study-file with histograms under the build's study/plots")
    study.add_argument("--cells", nargs="*", metavar="CELL",
                       help=f"cells to play back, any of {', '.join(CELLS)} "
                            f"(default: {', '.join(check.CHECK_CELLS)}, or every one with "
                            f"--whole)")
    study.add_argument("--points", nargs="*", metavar="POINT",
                       help=f"study points of --whole, any of {point_list()} "
                            f"(default: every one)")
    study.add_argument("--jobs", metavar="N", help=JOBS_HELP)
    study.add_argument("--build", default="build",
                       help="build folder, whose ibis folder holds the .ibs files and the "
                            "check set's coefficients, and whose study folder takes those of "
                            "--whole (default: build)")
    study.add_argument("--findings",
                       help=f"findings that --check compares with and --record writes "
                            f"(default: {check.FINDINGS})")
    study.add_argument("--study-file",
                       help=f"record that --whole writes (default: {whole.RECORD})")
    study.set_defaults(run=command_study)
