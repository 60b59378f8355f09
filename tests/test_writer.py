# ==============================================================================
# test_writer.py    default tables, formatting and written Liberty
# ==============================================================================

import math

import numpy as np
import pytest
from liberty.parser import parse_liberty

import synthetic
from synthetic import LOADS, SLEWS, pin_data, state, with_delay
from tandem_wave.cells import evaluate
from tandem_wave.liberty import writer
from tandem_wave.liberty.writer import WriterError
from tandem_wave.pending import Pending
from tandem_wave.table import TableError

NS, PF, UA, PW, PJ = 1e-9, 1e-12, 1e-6, 1e-12, 1e-12
MIDDLE = 1


# ------------------------------------------------------------------------------
# Default group: slowest state entry by entry
# ------------------------------------------------------------------------------

def crossing_states():
    # first state slower where j > i, second state slower elsewhere
    first = with_delay(state("B", "positive_unate", 1.0, 1.0), "rise",
                       lambda i, j: 1e-11 * (1 + i + 2 * j))
    second = with_delay(state("!B", "negative_unate", 2.0, 2.0), "rise",
                        lambda i, j: 1e-11 * (1.1 + 2 * i + j))
    return first, second


def slowest(i, j):
    return 0 if j > i else 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_tables_take_slowest_state_and_its_ccs_vector(order):
    states = [crossing_states()[k] for k in order]
    tables = writer.default_tables(states)["rise"]
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            expected = states[order.index(slowest(i, j))]
            assert tables["delay"][i][j] == pytest.approx(expected["rise"]["delay"][i][j])
            assert tables["ccs"][i][j] is expected["rise"]["ccs"][i][j]
            slews = [entry["rise"]["slew"][i][j] for entry in states]
            assert tables["slew"][i][j] == pytest.approx(max(slews))


def test_default_tables_missing_entry_raises():
    first, second = crossing_states()
    second["fall"]["delay"][2][0] = None
    with pytest.raises(TableError, match="missing entry"):
        writer.default_tables([first, second])


def test_group_sense():
    assert writer.group_sense(["positive_unate", "negative_unate"]) == "non_unate"
    assert writer.group_sense(["negative_unate", "positive_unate"]) == "non_unate"
    assert writer.group_sense(["negative_unate", "negative_unate"]) == "negative_unate"
    assert writer.group_sense(["positive_unate"]) == "positive_unate"


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, np.float64("nan")])
def test_number_refuses_missing_values(value):
    with pytest.raises(WriterError, match="cannot be written"):
        writer.number(value)


def test_number_format():
    assert writer.number(0.00123456789) == "0.00123457"
    assert writer.number(-0.0) == "0"
    assert writer.number(2.5074) == "2.5074"


# ------------------------------------------------------------------------------
# Written library read back
# ------------------------------------------------------------------------------

def inverter_results():
    # distinct rise and fall bases, so an exchanged edge shows up
    return {"pins": {"A": pin_data("A", [state("", "negative_unate", 1.0, 1.5)])},
            "leakage": synthetic.leakage(["A"], lambda levels: not levels["A"], [2e-12, 5e-12])}


def xnor_results():
    # A uses the crossing states, B plain ones
    pins = {"A": pin_data("A", list(crossing_states())),
            "B": pin_data("B", [state("A", "positive_unate", 1.0, 1.25),
                                state("!A", "negative_unate", 2.0, 2.5)])}
    function = lambda levels: evaluate("!(A^B)", levels)
    powers = [1e-12, 2e-12, 3e-12, 4e-12]
    return {"pins": pins, "leakage": synthetic.leakage(["A", "B"], function, powers)}


def write(cells, results):
    text = writer.library_text(synthetic.conventions(), "tt", cells, results, Pending([]))
    return parse_liberty(text)


@pytest.fixture(scope="module")
def inverter():
    results = inverter_results()
    library = write(["sg13g2_inv_1"], {"sg13g2_inv_1": results})
    return results, library, library.get_group("cell", "sg13g2_inv_1")


def values(group, name):
    return group.get_group(name).get_array("values")


def grid_position(vector):
    slew = vector.get_array("index_1")[0][0] * NS
    load = vector.get_array("index_2")[0][0] * PF
    return (int(np.argmin(np.abs(np.array(SLEWS) - slew))),
            int(np.argmin(np.abs(np.array(LOADS) - load))))


