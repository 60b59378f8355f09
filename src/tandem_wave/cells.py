# ==============================================================================
# cells.py    cell set, functions, arcs and side states
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class State:
    sides: tuple          # ((pin, level), ...)
    sense: str            # positive_unate or negative_unate

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.sides)


@dataclass(frozen=True)
class RelatedPin:
    pin: str
    states: tuple

    def group_when(self, state):
        """The when of the state's timing group: a pin with one side state has one group
        and no when."""
        return state.when if len(self.states) > 1 else ""


@dataclass(frozen=True)
class Cell:
    name: str
    output: str
    inputs: tuple
    function: str
    related: tuple
    three_state: str = ""
    built: bool = False
    ibis_input: str = ""
    ibis_sides: tuple = field(default_factory=tuple)

    def related_pin(self, pin):
        for entry in self.related:
            if entry.pin == pin:
                return entry
        raise KeyError(f"{self.name} has no arc from {pin}")


def _states(*entries):
    return tuple(State(tuple(sides), sense) for sides, sense in entries)


POS, NEG = "positive_unate", "negative_unate"

# ------------------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------------------

CELLS = {
    "sg13g2_inv_1": Cell(
        "sg13g2_inv_1", "Y", ("A",), "!A",
        (RelatedPin("A", _states(((), NEG))),),
        built=True, ibis_input="A"),
    "sg13g2_buf_8": Cell(
        "sg13g2_buf_8", "X", ("A",), "A",
        (RelatedPin("A", _states(((), POS))),),
        built=True, ibis_input="A"),
    "sg13g2_a21oi_2": Cell(
        "sg13g2_a21oi_2", "Y", ("A1", "A2", "B1"), "!((A1&A2)|B1)",
        (RelatedPin("A1", _states(((("A2", 1), ("B1", 0)), NEG))),
         RelatedPin("A2", _states(((("A1", 1), ("B1", 0)), NEG))),
         RelatedPin("B1", _states(((("A1", 0), ("A2", 0)), NEG),
                                  ((("A1", 0), ("A2", 1)), NEG),
                                  ((("A1", 1), ("A2", 0)), NEG)))),
        ibis_input="B1", ibis_sides=(("A1", 0), ("A2", 0))),
    "sg13g2_mux2_1": Cell(
        "sg13g2_mux2_1", "X", ("A0", "A1", "S"), "(A0&!S)|(A1&S)",
        (RelatedPin("A0", _states(((("S", 0), ("A1", 0)), POS), ((("S", 0), ("A1", 1)), POS))),
         RelatedPin("A1", _states(((("S", 1), ("A0", 0)), POS), ((("S", 1), ("A0", 1)), POS))),
         RelatedPin("S", _states(((("A0", 0), ("A1", 1)), POS), ((("A0", 1), ("A1", 0)), NEG)))),
        ibis_input="A0", ibis_sides=(("S", 0), ("A1", 0))),
    "sg13g2_xnor2_1": Cell(
        "sg13g2_xnor2_1", "Y", ("A", "B"), "!(A^B)",
        (RelatedPin("A", _states(((("B", 1),), POS), ((("B", 0),), NEG))),
         RelatedPin("B", _states(((("A", 1),), POS), ((("A", 0),), NEG)))),
        ibis_input="A", ibis_sides=(("B", 1),)),
    "sg13g2_ebufn_2": Cell(
        "sg13g2_ebufn_2", "Z", ("A", "TE_B"), "A",
        (RelatedPin("A", _states(((("TE_B", 0),), POS))),),
        three_state="TE_B", ibis_input="A", ibis_sides=(("TE_B", 0),)),
}


# ------------------------------------------------------------------------------
# Side states against the function
# ------------------------------------------------------------------------------

class CellError(ValueError):
    pass


def check_state(cell, pin, state):
    """A side state ties every other input to 0 or 1, leaves the output driven, and
    sensitises the arc: the output follows the pin, in the state's sense."""
    where = f"{cell.name}/{pin} side state '{state.when}'"
    sides = dict(state.sides)
    others = set(cell.inputs) - {pin}
    if len(sides) != len(state.sides) or set(sides) != others:
        raise CellError(f"{where} ties {sorted(p for p, _ in state.sides)}, not each of the "
                        f"other inputs {sorted(others)} once")
    if any(level not in (0, 1) for level in sides.values()):
        raise CellError(f"{where} holds a level other than 0 or 1")
    outputs = []
    for level in (0, 1):
        levels = dict(sides, **{pin: level})
        if cell.three_state and evaluate(cell.three_state, levels):
            raise CellError(f"{where} leaves {cell.output} in high impedance "
                            f"(three_state {cell.three_state})")
        outputs.append(evaluate(cell.function, levels))
    if outputs[0] == outputs[1]:
        raise CellError(f"{where} does not sensitise the arc: {cell.output} is "
                        f"{outputs[0]} whether {pin} is 0 or 1")
    sense = POS if outputs[1] > outputs[0] else NEG
    if sense != state.sense:
        raise CellError(f"{where} is listed {state.sense}, but the function "
                        f"{cell.function} makes it {sense}")


def check_cell(cell):
    for related in cell.related:
        if related.pin not in cell.inputs:
            raise CellError(f"{cell.name}: related pin {related.pin} is not an input")
        if len(set(related.states)) != len(related.states):
            raise CellError(f"{cell.name}/{related.pin}: a side state is listed twice")
        for state in related.states:
            check_state(cell, related.pin, state)


def built_cells():
    return [name for name, cell in CELLS.items() if cell.built]


def get_cell(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}'")
    return CELLS[name]


# ------------------------------------------------------------------------------
# Netlist ports
# ------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise KeyError(f"{netlist}: no subckt {name}")
    return match.group(1).split()


def evaluate(function, levels):
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    expression = expression.replace("^", " != ")
    return int(bool(eval(expression, {}, {k: bool(v) for k, v in levels.items()})))


for _cell in CELLS.values():
    check_cell(_cell)
