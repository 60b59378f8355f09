# ==============================================================================
# ccomp_sweep.py    C_comp scaled in the waveform methods, over loads
# ==============================================================================

import argparse
import dataclasses
import math
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import kit  # noqa: E402
from ..cells import CELLS  # noqa: E402
from ..ibis import solve  # noqa: E402
from ..ibis.plot import DPI, FONTS, legend_below  # noqa: E402
from ..ibis.points import column_points, get_point  # noqa: E402
from ..kit import KitError  # noqa: E402
from ..options import JOBS_HELP, InputError, check_names, jobs_count  # noqa: E402
from ..playback import die  # noqa: E402
from ..records import write_rows  # noqa: E402
from ..spice import Pool, SimulationError, require_ngspice, spice_number  # noqa: E402
from . import check  # noqa: E402
from . import loads as study_loads  # noqa: E402
from .whole import PLAYED  # noqa: E402

SCALES         = (0.5, 0.8, 1.25, 2.0)
UNSCALED       = 1.0
METHODS        = ("single_waveform", "dual_waveform")
FIXTURE_SHARES = (0.0, 0.01, 0.03, 0.1, 0.3)     # of C_max, beside the pin
FIXTURE_RAILS  = ("gnd", "vdd")
FINAL_RAIL     = {"rising": "vdd", "falling": "gnd"}
HOLD_POINTS    = 1.0                             # percentage points from the unscaled model
SAME_RATIO     = 1e-9                            # relative, for loads of one time constant
MEASURED       = "measured"
QUANTITIES     = ("delay", "slew")
FOLDER         = Path("study") / "ccomp"
REPORTS        = Path("reports")
SUMMARY_NAME   = "ccomp_sensitivity.csv"
GENERATOR      = "tandem-wave ccomp sweep (src/tandem_wave/study/ccomp_sweep.py)"
FIGURE_SIZE    = (12, 5)                         # inches

KEY     = ["scale", "method", "cell", "column", "point", "load", "edge"]
COLUMNS = KEY + ["kind", "ratio", "own_fixture", "swing", "result"] + [
    f"{quantity}_{suffix}" for quantity in QUANTITIES
    for suffix in ("spice_ps", "model_ps", "error_ps", "error_pct", "unscaled_ps",
                   "shift_ps", "shift_points")]
SUMMARY_COLUMNS = ["scale", "method", "cell", "column", "point", "range_low", "range_high",
                   "fails_below", "fails_above", "worst_shift_points", "worst_shift_case",
                   "worst_error_pct", "worst_error_case", "misses"]


class SweepError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Scaled model
# ------------------------------------------------------------------------------

def check_scale(scale):
    try:
        good = not isinstance(scale, bool) and math.isfinite(scale) and scale > 0
    except TypeError:
        good = False
    if not good:
        raise SweepError(f"C_comp scale {scale!r} is not a positive finite number "
                         f"(the sweep takes {', '.join(f'{s:g}' for s in SCALES)})")
    return float(scale)


def scaled_model(model, scale):
    """The same model with C_comp of every column multiplied by scale."""
    scale = check_scale(scale)
    c_comp = {column: value * scale for column, value in model.c_comp.items()}
    return dataclasses.replace(model, c_comp=c_comp)


def solve_method(model, column, method, edge):
    if method == "single_waveform":
        return solve.solve_single(model, column, edge, solve.opposing_fixture(edge))
    if method == "dual_waveform":
        return solve.solve_dual(model, column, edge)
    raise SweepError(f"method '{method}' is neither {' nor '.join(METHODS)}")


def point_column(model, point_name):
    # a point's own file holds that point as its only column
    if len(model.columns) != 1:
        raise SweepError(f"model {model.name} of {point_name} holds columns "
                         f"{', '.join(model.columns)} where its point file holds one")
    return model.columns[0]


# ------------------------------------------------------------------------------
# Fixture loads
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class FixtureLoad:
    label: str
    rail: str              # gnd or vdd
    share: float           # of C_max
    r: float               # ohm
    c1: float = 0.0        # F, beside the pin
    kind: str = "fixture"

    def lines(self, vdd):
        volts = 0.0 if self.rail == "gnd" else vdd
        lines = [f"RFIX pin_dut fix {spice_number(self.r)}",
                 f"VFIX fix 0 {spice_number(volts)}"]
        if self.c1 > 0:
            lines.append(f"CFIX pin_dut 0 {spice_number(self.c1)}")
        return lines


