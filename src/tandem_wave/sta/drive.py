# ==============================================================================
# drive.py    output resistance of a cell at mid-swing
# ==============================================================================

from ..cells import CELLS, evaluate, get_cell, subckt_ports
from ..spice import SimulationError, read_values, render, run_deck

TYPICAL = "tt"


class DriveError(RuntimeError):
    pass


def three_figures(value):
    return float(f"{value:.3g}")


def instance_nodes(ports, cell, suffix):
    nodes = []
    for port in ports:
        name = port.lower()
        if port == cell.output:
            nodes.append(f"out_{suffix}")
        elif port == cell.ibis_input:
            nodes.append(f"in_{suffix}")
        else:
            nodes.append(name)
    return nodes


def drive_corner(conventions, corner_name):
    if corner_name not in conventions["corners"]:
        raise DriveError(f"output resistance is measured at corner {corner_name}, which the "
                         f"conventions do not hold (corners: {', '.join(conventions['corners'])})")
    return conventions["corners"][corner_name]


def input_levels(cell):
    """Input level that drives the output low, and the one that drives it high."""
    sides = dict(cell.ibis_sides)
    levels = {}
    for level in (0, 1):
        out = evaluate(cell.function, dict(sides, **{cell.ibis_input: level}))
        levels[out] = level
    if set(levels) != {0, 1}:
        raise DriveError(f"{cell.name}: {cell.ibis_input} does not switch the output with "
                         f"sides {cell.ibis_sides}")
    return levels[0], levels[1]


def mid_swing_currents(conventions, cell_name, folder, corner_name=TYPICAL):
    """DC currents into the output held at VDD/2, pulled down and pulled up, in A."""
    if cell_name not in CELLS:
        raise DriveError(f"unknown cell '{cell_name}' (valid: {', '.join(CELLS)})")
    cell = get_cell(cell_name)
    if not cell.ibis_input:
        raise DriveError(f"{cell_name}: no input is named for drive measurements")
    corner = drive_corner(conventions, corner_name)
    ports = subckt_ports(conventions["paths"]["netlist"], cell_name)
    down, up = input_levels(cell)
    vdd = corner["vdd"]
    text = render("drive.sp.j2", cell=cell_name, corner=corner, sides=list(cell.ibis_sides),
                  level_down=vdd * down, level_up=vdd * up,
                  ports_down=instance_nodes(ports, cell, "down"),
                  ports_up=instance_nodes(ports, cell, "up"))
    name = f"drive_{cell_name}_{corner_name}"
    log = run_deck(text, name, folder, conventions["paths"]["spiceinit"])
    values = read_values(log, ["pull_down", "pull_up"], f"{name}.sp", folder)

    # ngspice gives the current into the + node of a source, so pull-down reads negative
    if not values["pull_down"] < 0 < values["pull_up"]:
        raise SimulationError(f"output currents {values} have the wrong sign in deck "
                              f"{folder}/{name}.sp (run folder {folder})")
    return -values["pull_down"], values["pull_up"]


def output_resistance(conventions, cell_name, folder, corner_name=TYPICAL):
    """(VDD/2)/|I| averaged over pull-down and pull-up, to three figures, in ohm."""
    vdd = drive_corner(conventions, corner_name)["vdd"]
    currents = mid_swing_currents(conventions, cell_name, folder, corner_name)
    resistances = [(vdd / 2) / abs(current) for current in currents]
    return three_figures(sum(resistances) / 2)
