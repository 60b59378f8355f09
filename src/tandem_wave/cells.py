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