def fixture_loads(r_fixture, c_max):
    if not (r_fixture > 0 and c_max > 0):
        raise SweepError(f"R_fixture {r_fixture} ohm and C_max {c_max} F must be positive")
    return [FixtureLoad(f"fix {rail} C={share:g}Cmax", rail, share, r_fixture,
                        share * c_max)
            for rail in FIXTURE_RAILS for share in FIXTURE_SHARES]


def sweep_loads(r_fixture, c_max):
    return fixture_loads(r_fixture, c_max) + study_loads.study_loads(r_fixture, c_max)


# ------------------------------------------------------------------------------
# Time constants
# ------------------------------------------------------------------------------

# R_fixture to a rail with C beside the pin, C_comp in parallel
def fixture_constant(load, r_fixture, c_comp):
    return load.r * (c_comp + load.c1)


# a pure capacitance, driven through the driver's own R_fixture
def capacitance_constant(load, r_fixture, c_comp):
    return r_fixture * (c_comp + load.c1)


# Elmore constant of the pi load, with R_fixture as the driver
def pi_constant(load, r_fixture, c_comp):
    return r_fixture * (c_comp + load.c1) + load.r * load.c2


# the resistor to mid-rail alone charges C_comp
def midrail_constant(load, r_fixture, c_comp):
    return load.r * c_comp


CONSTANTS = {"fixture": fixture_constant, "capacitance": capacitance_constant,
             "pi": pi_constant, "midrail": midrail_constant}


def time_constant(load, r_fixture, c_comp):
    if load.kind not in CONSTANTS:
        raise SweepError(f"load kind '{load.kind}' is none of {', '.join(CONSTANTS)}")
    return CONSTANTS[load.kind](load, r_fixture, c_comp)


def constant_ratio(load, r_fixture, c_comp):
    """Time constant of the load over that of the fixture, R_fixture x C_comp."""
    if not (r_fixture > 0 and c_comp > 0):
        raise SweepError(f"R_fixture {r_fixture} ohm and C_comp {c_comp} F must be positive")
    return time_constant(load, r_fixture, c_comp) / (r_fixture * c_comp)


def ordered_loads(loads, r_fixture, c_comp):
    """(ratio, load) pairs from the lightest time constant to the heaviest."""
    pairs = [(constant_ratio(load, r_fixture, c_comp), load) for load in loads]
    return sorted(pairs, key=lambda pair: (pair[0], pair[1].label))


# ------------------------------------------------------------------------------
# Range finder
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Span:
    low: float | None          # lowest ratio held, None when the fixture itself fails
    high: float | None
    fails_below: float | None  # first ratio past each end that fails, None at the last load
    fails_above: float | None


def holds(deviation, limit):
    return deviation is not None and math.isfinite(deviation) and abs(deviation) <= limit


def held_span(fixture, points, limit=HOLD_POINTS, centre=1.0):
    """Span of ratio around the fixture's own ratio where every deviation is within limit.

    fixture holds the deviations of the fixture the model was extracted from, and
    points the (ratio, deviation) pairs of every other load, in any order. A deviation
    of None (a miss) fails. The steps of each side are the distinct ratios, nearest
    first, and a step holds only when all of its loads hold. Other loads at the
    fixture's own ratio are the first step of both sides.
    """
    points = list(points)
    for ratio, _ in points:
        if isinstance(ratio, bool) or not (isinstance(ratio, (int, float))
                                           and math.isfinite(ratio) and ratio > 0):
            raise SweepError(f"ratio {ratio!r} is not a positive finite number")
    fixture = list(fixture)
    if not fixture:
        raise SweepError("no case of the fixture itself to centre the span on")
    if not all(holds(deviation, limit) for deviation in fixture):
        return Span(None, None, None, None)

    steps = []
    for ratio, deviation in sorted(points, key=lambda pair: pair[0]):
        if steps and abs(ratio - steps[-1][0]) <= SAME_RATIO * steps[-1][0]:
            steps[-1][1] = steps[-1][1] and holds(deviation, limit)
        else:
            steps.append([ratio, holds(deviation, limit)])

    def walk(side):
        reached = centre
        for ratio, held in side:
            if not held:
                return reached, ratio
            reached = ratio
        return reached, None

    near = SAME_RATIO * centre
    low, below = walk([step for step in reversed(steps) if step[0] <= centre + near])
    high, above = walk([step for step in steps if step[0] >= centre - near])
    return Span(low, high, below, above)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def measure_case(function):
    """Delay and slew, or the reason the case has none."""
    try:
        return die.delay_and_slew(function())
    except die.PlaybackMiss as miss:
        return f"miss: {miss.reason}"
    except SimulationError as error:
        return f"error: {' '.join(str(error).split())}"


