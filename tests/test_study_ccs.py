# ==============================================================================
# test_study_ccs.py    CCS model of the study points and its playback
# ==============================================================================

import dataclasses
import shutil

import numpy as np
import pytest

import synthetic
from tandem_wave.cells import CELLS, get_cell
from tandem_wave.ibis.points import PointError, get_point
from tandem_wave.playback import ccs, die
from tandem_wave.spice import Pool
from tandem_wave.study import ccs_model, loads
from tandem_wave.study.ccs_model import CcsModelError
from tandem_wave.study.loads import Load, LoadError

R_FIXTURE = 2730.0
NS, FF = 1e-9, 1e-15


def synthetic_conventions():
    conventions = synthetic.conventions()
    conventions["paths"] = {"spiceinit": "unused.spiceinit"}
    conventions["corners"]["tt"]["mos"] = "mos_tt"
    return conventions


def inverter_results():
    return synthetic.pin_data("A", [synthetic.state("", "negative_unate", 1.0, 1.3)])


def write_point(conventions, build, point_name, results=None):
    """A study file of sg13g2_inv_1 at the point, from the synthetic arc results."""
    point = get_point(conventions, point_name)
    local = ccs_model.point_conventions(conventions, [point])
    text = ccs_model.library_text(local, point_name,
                                  {"sg13g2_inv_1": results or inverter_results()})
    path = ccs_model.ccs_path(build, point_name)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def tree(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


# ------------------------------------------------------------------------------
# A point reads its own file only
# ------------------------------------------------------------------------------

def test_a_point_without_its_own_file_is_refused_and_nothing_is_written(tmp_path):
    conventions = synthetic_conventions()
    write_point(conventions, tmp_path, "tt_25C")
    signed = tmp_path / "lib" / "tt" / "tandem_wave_tt.lib"
    signed.parent.mkdir(parents=True)
    shutil.copy(ccs_model.ccs_path(tmp_path, "tt_25C"), signed)
    before = tree(tmp_path)
    pool = Pool(tmp_path / "study", "unused.spiceinit", 1)
    with pytest.raises(CcsModelError, match=r"study/tt_m40C/ccs.lib not found: point tt_m40C "
                                            r"has no CCS model of its own"):
        ccs_model.ccs_playback(pool, conventions, tmp_path, "sg13g2_inv_1",
                               get_point(conventions, "tt_m40C"),
                               loads.study_loads(R_FIXTURE, 300 * FF))
    assert tree(tmp_path) == before


def test_a_file_of_another_temperature_is_refused(tmp_path):
    conventions = synthetic_conventions()
    path = write_point(conventions, tmp_path, "tt_25C")
    other = ccs_model.ccs_path(tmp_path, "tt_m40C")
    other.parent.mkdir(parents=True)
    shutil.copy(path, other)
    with pytest.raises(CcsModelError, match="nom_temperature is 25 C, but point tt_m40C is "
                                            "at -40 C"):
        ccs_model.point_file(tmp_path, get_point(conventions, "tt_m40C"))


def test_a_file_of_another_supply_is_refused(tmp_path):
    conventions = synthetic_conventions()
    write_point(conventions, tmp_path, "tt_25C")
    conventions["corners"]["tt"]["vdd"] = 1.32
    with pytest.raises(CcsModelError, match="nom_voltage is 1.2 V, but point tt_25C is at "
                                            "1.32 V"):
        ccs_model.point_file(tmp_path, get_point(conventions, "tt_25C"))


@pytest.mark.parametrize("written, refused", [("25.0000009", False), ("25.0000011", True)])
def test_file_temperature_just_inside_and_past_the_match(tmp_path, written, refused):
    conventions = synthetic_conventions()
    path = write_point(conventions, tmp_path, "tt_25C")
    path.write_text(path.read_text().replace("nom_temperature : 25;",
                                             f"nom_temperature : {written};"))
    point = get_point(conventions, "tt_25C")
    if refused:
        with pytest.raises(CcsModelError, match="nom_temperature is 25"):
            ccs_model.point_file(tmp_path, point)
    else:
        assert ccs_model.point_file(tmp_path, point) == path


@pytest.mark.parametrize("old, new, error, message", [
    ("nom_temperature : 25;", "", CcsModelError, "no readable nom_temperature"),
    ("nom_temperature : 25;", "nom_temperature : warm;", CcsModelError,
     "no readable nom_temperature"),
    ("  cell (sg13g2_inv_1) {", "  cell (sg13g2_inv_1) {{", ccs.CcsError, "cannot be parsed"),
])
def test_a_garbled_file_fails(tmp_path, old, new, error, message):
    conventions = synthetic_conventions()
    path = write_point(conventions, tmp_path, "tt_25C")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    pool = Pool(tmp_path / "study", "unused.spiceinit", 1)
    with pytest.raises(error, match=message):
        ccs_model.ccs_playback(pool, conventions, tmp_path, "sg13g2_inv_1",
                               get_point(conventions, "tt_25C"),
                               loads.study_loads(R_FIXTURE, 300 * FF))


def test_a_file_without_the_capture_slew_is_refused(tmp_path):
    conventions = synthetic_conventions()
    results = inverter_results()

    # the capture slew (0.1 ns, the second index) is left out of the file
    results["slews"] = [results["slews"][0], results["slews"][2]]
    for edge in ("rise", "fall"):
        slot = results["states"][0][edge]
        for quantity in ("delay", "slew", "ccs"):
            slot[quantity] = [slot[quantity][0], slot[quantity][2]]
    write_point(conventions, tmp_path, "tt_25C", results)
    pool = Pool(tmp_path / "study", "unused.spiceinit", 1)
    with pytest.raises(CcsModelError, match=r"holds slews 20, 400 ps, none of them the "
                                            r"capture slew 100 ps"):
        ccs_model.ccs_playback(pool, conventions, tmp_path, "sg13g2_inv_1",
                               get_point(conventions, "tt_25C"),
                               loads.study_loads(R_FIXTURE, 300 * FF))


@pytest.mark.parametrize("share, matched", [(0.9e-6, True), (1.1e-6, False),
                                            (-0.9e-6, True), (-1.1e-6, False)])
def test_capture_slew_just_inside_and_past_the_match(share, matched):
    capture = 100e-12
    written = capture * (1 + share)
    vectors = ccs.Vectors([written, 400e-12], [1 * FF, 10 * FF], {}, {}, {})
    edges = {"rise": vectors, "fall": vectors}
    if matched:
        assert ccs_model.file_slew(edges, capture, "ccs.lib", "sg13g2_inv_1") == written
    else:
        with pytest.raises(CcsModelError, match="none of them the capture slew"):
            ccs_model.file_slew(edges, capture, "ccs.lib", "sg13g2_inv_1")


# ------------------------------------------------------------------------------
# Liberty file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_written_vectors_read_back_in_si_units(tmp_path, edge):
    conventions = synthetic_conventions()
    results = inverter_results()
    path = write_point(conventions, tmp_path, "tt_25C", results)
    vectors = ccs.read_vectors(path, "sg13g2_inv_1", "A", edge)
    assert vectors.slews == pytest.approx(synthetic.SLEWS, rel=1e-9, abs=0)
    assert vectors.loads == pytest.approx(synthetic.LOADS, rel=1e-9, abs=0)
    for i in range(len(synthetic.SLEWS)):
        for j in range(len(synthetic.LOADS)):
            stored = results["states"][0][edge]["ccs"][i][j]
            assert vectors.reference[(i, j)] == pytest.approx(stored["reference_time"],
                                                              rel=1e-5, abs=0)
            assert vectors.time[(i, j)] == pytest.approx(stored["time"], rel=1e-5, abs=0)
            assert vectors.current[(i, j)] == pytest.approx(stored["current"], rel=1e-5, abs=0)


def test_a_pin_of_several_side_states_is_written_with_its_when(tmp_path):
    conventions = synthetic_conventions()
    point = get_point(conventions, "tt_25C")
    local = ccs_model.point_conventions(conventions, [point])
    results = synthetic.pin_data("A", [synthetic.state("B", "positive_unate", 1.0, 1.3,
                                                       [("B", 1)])])
    path = tmp_path / "ccs.lib"
    path.write_text(ccs_model.library_text(local, "tt_25C", {"sg13g2_xnor2_1": results}))
    text = path.read_text()
    assert 'when : "B";' in text and "operating_conditions (tt_25C)" in text
    vectors = ccs.read_vectors(path, "sg13g2_xnor2_1", "A", "rise", "B")
    assert vectors.slews == pytest.approx(synthetic.SLEWS, rel=1e-9, abs=0)
    with pytest.raises(ccs.CcsError, match="no timing group from A$"):
        ccs.read_vectors(path, "sg13g2_xnor2_1", "A", "rise")


@pytest.mark.parametrize("states, message", [
    ([synthetic.state("!B", "negative_unate", 1.0, 1.3, [("B", 0)])],
     "side state '!B', not 'B'"),
    ([synthetic.state("B", "positive_unate", 1.0, 1.3, [("B", 1)]),
      synthetic.state("!B", "negative_unate", 1.0, 1.3, [("B", 0)])],
     "with 2 side states, not the one arc of A"),
])
def test_results_of_another_or_of_every_side_state_are_refused(states, message):
    conventions = synthetic_conventions()
    local = ccs_model.point_conventions(conventions, [get_point(conventions, "tt_25C")])
    with pytest.raises(CcsModelError, match=message):
        ccs_model.library_text(local, "tt_25C",
                               {"sg13g2_xnor2_1": synthetic.pin_data("A", states)})


# ------------------------------------------------------------------------------
# Arc, slews and loads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(CELLS))
def test_the_kept_side_state_holds_the_ibis_side_levels(name):
    cell = get_cell(name)
    index, state = ccs_model.ibis_state(cell)
    assert cell.related_pin(cell.ibis_input).states[index] == state
    assert dict(state.sides) == dict(cell.ibis_sides)


@pytest.mark.parametrize("sides, index, sense", [((("B", 1),), 0, "positive_unate"),
                                                 ((("B", 0),), 1, "negative_unate")])
def test_the_side_state_is_picked_by_its_levels_not_its_place(sides, index, sense):
    cell = dataclasses.replace(get_cell("sg13g2_xnor2_1"), ibis_sides=sides)
    found, state = ccs_model.ibis_state(cell)
    assert (found, state.sense) == (index, sense)


def test_ibis_side_levels_of_no_side_state_fail():
    cell = dataclasses.replace(get_cell("sg13g2_a21oi_2"), ibis_sides=(("A1", 1), ("A2", 1)))
    with pytest.raises(CcsModelError, match=r"match no side state of B1 \(known: "
                                            r"!A1&!A2; !A1&A2; A1&!A2\)"):
        ccs_model.ibis_state(cell)


def test_capture_slew_and_the_next_index_above_it():
    conventions = synthetic_conventions()
    point = get_point(conventions, "tt_125C")
    assert ccs_model.capture_slews(conventions, point) == pytest.approx(
        [0.1 * NS, 0.4 * NS], rel=1e-12, abs=0)


def test_a_capture_slew_at_the_top_of_the_index_fails():
    conventions = synthetic_conventions()
    template = conventions["corners"]["tt"]["header"]["templates"]["delay_3x3"]
    template["index_1"] = [0.02, 0.1]
    with pytest.raises(CcsModelError, match="no slew index above the capture slew 100 ps"):
        ccs_model.capture_slews(conventions, get_point(conventions, "tt_25C"))


def test_loads_are_the_cell_whole_kit_index_in_farads():
    conventions = synthetic_conventions()
    point = get_point(conventions, "tt_m40C")
    assert ccs_model.cell_loads(conventions, point, "sg13g2_buf_8") == pytest.approx(
        [1 * FF, 80 * FF, 2400 * FF], rel=1e-9, abs=0)


def test_point_corner_takes_the_point_temperature_and_name():
    conventions = synthetic_conventions()
    corner = ccs_model.point_corner(conventions, get_point(conventions, "tt_125C"))
    assert (corner["name"], corner["temp"], corner["vdd"], corner["corner"]) == \
        ("tt_125C", 125.0, 1.2, "tt")
    assert corner["header"] is conventions["corners"]["tt"]["header"]
    assert conventions["corners"]["tt"]["temp"] == 25.0


# ------------------------------------------------------------------------------
# Stage input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells, points, error, message", [
    (["sg13g2_inv_1"], ["tt_26C"], PointError, "unknown study point 'tt_26C'"),
    (["nokit_inv"], ["tt_25C"], CcsModelError, "unknown cell 'nokit_inv'"),
])
def test_bad_stage_input_fails_and_keeps_the_old_file(kit_conventions, tmp_path, cells,
                                                      points, error, message):
    old = ccs_model.ccs_path(tmp_path, "tt_25C")
    old.parent.mkdir(parents=True)
    old.write_text("earlier model\n")
    pool = Pool(tmp_path / "study", kit_conventions["paths"]["spiceinit"], 1)
    with pytest.raises(error, match=message):
        ccs_model.ccs_stage(pool, kit_conventions, tmp_path, cells, points, print)
    assert old.read_text() == "earlier model\n"
    assert tree(tmp_path) == ["study", "study/tt_25C", "study/tt_25C/ccs.lib"]