def test_written_library_units_and_header(inverter):
    _, library, cell = inverter
    assert str(library["time_unit"]).strip('"') == "1ns"
    assert str(library["current_unit"]).strip('"') == "1uA"
    assert str(library["leakage_power_unit"]).strip('"') == "1pW"
    load_unit = library["capacitive_load_unit"]
    assert (float(load_unit[0]), str(load_unit[1])) == (1.0, "pf")
    assert float(library["nom_voltage"]) == pytest.approx(1.2)
    assert float(library["slew_lower_threshold_pct_rise"]) == 20.0
    assert float(cell["area"]) == pytest.approx(5.4432)


def test_written_delay_and_transition_in_library_units(inverter):
    results, _, cell = inverter
    slot = results["pins"]["A"]["states"][0]
    timing = cell.get_group("pin", "Y").get_groups("timing")
    assert len(timing) == 1
    timing = timing[0]
    assert str(timing["timing_sense"]) == "negative_unate"
    table = timing.get_group("cell_rise")
    assert table.get_array("index_1")[0] == pytest.approx(np.array(SLEWS) / NS)
    assert table.get_array("index_2")[0] == pytest.approx(np.array(LOADS) / PF)
    for edge in ("rise", "fall"):
        delay = np.array(slot[edge]["delay"]) / NS
        slew = np.array(slot[edge]["slew"]) / NS
        assert values(timing, f"cell_{edge}") == pytest.approx(delay, rel=1e-5)
        assert values(timing, f"{edge}_transition") == pytest.approx(slew, rel=1e-5)


def test_written_ccs_vectors_in_library_units(inverter):
    results, _, cell = inverter
    slot = results["pins"]["A"]["states"][0]
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    for edge in ("rise", "fall"):
        vectors = timing.get_group(f"output_current_{edge}").get_groups("vector")
        assert len(vectors) == len(SLEWS) * len(LOADS)
        for vector in vectors:
            i, j = grid_position(vector)
            assert vector.get_array("index_1")[0][0] == pytest.approx(SLEWS[i] / NS)
            assert vector.get_array("index_2")[0][0] == pytest.approx(LOADS[j] / PF)
            stored = slot[edge]["ccs"][i][j]
            assert float(vector["reference_time"]) == pytest.approx(stored["reference_time"] / NS,
                                                                    rel=1e-5)
            assert vector.get_array("index_3")[0] == pytest.approx(np.array(stored["time"]) / NS,
                                                                   rel=1e-5)
            assert vector.get_array("values")[0] == pytest.approx(
                np.array(stored["current"]) / UA, rel=1e-5)


def test_written_receiver_and_pin_capacitance_follow_input_edge(inverter):
    # a rising input on the inverter is stored with its falling output
    results, _, cell = inverter
    slot = results["pins"]["A"]["states"][0]
    pin = cell.get_group("pin", "A")
    receiver = pin.get_group("receiver_capacitance")
    for part in (0, 1):
        for edge_in, edge_out in (("rise", "fall"), ("fall", "rise")):
            expected = [slot[edge_out]["receiver"][i][MIDDLE][part] / PF for i in range(len(SLEWS))]
            written = values(receiver, f"receiver_capacitance{part + 1}_{edge_in}")
            assert written[0] == pytest.approx(expected, rel=1e-5)
    rise = slot["fall"]["pin_capacitance"][MIDDLE][MIDDLE] / PF
    fall = slot["rise"]["pin_capacitance"][MIDDLE][MIDDLE] / PF
    assert float(pin["rise_capacitance"]) == pytest.approx(rise, rel=1e-5)
    assert float(pin["fall_capacitance"]) == pytest.approx(fall, rel=1e-5)
    assert float(pin["capacitance"]) == pytest.approx((rise + fall) / 2, rel=1e-5)


def test_written_power_in_library_units(inverter):
    results, _, cell = inverter
    slot = results["pins"]["A"]["states"][0]
    leakage = {str(group["when"]).strip('"'): float(group["value"])
               for group in cell.get_groups("leakage_power")}
    stored = {entry["when"]: entry["power"] / PW for entry in results["leakage"]["states"]}
    assert leakage == pytest.approx(stored, rel=1e-5)
    assert sorted(leakage) == ["!A&Y", "A&!Y"]
    assert float(cell["cell_leakage_power"]) == pytest.approx((2e-12 + 5e-12) / 2 / PW)
    power = cell.get_group("pin", "Y").get_groups("internal_power")[0]
    for edge in ("rise", "fall"):
        assert values(power, f"{edge}_power") == pytest.approx(
            np.array(slot[edge]["energy"]) / PJ, rel=1e-5)