def plan(conventions, build, cells):
    """Model, column and loads of every cell at each column's own point."""
    plans = []
    for column_name, point_name in column_points(conventions).items():
        point = get_point(conventions, point_name)
        for cell in cells:
            model = die.read_model(build, point_name, cell)
            column = point_column(model, point_name)
            c_max = study_loads.max_capacitance(conventions, point["corner"], cell)
            c_comp = float(model.c_comp[column])
            loads = ordered_loads(sweep_loads(model.r_load, c_max), model.r_load, c_comp)
            plans.append({"cell": cell, "column": column_name, "point": point,
                          "model": model, "file_column": column, "loads": loads})
    return plans


def run_direct(conventions, case, load, folder):
    """Both edges of one load on the transistor netlist. A transistor run that fails or
    never crosses a threshold stops the sweep, as in the whole study, because every row
    of the load is judged against it."""
    cell, point = case["cell"], case["point"]
    name = f"direct_{cell}_{point['name']}"
    waves = study_loads.direct_runs(conventions, cell, point, [load], folder, name)
    results = {}
    for edge in study_loads.EDGES:
        try:
            results[edge] = die.delay_and_slew(waves[(edge, load.label)])
        except die.PlaybackMiss as miss:
            raise SweepError(f"{cell} at {point['name']} into {load.label}, {edge}: the "
                             f"transistor run gives {miss.reason}") from None
    return results


def run_model(conventions, case, scale, method, edge, folder):
    """Each load played back by the scaled model, solved from its own fixture."""
    model = scaled_model(case["model"], scale)
    column = case["file_column"]
    coefficients = solve_method(model, column, method, edge)
    vdd = case["point"]["vdd"]
    name = f"play_{case['cell']}_{case['point']['name']}_{method}_{scale:g}_{edge}"
    results = {}
    for index, (_, load) in enumerate(case["loads"]):
        def playback():
            return die.play(case["point"], model, column, edge, coefficients.time,
                            coefficients.a, coefficients.b, {load.label: load.lines(vdd)},
                            folder, conventions["paths"]["spiceinit"],
                            f"{name}_{index}")[load.label]
        results[load.label] = measure_case(playback)
    return results


def sweep(pool, conventions, build, cells, scales=SCALES, methods=METHODS):
    scales = sorted({check_scale(scale) for scale in scales} | {UNSCALED})
    for method in methods:
        if method not in METHODS:
            raise SweepError(f"method '{method}' is neither {' nor '.join(METHODS)}")
    plans = plan(conventions, build, cells)

    jobs = []
    for number, case in enumerate(plans):
        jobs += [("direct", number, load) for _, load in case["loads"]]
        jobs += [("model", number, (scale, method, edge)) for scale in scales
                 for method in methods for edge in study_loads.EDGES]

    def run(job, folder):
        kind, number, detail = job
        if kind == "direct":
            return run_direct(conventions, plans[number], detail, folder)
        return run_model(conventions, plans[number], *detail, folder)

    results = pool.map(run, jobs)
    direct, played = {}, {}
    for (kind, number, detail), result in zip(jobs, results):
        if kind == "direct":
            for edge, figures in result.items():
                direct[(number, detail.label, edge)] = figures
        else:
            scale, method, edge = detail
            for label, figures in result.items():
                played[(number, scale, method, edge, label)] = figures
    return rows_of(plans, scales, methods, direct, played)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def row_of(case, scale, method, ratio, load, edge, spice, model, unscaled):
    """One case: errors against the transistor run and shifts from the unscaled model."""
    row = {"scale": scale, "method": method, "cell": case["cell"], "column": case["column"],
           "point": case["point"]["name"], "load": load.label, "edge": edge,
           "kind": load.kind, "ratio": ratio,
           "own_fixture": "yes" if own_fixture(load, method, edge) else "no",
           "swing": "partial" if partial_swing(load, edge) else "full"}
    for quantity in QUANTITIES:
        for suffix in ("spice_ps", "model_ps", "error_ps", "error_pct", "unscaled_ps",
                       "shift_ps", "shift_points"):
            row[f"{quantity}_{suffix}"] = ""
    if isinstance(model, str):
        row["result"] = model
        for quantity, transistor in zip(QUANTITIES, spice):
            row[f"{quantity}_spice_ps"] = transistor * 1e12
        return row

    row["result"] = MEASURED
    for index, quantity in enumerate(QUANTITIES):
        transistor, played = spice[index], model[index]
        error = played - transistor
        row[f"{quantity}_spice_ps"] = transistor * 1e12
        row[f"{quantity}_model_ps"] = played * 1e12
        row[f"{quantity}_error_ps"] = error * 1e12
        row[f"{quantity}_error_pct"] = 100 * error / abs(transistor)

        # a miss of the unscaled model leaves the shift blank, which fails its span
        if not isinstance(unscaled, str):
            reference = unscaled[index]
            row[f"{quantity}_unscaled_ps"] = reference * 1e12
            row[f"{quantity}_shift_ps"] = (played - reference) * 1e12
            row[f"{quantity}_shift_points"] = 100 * (played - reference) / abs(transistor)
    return row