# ------------------------------------------------------------------------------
# Loads and edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("c1, c2", [(10 * FF, 40 * FF), (40 * FF, 10 * FF)])
def test_pi_load_keeps_near_and_far_capacitors_apart(c1, c2):
    circuit = ccs_model.ccs_load(Load("pi", "pi", 1.0, c1=c1, r=1500.0, c2=c2), 1.2)
    assert circuit == ccs.Load(c1, 1500.0, c2)
    assert circuit.lines() == [line.replace("pin_dut", "out") for line in
                               Load("pi", "pi", 1.0, c1=c1, r=1500.0, c2=c2).lines(1.2)]


@pytest.mark.parametrize("c1", [27 * FF, 216 * FF])
def test_capacitance_load_is_one_capacitor_at_the_pin(c1):
    circuit = ccs_model.ccs_load(Load("C", "capacitance", 0.1, c1=c1), 1.2)
    assert circuit == ccs.Load(c1)
    study = Load("C", "capacitance", 0.1, c1=c1).lines(1.2)
    assert [line.split()[-1] for line in circuit.lines()] == [line.split()[-1]
                                                              for line in study]


@pytest.mark.parametrize("vdd, r", [(1.08, 1365.0), (1.32, 5460.0)])
def test_midrail_load_is_a_resistor_to_half_the_point_supply(vdd, r):
    circuit = ccs_model.ccs_load(Load("mid", "midrail", 1.0, r=r), vdd)
    assert circuit == ccs.Load(0.0, r_term=r, v_term=vdd / 2)
    study = Load("mid", "midrail", 1.0, r=r).lines(vdd)
    assert [line.split()[-1] for line in circuit.lines()] == [line.split()[-1]
                                                              for line in study]


