# ==============================================================================
# step_rule.py    arc-run step rule against 1 ps runs
# ==============================================================================
#
# Runs from the root of a tree, with that tree's src first on PYTHONPATH:
#
#     PYTHONPATH=src python benchmarks/step_rule.py sg13g2_a21oi_2 tt --pin B1 --grid kit
#
# Every point of every side state runs twice with both input edges, once by the
# rule of characterise_pin and once at the sample's step (1 ps, or half the
# point's own step where that is finer). Core-seconds are counted for the rule's
# pass alone, the process's own CPU time and that of its ngspice children.

import argparse
import resource
import sys
import tempfile
import time

from tandem_wave import kit
from tandem_wave.cells import CELLS, CellError, get_cell
from tandem_wave.liberty import arcs, grid
from tandem_wave.measure import MeasurementError
from tandem_wave.spice import Pool, SimulationError

QUANTITIES = (("delay", arcs.SAMPLE_FLOOR), ("slew", arcs.SAMPLE_FLOOR), ("CCS charge", 0.0))


def core_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def stored(table, name, i, j):
    if name == "CCS charge":
        return table["ccs"][i][j]["charge_to_end"]
    return table[name][i][j]


def fine_points(cell, pin, data):
    """Every point of the rule's tables, at the sample's step."""
    related = cell.related_pin(pin)
    points = []
    for state_index, state in enumerate(related.states):
        for input_rising in (True, False):
            for i, slew in enumerate(data["slews"]):
                for j, load in enumerate(data["loads"]):
                    point = arcs.Point(state_index, input_rising, slew, load,
                                       (state_index, input_rising, i, j), edge_checked=True)
                    edge = "rise" if point.output_rising(state.sense) else "fall"
                    table = data["states"][state_index][edge]
                    own = arcs.point_step(table["slew"][i][j], table["delay"][i][j])
                    point.max_step = min(arcs.SAMPLE_STEP, own / 2)
                    points.append(point)
    return points


def compare(cell, pin, data, points, results):
    """Per table: points, worst share of the bound and where, points past the bound."""
    related = cell.related_pin(pin)
    tables = {}
    for point, result in zip(points, results):
        state = related.states[point.state]
        edge = "rise" if point.output_rising(state.sense) else "fall"
        _, _, i, j = point.key
        table = data["states"][point.state][edge]
        entry = tables.setdefault((state.when or "-", edge),
                                  {"points": 0, "past": 0, "worst": -1.0, "where": ""})
        entry["points"] += 1
        past = False
        for name, floor in QUANTITIES:
            fine = result["ccs_charge_to_end"] if name == "CCS charge" else result[name]
            value = stored(table, name, i, j)
            bound = max(arcs.SAMPLE_TOLERANCE * abs(fine), floor)
            ratio = abs(value - fine) / bound
            past = past or ratio > 1
            if ratio > entry["worst"]:
                unit, scale = ("fC", 1e15) if name == "CCS charge" else ("ps", 1e12)
                entry["worst"] = ratio
                entry["where"] = (f"{name} at slew {point.slew * 1e12:.4g} ps, load "
                                  f"{point.load * 1e15:.4g} fF: {value * scale:.5g} against "
                                  f"{fine * scale:.5g} {unit}")
        entry["past"] += past
    return tables


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("corner")
parser.add_argument("--pin", help="related pin (default: the cell's IBIS switching input)")
parser.add_argument("--grid", choices=("committed", "kit"), default="committed",
                    help="the pin's committed indices, which must exist, or the kit's own")
parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time (default 1)")
parser.add_argument("--steps-per-edge", type=int, default=arcs.STEPS_PER_EDGE,
                    help=f"output slew over this is the rule's step (default "
                         f"{arcs.STEPS_PER_EDGE})")
parser.add_argument("--ramp-segments", type=int, default=arcs.RAMP_SEGMENTS,
                    help=f"equal segments of the input ramp (default {arcs.RAMP_SEGMENTS})")