def rows_of(plans, scales, methods, direct, played):
    rows = []
    for number, case in enumerate(plans):
        for scale in scales:
            for method in methods:
                for ratio, load in case["loads"]:
                    for edge in study_loads.EDGES:
                        key = (number, method, edge, load.label)
                        rows.append(row_of(case, scale, method, ratio, load, edge,
                                           direct[(number, load.label, edge)],
                                           played[(number, scale) + key[1:]],
                                           played[(number, UNSCALED) + key[1:]]))
    return rows


def partial_swing(load, edge):
    """The load holds the pin off the rail that the edge starts from."""
    if load.kind == "midrail":
        return True
    return load.kind == "fixture" and load.rail == FINAL_RAIL[edge]


def judged(row, quantity):
    # on a partial swing the transistor delay can be under 1 ps or negative, so its
    # percent figures are left out of every judgement, as for mid-rail in the check set
    return not (quantity == "delay" and row["swing"] == "partial")


def own_fixture(load, method, edge):
    """A load of the fixture that the method's coefficients are solved from."""
    if load.kind != "fixture" or load.c1 != 0:
        return False
    return method == "dual_waveform" or load.rail == solve.opposing_fixture(edge)


def deviation(row):
    """Largest shift from the unscaled model in points, None for a case without one."""
    shifts = [row[f"{q}_shift_points"] for q in QUANTITIES if judged(row, q)]
    if row["result"] != MEASURED or "" in shifts:
        return None
    return max(abs(shift) for shift in shifts)


def worst_error(row):
    if row["result"] != MEASURED:
        return None
    return max(abs(row[f"{q}_error_pct"]) for q in QUANTITIES if judged(row, q))


def summarise(rows):
    """Per scale, method, cell and column: the span held and the worst figures."""
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[k] for k in SUMMARY_COLUMNS[:5]), []).append(row)
    summary = []
    for key, chosen in groups.items():
        span = held_span([deviation(row) for row in chosen if row["own_fixture"] == "yes"],
                         [(row["ratio"], deviation(row)) for row in chosen
                          if row["own_fixture"] != "yes"])
        entry = dict(zip(SUMMARY_COLUMNS[:5], key))
        entry.update({"range_low": blank(span.low), "range_high": blank(span.high),
                      "fails_below": blank(span.fails_below),
                      "fails_above": blank(span.fails_above),
                      "misses": sum(row["result"] != MEASURED for row in chosen)})
        for figure, where, measure in (("worst_shift_points", "worst_shift_case", deviation),
                                       ("worst_error_pct", "worst_error_case", worst_error)):
            found = [(measure(row), row) for row in chosen if measure(row) is not None]
            entry[figure], entry[where] = "", ""
            if found:
                value, row = max(found, key=lambda pair: pair[0])
                entry[figure], entry[where] = value, f"{row['load']} {row['edge']}"
        summary.append(entry)
    return summary


