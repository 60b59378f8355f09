# ==============================================================================
# grid_point.py    one related pin on its committed grid, one worker
# ==============================================================================

import argparse
import time

from tandem_wave import kit
from tandem_wave.liberty import arcs, grid
from tandem_wave.spice import Pool

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("corner")
parser.add_argument("--pin", default="A")
parser.add_argument("--build", default="build/bench")
args = parser.parse_args()

# the kit stage keeps the conventions of the built cells; a cell not built yet has its
# own read from the kit
conventions = kit.load_conventions("build/kit.json")
if args.cell not in conventions["corners"][args.corner]["header"]["cells"]:
    conventions = kit.build_conventions([args.cell])
header = conventions["corners"][args.corner]["header"]
index_1, index_2 = grid.pin_grid(conventions, args.corner, args.cell, args.pin)
pool = Pool(args.build, conventions["paths"]["spiceinit"], jobs=1)

wall = time.time()
data = arcs.characterise_pin(pool, conventions, args.corner, args.cell, args.pin,
                             [x * arcs.time_scale(header) for x in index_1],
                             [x * arcs.cap_scale(header) for x in index_2])
points = len(index_1) * len(index_2)
runs = points * 2 * len(data["states"])
print(f"{args.cell}/{args.pin} at {args.corner}: {len(index_1)} by {len(index_2)} grid, "
      f"{points} grid points, {runs} edge runs, {time.time() - wall:.1f} s wall")