def test_playback_of_an_unknown_cell_fails(tmp_path):
    conventions = synthetic_conventions()
    write_point(conventions, tmp_path, "tt_25C")
    pool = Pool(tmp_path / "study", "unused.spiceinit", 1)
    with pytest.raises(CcsModelError, match="unknown cell 'nokit_inv'"):
        ccs_model.ccs_playback(pool, conventions, tmp_path, "nokit_inv",
                               get_point(conventions, "tt_25C"),
                               loads.study_loads(R_FIXTURE, 300 * FF))


def test_unknown_load_kind_fails():
    with pytest.raises(LoadError, match="load kind 'inductor' is none of capacitance, pi, "
                                        "midrail"):
        ccs_model.ccs_load(Load("odd", "inductor", 1.0), 1.2)


def test_edges_are_named_as_the_direct_runs_and_follow_the_output():
    assert tuple(ccs_model.OUTPUT_EDGES) == loads.EDGES
    assert ccs_model.OUTPUT_EDGES == {"rising": "rise", "falling": "fall"}


# ------------------------------------------------------------------------------
# One point in ngspice against the transistor netlist
# ------------------------------------------------------------------------------

def test_inverter_playback_matches_its_direct_run(kit_conventions, tmp_path):
    conventions = kit_conventions
    point = get_point(conventions, "tt_25C")
    pool = Pool(tmp_path / "study", conventions["paths"]["spiceinit"], 2)
    written = ccs_model.ccs_stage(pool, conventions, tmp_path, ["sg13g2_inv_1"], ["tt_25C"],
                                  lambda text: None)
    assert written == [ccs_model.ccs_path(tmp_path, "tt_25C")]

    c_max = loads.max_capacitance(conventions, "tt", "sg13g2_inv_1")
    chosen = [load for load in loads.study_loads(R_FIXTURE, c_max)
              if load.label in ("C=0.44Cmax", "mid R=1Rf")]
    played = ccs_model.ccs_playback(pool, conventions, tmp_path, "sg13g2_inv_1", point, chosen)
    waves = loads.direct_runs(conventions, "sg13g2_inv_1", point, chosen, tmp_path / "direct",
                              "direct")
    assert set(played) == set(waves)

    # rise and fall differ by some 20% here, so a swapped edge misses as a factor of 2 would
    for edge in loads.EDGES:
        key = (edge, "C=0.44Cmax")
        spice = die.delay_and_slew(waves[key])
        assert played[key] == pytest.approx(spice, rel=0.05, abs=0)
    rising = die.delay_and_slew(waves[("rising", "C=0.44Cmax")])
    falling = die.delay_and_slew(waves[("falling", "C=0.44Cmax")])
    assert abs(rising[0] - falling[0]) > 0.1 * falling[0]

    # into the resistor a row is given either way, a figure or a measured miss
    for edge in loads.EDGES:
        result = played[(edge, "mid R=1Rf")]
        assert isinstance(result, ccs.CcsMiss) or np.all(np.isfinite(result))
