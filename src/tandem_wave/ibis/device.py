# ==============================================================================
# device.py    cell instances for the IBIS decks
# ==============================================================================

from ..cells import evaluate, get_cell, subckt_ports
from ..spice import spice_number


class DeviceError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input levels
# ------------------------------------------------------------------------------

def state_levels(cell, state):
    """Logic level of every input for the driver low, high or off.

    The switching input follows from the function with the side inputs of the
    IBIS column; off is only known for a three-state cell, whose enable then
    disables the driver.
    """
    levels = dict(cell.ibis_sides)
    if state == "off":
        if not cell.three_state:
            raise DeviceError(f"{cell.name} has no three-state enable, so its driver "
                              f"cannot be off")
        levels[cell.three_state] = 1
        levels[cell.ibis_input] = 0
        return levels
    if state not in ("low", "high"):
        raise DeviceError(f"driver state '{state}' is none of low, high, off")
    wanted = 1 if state == "high" else 0
    for level in (0, 1):
        trial = dict(levels, **{cell.ibis_input: level})
        if evaluate(cell.function, trial) == wanted:
            return trial
    raise DeviceError(f"{cell.name}: {cell.ibis_input} cannot drive the output {state} "
                      f"with sides {cell.ibis_sides}")


def switching_levels(cell):
    """Switching input level before and after a rising and a falling output edge."""
    low, high = state_levels(cell, "low"), state_levels(cell, "high")
    pin = cell.ibis_input
    return {"rising": (low[pin], high[pin]), "falling": (high[pin], low[pin])}


# ------------------------------------------------------------------------------
# SPICE lines
# ------------------------------------------------------------------------------

def cell_lines(netlist, cell_name, stage, vdd, levels, switching=None):
    """Supplies, input sources and the instance of one stage of a deck.

    Nodes carry the stage name: the output is pin_STAGE, the supplies vdd_STAGE and
    vss_STAGE, so that each stage's supply currents can be read on their own. With
    switching set, that input is left to the deck's own source on node in_STAGE.
    """
    cell = get_cell(cell_name)
    ports = subckt_ports(netlist, cell_name)
    lines = [f"VDD_{stage} vdd_{stage} 0 {spice_number(vdd)}",
             f"VSS_{stage} vss_{stage} 0 0"]
    nodes = []
    for port in ports:
        upper = port.upper()
        if upper == cell.output:
            nodes.append(f"pin_{stage}")
        elif upper == "VDD":
            nodes.append(f"vdd_{stage}")
        elif upper == "VSS":
            nodes.append(f"vss_{stage}")
        elif upper == switching:
            nodes.append(f"in_{stage}")
        elif upper in cell.inputs:
            if upper not in levels:
                raise DeviceError(f"{cell_name}: no level for input {upper}")
            node = f"{port.lower()}_{stage}"
            lines.append(f"VIN_{upper}_{stage} {node} 0 "
                         f"{spice_number(vdd if levels[upper] else 0.0)}")
            nodes.append(node)
        else:
            raise DeviceError(f"{cell_name}: port {port} is neither an input, the output "
                              f"nor a supply")
    lines.append(f"X{stage} {' '.join(nodes)} {cell_name}")
    return lines
