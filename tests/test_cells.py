# ==============================================================================
# test_cells.py    side states against each cell's function, and in ngspice
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from tandem_wave.cells import (CELLS, NEG, POS, CellError, State, check_cell, check_state,
                               evaluate, get_cell)
from tandem_wave.liberty import arcs
from tandem_wave.liberty.writer import sdf_cond
from tandem_wave.spice import Pool

STATES = [(name, related.pin, state) for name, cell in CELLS.items()
          for related in cell.related for state in related.states]
MULTI_INPUT = ("sg13g2_a21oi_2", "sg13g2_mux2_1", "sg13g2_xnor2_1")


def when_levels(when):
    """Levels of a `when` string such as 'A1&!B1', read term by term."""
    levels = {}
    for term in when.split("&"):
        name = term.lstrip("!")
        assert name and name not in levels, f"garbled when '{when}'"
        levels[name] = 0 if term.startswith("!") else 1
    return levels


# ------------------------------------------------------------------------------
# The `when` of every state against the function
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, pin, state", [s for s in STATES if s[2].sides],
                         ids=lambda value: getattr(value, "when", value))
def test_when_of_each_state_sensitises_its_arc_in_its_sense(name, pin, state):
    cell = get_cell(name)
    levels = when_levels(state.when)
    assert set(levels) == set(cell.inputs) - {pin}
    low = evaluate(cell.function, dict(levels, **{pin: 0}))
    high = evaluate(cell.function, dict(levels, **{pin: 1}))
    assert low != high
    assert state.sense == (POS if high > low else NEG)
    assert sdf_cond(state.when) == " && ".join(
        f"{side} == 1'b{level}" for side, level in levels.items())


def test_the_state_lists_follow_the_plan():
    # side states as the plan gives them, section 2 of the architecture
    expected = {"sg13g2_a21oi_2": {"A1": ["A2&!B1"], "A2": ["A1&!B1"],
                                   "B1": ["!A1&!A2", "!A1&A2", "A1&!A2"]},
                "sg13g2_mux2_1": {"A0": ["!S&!A1", "!S&A1"], "A1": ["S&!A0", "S&A0"],
                                  "S": ["!A0&A1", "A0&!A1"]},
                "sg13g2_xnor2_1": {"A": ["B", "!B"], "B": ["A", "!A"]}}
    for name, pins in expected.items():
        cell = get_cell(name)
        assert {r.pin: [s.when for s in r.states] for r in cell.related} == pins
    senses = {r.pin: [s.sense for s in r.states] for r in get_cell("sg13g2_mux2_1").related}
    assert senses["S"] == [POS, NEG]


# ------------------------------------------------------------------------------
# States that must be refused
# ------------------------------------------------------------------------------

def with_state(name, pin, sides, sense):
    cell = get_cell(name)
    related = tuple(dataclasses.replace(r, states=(State(tuple(sides), sense),))
                    if r.pin == pin else r for r in cell.related)
    return dataclasses.replace(cell, related=related)


@pytest.mark.parametrize("name, pin, sides, sense, message", [
    ("sg13g2_a21oi_2", "B1", (("A1", 1), ("A2", 1)), NEG, "does not sensitise"),
    ("sg13g2_mux2_1", "A0", (("S", 1), ("A1", 0)), POS, "does not sensitise"),
    ("sg13g2_xnor2_1", "A", (("B", 1),), NEG, "makes it positive_unate"),
    ("sg13g2_xnor2_1", "A", (("B", 0),), POS, "makes it negative_unate"),
    ("sg13g2_a21oi_2", "A1", (("A2", 1),), NEG, "not each of the other inputs"),
    ("sg13g2_a21oi_2", "A1", (("A2", 1), ("B1", 0), ("A1", 1)), NEG, "not each of"),
    ("sg13g2_a21oi_2", "A1", (("A2", 1), ("B1", 0), ("B1", 0)), NEG, "not each of"),
    ("sg13g2_xnor2_1", "A", (("B", 2),), POS, "other than 0 or 1"),
    ("sg13g2_ebufn_2", "A", (("TE_B", 1),), POS, "high impedance"),
])
def test_a_state_that_does_not_hold_is_refused(name, pin, sides, sense, message):
    cell = with_state(name, pin, sides, sense)
    with pytest.raises(CellError, match=message):
        check_cell(cell)


def test_a_state_listed_twice_is_refused():
    cell = get_cell("sg13g2_xnor2_1")
    twice = tuple(dataclasses.replace(r, states=r.states + r.states[:1]) for r in cell.related)
    with pytest.raises(CellError, match="listed twice"):
        check_cell(dataclasses.replace(cell, related=twice))


def test_every_state_of_the_cell_table_holds():
    for name, pin, state in STATES:
        check_state(get_cell(name), pin, state)


# ------------------------------------------------------------------------------
# The sense of each state in ngspice
# ------------------------------------------------------------------------------

SENSE_SLEW = 100e-12
SENSE_LOAD = 10e-15


@pytest.mark.parametrize("name", MULTI_INPUT)
def test_the_output_moves_the_way_each_state_sense_says(kit_conventions, tmp_path, name):
    """Second simulation of each sense: one point of every state of the cell at tt, the
    input rising and falling, and the output's first and last level in the transistor
    run."""
    cell = get_cell(name)
    vdd = kit_conventions["corners"]["tt"]["vdd"]
    pool = Pool(tmp_path, kit_conventions["paths"]["spiceinit"], jobs=2)
    for related in cell.related:
        points = arcs.make_points(cell, related.pin, [SENSE_SLEW], [SENSE_LOAD])
        waves = arcs.run_points(pool, kit_conventions, "tt", cell, related.pin, points,
                                "sense")
        for point, wave in zip(points, waves):
            state = related.states[point.state]
            output = np.asarray(wave[f"v({cell.output.lower()})"])
            rising = point.input_rising == (state.sense == POS)
            start, end = (0.0, vdd) if rising else (vdd, 0.0)
            where = f"{name}/{related.pin} {state.when} input rising {point.input_rising}"
            assert abs(output[0] - start) < 0.05 * vdd, where
            assert abs(output[-1] - end) < 0.05 * vdd, where