def test_written_default_group_of_mixed_sense_cell():
    results = xnor_results()
    library = write(["sg13g2_xnor2_1"], {"sg13g2_xnor2_1": results})
    cell = library.get_group("cell", "sg13g2_xnor2_1")
    groups = [group for group in cell.get_group("pin", "Y").get_groups("timing")
              if str(group["related_pin"]).strip('"') == "A"]
    assert [str(group["when"]).strip('"') if group.get("when") else "" for group in groups] \
        == ["B", "!B", ""]
    default = groups[-1]
    assert str(default["timing_sense"]) == "non_unate"
    first, second = results["pins"]["A"]["states"]
    expected = np.maximum(np.array(first["rise"]["delay"]), np.array(second["rise"]["delay"]))
    assert values(default, "cell_rise") == pytest.approx(expected / NS, rel=1e-5)
    for vector in default.get_group("output_current_rise").get_groups("vector"):
        i, j = grid_position(vector)
        source = (first, second)[slowest(i, j)]
        assert vector.get_array("values")[0] == pytest.approx(
            np.array(source["rise"]["ccs"][i][j]["current"]) / UA, rel=1e-5)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_library_with_missing_delay_entry_raises():
    results = inverter_results()
    results["pins"]["A"]["states"][0]["fall"]["delay"][1][2] = None
    with pytest.raises(WriterError, match="cannot be written"):
        write(["sg13g2_inv_1"], {"sg13g2_inv_1": results})


def test_library_with_missing_ccs_vector_raises():
    results = inverter_results()
    results["pins"]["A"]["states"][0]["rise"]["ccs"][0][1] = None
    with pytest.raises(WriterError, match="no CCS vector at \\(0, 1\\)"):
        write(["sg13g2_inv_1"], {"sg13g2_inv_1": results})


def test_library_without_input_results_raises():
    results = inverter_results()
    results["pins"] = {}
    with pytest.raises(WriterError, match="no results for input A at tt"):
        write(["sg13g2_inv_1"], {"sg13g2_inv_1": results})


# ------------------------------------------------------------------------------
# Arcs left out by the pending list
# ------------------------------------------------------------------------------

def related_pins(cell, output):
    pin = cell.get_group("pin", output)
    timing = [str(g["related_pin"]).strip('"') for g in pin.get_groups("timing")]
    power = [str(g["related_pin"]).strip('"') for g in pin.get_groups("internal_power")]
    return sorted(set(timing)), sorted(set(power))


def test_listed_arc_is_left_out_and_others_stay():
    results = {"sg13g2_xnor2_1": xnor_results()}
    for rows, kept in (([("arc:sg13g2_xnor2_1/A/tt", "left out")], ["B"]),
                       ([("arc:sg13g2_xnor2_1/B/tt", "left out")], ["A"]),
                       ([("arc:sg13g2_xnor2_1/A/ss", "other corner")], ["A", "B"]),
                       ([("arc:sg13g2_xnor2_1/*/tt", "both")], [])):
        text = writer.library_text(synthetic.conventions(), "tt", ["sg13g2_xnor2_1"], results,
                                   Pending(rows))
        cell = parse_liberty(text).get_group("cell", "sg13g2_xnor2_1")
        assert related_pins(cell, "Y") == (kept, kept)
        assert len(cell.get_groups("pin")) == 3


def test_sample_library_is_named_apart_from_its_corner_library(tmp_path):
    from tandem_wave import cli
    from tandem_wave.liberty import arcs

    results = inverter_results()
    for name, data in [("A", results["pins"]["A"]), ("leakage", results["leakage"])]:
        arcs.save(data, cli.char_path(tmp_path, "tt", "sg13g2_inv_1", name))
    cli.write_libraries(synthetic.conventions(), tmp_path, ["sg13g2_inv_1"], ["tt"],
                        Pending([]), lambda _: None)
    corner = parse_liberty(cli.library_path(tmp_path, "tt").read_text())
    sample_path = cli.sample_path(tmp_path, "tt", "sg13g2_inv_1")
    sample = parse_liberty(sample_path.read_text())
    assert str(corner.args[0]) == "tandem_wave_tt"
    assert str(sample.args[0]) == sample_path.stem == "tandem_wave_tt_sg13g2_inv_1"