parser.add_argument("--build", help="folder of the run folders (default: a temporary one)")
args = parser.parse_args()

for name in ("jobs", "steps_per_edge", "ramp_segments"):
    if getattr(args, name) < 1:
        parser.error(f"--{name.replace('_', '-')} {getattr(args, name)} is not valid: "
                     f"give a whole number of 1 or more")

# Both constants are read when a run is set up, so they are set here before any run.
arcs.STEPS_PER_EDGE = args.steps_per_edge
arcs.RAMP_SEGMENTS = args.ramp_segments

# ------------------------------------------------------------------------------
# Both passes
# ------------------------------------------------------------------------------

if args.cell not in CELLS:
    parser.error(f"cell {args.cell} is not valid: valid cells are " + ", ".join(CELLS))

try:
    cell = get_cell(args.cell)
    pin = args.pin or cell.ibis_input
    if pin not in [entry.pin for entry in cell.related]:
        parser.error(f"{args.cell} has no arc from pin {pin}: valid pins are "
                     + ", ".join(entry.pin for entry in cell.related))
    conventions = kit.build_conventions([args.cell])
    if args.corner not in conventions["corners"]:
        parser.error(f"corner {args.corner} is not valid: valid corners are "
                     + ", ".join(conventions["corners"]))
    header = conventions["corners"][args.corner]["header"]
    if args.grid == "kit":
        index_1, index_2 = grid.kit_grid(conventions, args.corner, args.cell)
    else:
        committed = grid.read_grid(args.cell, args.corner, pin)
        if committed is None:
            parser.error(f"{args.cell}/{pin} at {args.corner} has no committed grid in "
                         f"{grid.GRID_DIR}: use --grid kit")
        index_1, index_2 = committed
    slews = [x * arcs.time_scale(header) for x in index_1]
    loads = [x * arcs.cap_scale(header) for x in index_2]

    with tempfile.TemporaryDirectory() as scratch:
        pool = Pool(args.build or scratch, conventions["paths"]["spiceinit"], jobs=args.jobs)

        wall, cpu = time.time(), core_seconds()
        data = arcs.characterise_pin(pool, conventions, args.corner, args.cell, pin,
                                     slews, loads)
        rule_wall, rule_cpu = time.time() - wall, core_seconds() - cpu

        points = fine_points(cell, pin, data)
        results = [None] * len(points)
        cpu = core_seconds()
        arcs._measure(pool, conventions, args.corner, cell, pin, points, range(len(points)),
                      results, "fine", with_ccs=True)
        fine_cpu = core_seconds() - cpu
except (kit.KitError, CellError, SimulationError, MeasurementError,
        arcs.CharacterisationError, grid.GridError) as error:
    sys.exit(f"step_rule.py: error: {error}")

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

tables = compare(cell, pin, data, points, results)
print(f"{args.cell}/{pin} at {args.corner}, {args.grid} grid {len(slews)} by {len(loads)}, "
      f"output slew over {args.steps_per_edge}, {args.ramp_segments} ramp segments, "
      f"{args.jobs} jobs")
print(f"{'when':<16} {'edge':<5} {'points':>6} {'past':>5} {'worst':>7}  where")
for (when, edge), entry in tables.items():
    print(f"{when:<16} {edge:<5} {entry['points']:>6} {entry['past']:>5} "
          f"{entry['worst']:>7.3f}  {entry['where']}")
(when, edge), worst = max(tables.items(), key=lambda item: item[1]["worst"])
print(f"{'all':<22} {sum(e['points'] for e in tables.values()):>6} "
      f"{sum(e['past'] for e in tables.values()):>5} {worst['worst']:>7.3f}  "
      f"{when} {edge}, {worst['where']}")
print(f"rule {rule_cpu:.1f} core-s ({rule_wall:.1f} s wall), 1 ps pass {fine_cpu:.1f} core-s")