def blank(value):
    return "" if value is None else value


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_method(rows, method, path):
    """Shift from the unscaled model and error against the transistor, over the ratio."""
    chosen = [row for row in rows if row["method"] == method]
    scales = sorted({row["scale"] for row in chosen})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    heading = (f"{method}: C_comp scaled in de-embedding and playback, "
               f"{len({(row['cell'], row['column']) for row in chosen})} cell columns\n"
               f"{PLAYED}")
    with plt.rc_context(FONTS):
        figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, layout="constrained")
        colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
        for index, scale in enumerate(scales):
            mine = [row for row in chosen if row["scale"] == scale]
            colour = colours[index % len(colours)]
            for axes, measure in ((left, deviation), (right, worst_error)):
                figures = [(row["ratio"], measure(row)) for row in mine
                           if measure(row) is not None]
                if not figures:
                    continue
                ratios, values = np.array(figures).T
                axes.scatter(ratios, values, s=4, color=colour, alpha=0.25, linewidths=0)
                centres, medians = binned_median(ratios, values)
                axes.plot(centres, medians, color=colour, marker="o", markersize=3,
                          label=f"C_comp x {scale:g}")
        left.axhline(HOLD_POINTS, color="black", linewidth=0.8, linestyle=":")
        left.set_ylabel("largest shift from the unscaled model (points)")
        right.set_ylabel("largest error against the transistor netlist (%)")
        for axes in (left, right):
            axes.set_xscale("log")
            axes.set_yscale("symlog", linthresh=1.0)
            axes.set_ylim(bottom=0)
            axes.set_xlabel("load time constant over R_fixture x C_comp")
            axes.grid(True, linewidth=0.3)
            legend_below(axes)
        figure.suptitle(heading)
        figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Title": heading})
    plt.close(figure)
    return path


def binned_median(ratios, values, per_decade=4):
    edges = np.logspace(np.floor(np.log10(ratios.min()) * per_decade) / per_decade,
                        np.ceil(np.log10(ratios.max()) * per_decade) / per_decade + 1e-9,
                        num=max(2, int(np.ceil(np.log10(ratios.max() / ratios.min())
                                               * per_decade)) + 2))
    centres, medians = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (ratios >= low) & (ratios < high)
        if np.any(inside):
            centres.append(float(np.median(ratios[inside])))
            medians.append(float(np.median(values[inside])))
    return centres, medians


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def ccomp_stage(pool, conventions, build, cells, log, reports=REPORTS):
    """Run the sweep and write the rows, the summary and one plot a method."""
    started = time.time()
    folder = Path(build) / FOLDER
    rows = sweep(pool, conventions, build, cells)
    summary = summarise(rows)

    written = [write_rows(folder / "ccomp_rows.csv", rows, COLUMNS),
               write_rows(folder / SUMMARY_NAME, summary, SUMMARY_COLUMNS)]
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    written.append(Path(shutil.copyfile(folder / SUMMARY_NAME, reports / SUMMARY_NAME)))
    for method in METHODS:
        path = plot_method(rows, method, folder / "plots" / f"ccomp_{method}.png")
        written += [path, Path(shutil.copyfile(path, reports / path.name))]

    misses = sum(row["result"] != MEASURED for row in rows)
    log(f"C_comp sweep: {len(rows)} rows, {misses} without figures, "
        f"{time.time() - started:.0f} s")
    for entry in summary:
        span = (f"{entry['range_low']:.3g} to {entry['range_high']:.3g}"
                if entry["range_low"] != "" else "fixture fails")
        log(f"  x{entry['scale']:<5g} {entry['method']:<16} {entry['cell']:<15} "
            f"{entry['column']:<4} held {span}")
    return rows, summary, written


ERRORS = check.ERRORS + (SweepError, InputError, KitError)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tandem_wave.study.ccomp_sweep",
        description="C_comp sensitivity of the single and dual waveform methods")
    parser.add_argument("--jobs", metavar="N", help=JOBS_HELP)
    parser.add_argument("--build", default="build",
                        help="build folder whose ibis folder holds the point files "
                             "(default: build)")
    parser.add_argument("--cells", nargs="*", metavar="CELL",
                        help=f"cells to sweep, any of {', '.join(CELLS)} (default: all)")
    parser.add_argument("--reports", default=str(REPORTS),
                        help=f"folder that takes the summary and plots (default: {REPORTS})")
    args = parser.parse_args(argv)
    try:
        jobs = jobs_count(args.jobs) if args.jobs is not None else None
        cells = check_names("cell", args.cells or list(CELLS), list(CELLS))
        build = Path(args.build)
        if not (build / "ibis").is_dir():
            raise InputError(f"{build / 'ibis'} not found: run tandem-wave ibis with "
                             f"--build {build} first")
        require_ngspice()
        conventions = kit.build_conventions(cells)
        pool = Pool(build / FOLDER, conventions["paths"]["spiceinit"], jobs)
        ccomp_stage(pool, conventions, build, cells, lambda text: print(text, flush=True),
                    args.reports)
        return 0
    except ERRORS as error:
        print(f"ccomp sweep: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
