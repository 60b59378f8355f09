# ==============================================================================
# grid_point.py    core-seconds per edge run of one related pin
# ==============================================================================
#
# Runs from the root of a tree, with that tree's src first on PYTHONPATH, so the
# same file times the code of any commit:
#
#     PYTHONPATH=src python benchmarks/grid_point.py sg13g2_mux2_1 ss --pin S
#
# Core-seconds are the process's own CPU time and that of its ngspice children
# while the pin is characterised, so reading the kit is not counted.

import argparse
import resource
import tempfile
import time

from tandem_wave import kit
from tandem_wave.cells import get_cell
from tandem_wave.liberty import arcs, grid
from tandem_wave.spice import Pool


def core_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("corner")
parser.add_argument("--pin", help="related pin (default: the cell's IBIS switching input)")
parser.add_argument("--grid", choices=("committed", "kit"), default="committed",
                    help="the pin's committed indices where they exist, or the kit's own")
args = parser.parse_args()

cell = get_cell(args.cell)
pin = args.pin or cell.ibis_input
conventions = kit.build_conventions([args.cell])
header = conventions["corners"][args.corner]["header"]
if args.grid == "kit":
    index_1, index_2 = grid.kit_grid(conventions, args.corner, args.cell)
else:
    index_1, index_2 = grid.pin_grid(conventions, args.corner, args.cell, pin)

with tempfile.TemporaryDirectory() as build:
    pool = Pool(build, conventions["paths"]["spiceinit"], jobs=1)
    wall, cpu = time.time(), core_seconds()
    data = arcs.characterise_pin(pool, conventions, args.corner, args.cell, pin,
                                 [x * arcs.time_scale(header) for x in index_1],
                                 [x * arcs.cap_scale(header) for x in index_2])
    wall, cpu = time.time() - wall, core_seconds() - cpu

points = len(index_1) * len(index_2)
runs = points * 2 * len(data["states"])
print(f"{args.cell}/{pin} at {args.corner}: {len(index_1)} by {len(index_2)} grid, "
      f"{len(data['states'])} states, {runs} edge runs, {cpu:.1f} core-s, "
      f"{cpu / runs:.4f} core-s an edge run, {wall:.1f} s wall")
