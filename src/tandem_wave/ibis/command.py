# ==============================================================================
# command.py    tandem-wave ibis: tables, fixtures and .ibs files
# ==============================================================================

import sys
import time
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..options import JOBS_HELP, InputError, check_names, readable_list
from ..kit import KitError
from ..measure import MeasurementError
from ..records import write_rows
from ..spice import Pool, SimulationError, require_ngspice
from ..sta.drive import DriveError
from . import build, ccomp, fixture, ibs, iv, plot
from .device import DeviceError
from .points import COLUMNS, PointError, column_points, study_points

ERRORS = (KitError, SimulationError, MeasurementError, DriveError, DeviceError, PointError,
          build.BuildError, ccomp.CcompError, fixture.FixtureError, ibs.IbisError, iv.IVError)
SUMMARY_COLUMNS = ["cell", "column", "point", "r_fixture_ohm", "c_comp_high_fF", "c_comp_low_fF",
                   "c_comp_off_fF", "c_comp_fF", "ramp_rise_v", "ramp_rise_ps", "ramp_fall_v",
                   "ramp_fall_ps"]


def say(text=""):
    print(text, flush=True)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summary_rows(cell_name, ibis_file, columns, results):
    model = ibis_file.model
    rows = []
    for column in model.columns:
        values = results[columns[column]]["ccomp"]
        rise = model.ramp["rising"][column]
        fall = model.ramp["falling"][column]
        rows.append({"cell": cell_name, "column": column, "point": columns[column],
                     "r_fixture_ohm": model.r_load,
                     "c_comp_high_fF": values["high"] * 1e15,
                     "c_comp_low_fF": values["low"] * 1e15,
                     "c_comp_off_fF": values["off"] * 1e15 if "off" in values else "",
                     "c_comp_fF": model.c_comp[column] * 1e15,
                     "ramp_rise_v": rise[0], "ramp_rise_ps": rise[1] * 1e12,
                     "ramp_fall_v": fall[0], "ramp_fall_ps": fall[1] * 1e12})
    return rows


def print_summary(rows):
    say(f"{'cell':<15} {'col':<4} {'R_fix ohm':>9} {'C high fF':>9} {'C low fF':>9} "
        f"{'C off fF':>9} {'dV/dt_r':>16} {'dV/dt_f':>16}")
    for row in rows:
        off = f"{row['c_comp_off_fF']:9.4g}" if row["c_comp_off_fF"] != "" else f"{'':>9}"
        say(f"{row['cell']:<15} {row['column']:<4} {row['r_fixture_ohm']:9g} "
            f"{row['c_comp_high_fF']:9.4g} {row['c_comp_low_fF']:9.4g} {off} "
            f"{row['ramp_rise_v']:7.4f}/{row['ramp_rise_ps']:6.2f}p "
            f"{row['ramp_fall_v']:7.4f}/{row['ramp_fall_ps']:6.2f}p")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def command_ibis(args):
    started = time.time()
    build_folder = Path(args.build)
    kit_file = build_folder / "ibis" / "kit.json"
    try:
        # every name and tool is checked before kit.json or a deck is written
        cells = check_names("cell", args.cells or list(CELLS), list(CELLS))
        if args.write_only:
            conventions = kit.load_conventions(kit_file, "tandem-wave ibis")
        else:
            require_ngspice()
            conventions = kit.build_conventions(cells)
        known = list(study_points(conventions))
        points = check_names("study point", args.points or known, known)
        columns = column_points(conventions)

        if not args.write_only:
            kit.write_conventions(conventions, kit_file)
            pool = Pool(build_folder / "ibis", conventions["paths"]["spiceinit"], args.jobs)
            resistances = build.output_resistances(pool, conventions, cells)
            for cell_name, value in resistances.items():
                say(f"R_fixture {cell_name}: {value:g} ohm")
            needed = sorted(set(points) | set(columns.values()))
            build.simulate(pool, conventions, build_folder, cells, needed, resistances)
            say(f"simulated {len(cells)} cells at {len(needed)} points "
                f"({time.time() - started:.1f} s)")

        rows = []
        for cell_name in cells:
            written, results = build.write_cell(conventions, build_folder, cell_name, points)
            ibis_file = ibs.read(written[0])
            rows += summary_rows(cell_name, ibis_file, columns, results)
            for column in COLUMNS:
                plot.plot_column(ibis_file, column,
                                 build_folder / "ibis" / "plots" / f"{cell_name}_{column}.png",
                                 build.GENERATOR)
            say(f"wrote and read back {len(written)} files of {cell_name}")
    except ERRORS + (InputError,) as error:
        print(f"tandem-wave: error: {error}", file=sys.stderr)
        return 1

    print_summary(rows)
    write_rows(build_folder / "ibis" / "summary.csv", rows, SUMMARY_COLUMNS)
    say(f"ibis took {time.time() - started:.1f} s")
    return 0


def point_list():
    names = readable_list(lambda: study_points({"corners": kit.read_corners()[0]}))
    return f"the points of the corners of {kit.LIMITS_FILE} ({names})"


def add_commands(commands):
    ibis = commands.add_parser("ibis", help="IBIS tables, fixture waveforms and .ibs files")
    ibis.add_argument("--cells", nargs="*", metavar="CELL",
                      help=f"cells to model, any of {', '.join(CELLS)} (default: every one)")
    ibis.add_argument("--points", nargs="*", metavar="POINT",
                      help=f"study points to write, any of {point_list()} "
                           f"(default: every one)")
    ibis.add_argument("--write-only", action="store_true",
                      help="rewrite the .ibs files from the results stored in the build folder")
    ibis.add_argument("--jobs", metavar="N", help=JOBS_HELP)
    ibis.add_argument("--build", default="build",
                      help="build folder, whose ibis folder takes the results "
                           "(default: build)")
    ibis.set_defaults(run=command_ibis)
