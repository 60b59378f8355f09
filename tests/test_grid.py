# ==============================================================================
# test_grid.py    refinement bounds, midpoints and committed grids
# ==============================================================================

import shutil

import numpy as np
import pytest

from synthetic import CASES, KIT_LIBERTY, conventions
from tandem_wave import kit
from tandem_wave.liberty import grid
from tandem_wave.liberty.grid import GridError

PS = 1e-12


# ------------------------------------------------------------------------------
# Miss bounds: 1.5% or 0.6 ps, whichever is larger
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_misses_relative_bound_governs_long_delays(sign):
    simulated = 100 * PS
    assert not grid.misses(simulated, simulated + sign * 1.49 * PS)
    assert grid.misses(simulated, simulated + sign * 1.51 * PS)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_misses_absolute_bound_governs_short_delays(sign):
    simulated = 20 * PS
    assert not grid.misses(simulated, simulated + sign * 0.59 * PS)
    assert grid.misses(simulated, simulated + sign * 0.61 * PS)


def test_misses_needs_both_bounds_exceeded():
    # past 0.6 ps but inside 1.5%, then past 1.5% but inside 0.6 ps
    assert not grid.misses(100 * PS, 101.0 * PS)
    assert not grid.misses(20 * PS, 20.5 * PS)


def test_misses_entry_by_entry():
    simulated = np.array([[100.0, 20.0], [100.0, 20.0]]) * PS
    interpolated = simulated + np.array([[1.51, 0.59], [1.49, -0.61]]) * PS
    assert grid.misses(simulated, interpolated).tolist() == [[True, False], [False, True]]


def test_midpoints():
    assert grid.midpoints([0.0186, 0.0966, 0.174]) == pytest.approx([0.0576, 0.1353])
    assert grid.midpoints([0.001, 0.3]) == pytest.approx([0.1505])


# ------------------------------------------------------------------------------
# Committed grid files
# ------------------------------------------------------------------------------

def committed(tmp_path, case):
    shutil.copy(CASES / f"{case}.json", tmp_path / "sg13g2_inv_1.json")
    return tmp_path


def test_read_grid_good_file(tmp_path):
    index_1, index_2 = grid.read_grid("sg13g2_inv_1", "tt", "A", committed(tmp_path, "grid_good"))
    assert index_1[0] == pytest.approx(0.0186) and index_1[-1] == pytest.approx(2.5074)
    assert index_2 == pytest.approx([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])


def test_read_grid_fifteen_points_pass(tmp_path):
    directory = committed(tmp_path, "grid_fifteen_points")
    index_1, _ = grid.read_grid("sg13g2_inv_1", "tt", "A", directory)
    assert len(index_1) == 15


def test_read_grid_absent_file_gives_none(tmp_path):
    assert grid.read_grid("sg13g2_inv_1", "tt", "A", tmp_path) is None


@pytest.mark.parametrize("case", ["grid_not_rising", "grid_repeated_point", "grid_one_point",
                                  "grid_sixteen_points"])
def test_read_grid_non_rising_or_oversized_raises(tmp_path, case):
    directory = committed(tmp_path, case)
    with pytest.raises(GridError, match="must rise, with 2 to 15 points") as raised:
        grid.read_grid("sg13g2_inv_1", "tt", "A", directory)
    assert "sg13g2_inv_1.json" in str(raised.value)


@pytest.mark.parametrize("case", ["grid_garbled", "grid_text_entry"])
def test_read_grid_garbled_file_raises(tmp_path, case):
    directory = committed(tmp_path, case)
    with pytest.raises(GridError, match="no readable grid for tt/A") as raised:
        grid.read_grid("sg13g2_inv_1", "tt", "A", directory)
    assert "sg13g2_inv_1.json" in str(raised.value)


def test_read_grid_missing_corner_raises(tmp_path):
    with pytest.raises(GridError, match="no readable grid for ss/A"):
        grid.read_grid("sg13g2_inv_1", "ss", "A", committed(tmp_path, "grid_good"))


# ------------------------------------------------------------------------------
# Kit grid
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_conventions():
    liberty = KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"
    header = kit.read_liberty_header(liberty, ["sg13g2_inv_1", "sg13g2_buf_8"])
    return {"corners": {"tt": {"header": header}}}


def test_kit_grid_of_buf_8_scales_loads_to_its_max_capacitance(kit_conventions):
    slews, loads = grid.kit_grid(kit_conventions, "tt", "sg13g2_buf_8")
    assert slews == pytest.approx([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074])
    assert loads == pytest.approx([0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4])


def test_kit_grid_of_inv_1_keeps_template_loads(kit_conventions):
    _, loads = grid.kit_grid(kit_conventions, "tt", "sg13g2_inv_1")
    assert loads == pytest.approx([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])


def test_kit_grid_without_max_capacitance_raises():
    data = conventions()
    del data["corners"]["tt"]["header"]["cells"]["sg13g2_inv_1"]["pins"]["Y"]["max_capacitance"]
    with pytest.raises(GridError, match="no max_capacitance for sg13g2_inv_1/Y"):
        grid.kit_grid(data, "tt", "sg13g2_inv_1")


# ------------------------------------------------------------------------------
# Axis choice and the point limit
# ------------------------------------------------------------------------------

def test_candidates_charge_the_axis_whose_edges_miss():
    centre = np.array([[2.0, 0.5]])
    along_slew = np.array([[3.0, 0.2, 0.1]])
    along_load = np.array([[0.4, 0.1], [0.3, 0.1]])
    slew_score, load_score = grid.candidates(centre, along_slew, along_load)
    assert slew_score.tolist() == [3.0]
    assert load_score.tolist() == [0.0, 0.0]


def test_candidates_twist_goes_to_the_closer_axis_in_both_orders():
    centre = np.array([[1.4]])
    slew_score, load_score = grid.candidates(centre, np.array([[0.9, 0.2]]),
                                             np.array([[0.3], [0.1]]))
    assert (slew_score[0], load_score[0]) == (0.9, 0.0)
    slew_score, load_score = grid.candidates(centre, np.array([[0.3, 0.1]]),
                                             np.array([[0.9], [0.2]]))
    assert (slew_score[0], load_score[0]) == (0.0, 0.9)


def test_candidates_twist_moves_off_a_full_axis():
    centre = np.array([[1.4]])
    slew_score, load_score = grid.candidates(centre, np.array([[0.9, 0.2]]),
                                             np.array([[0.3], [0.1]]), slew_full=True)
    assert (slew_score[0], load_score[0]) == (0.0, 0.3)


def test_candidates_both_axes_when_both_edges_miss():
    centre = np.array([[3.0]])
    slew_score, load_score = grid.candidates(centre, np.array([[1.2, 0.2]]),
                                             np.array([[1.1], [0.1]]))
    assert (slew_score[0], load_score[0]) == (1.2, 1.1)


@pytest.mark.parametrize("edges", [(1.3, 2.4), (2.4, 1.3)])
def test_an_interval_claims_the_largest_edge_miss_of_its_centres_in_both_orders(edges):
    # two missing centres of one slew row, each charged to the slew axis by its own
    # slew edges; the row claims the larger of the two edge misses, not a centre's miss
    centre = np.array([[5.0, 3.0]])
    along_slew = np.array([[edges[0], 0.2, edges[1]]])
    along_load = np.array([[0.1, 0.1], [0.1, 0.1]])
    slew_score, load_score = grid.candidates(centre, along_slew, along_load)
    assert slew_score.tolist() == [2.4]
    assert load_score.tolist() == [0.0, 0.0]


def test_a_centre_whose_edges_show_no_error_claims_with_its_own_miss():
    centre = np.array([[1.4]])
    slew_score, load_score = grid.candidates(centre, np.array([[0.0, 0.0]]),
                                             np.array([[0.0], [0.0]]))
    assert (slew_score[0], load_score[0]) == (1.4, 0.0)


def test_add_midpoints_takes_worst_first_up_to_the_limit():
    index = [0.0, 1.0, 2.0, 3.0]
    assert grid.add_midpoints(index, [1.2, 0.0, 3.0], limit=5) == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert grid.add_midpoints(index, [3.0, 0.0, 1.2], limit=5) == [0.0, 0.5, 1.0, 2.0, 3.0]
    assert grid.add_midpoints(index, [3.0, 0.0, 1.2], limit=6) == [0.0, 0.5, 1.0, 2.0, 2.5, 3.0]
    assert grid.add_midpoints(index, [3.0, 2.0, 1.2], limit=4) == index


# ------------------------------------------------------------------------------
# Playback at the probe points
# ------------------------------------------------------------------------------

class SerialPool:
    def __init__(self, folder):
        self.folder = folder

    def map(self, function, tasks):
        return [function(task, self.folder) for task in tasks]


def probe_results(delay_ps, slew_ps):
    edge = {"delay": [[delay_ps * 1e-12]], "slew": [[slew_ps * 1e-12]]}
    return {"slews": [30e-12], "loads": [10e-15], "states": [{"rise": edge, "fall": edge}]}


def played_ratio(tmp_path, monkeypatch, delay_ps, slew_ps, probe_delay, probe_slew):
    monkeypatch.setattr(grid.ccs, "stored_vectors", lambda base, state, edge: None)
    monkeypatch.setattr(grid.ccs, "prepare", lambda *args, **kw: None)

    def measure(prepared, vectors, slew, load, corner, rising, folder, spiceinit, name):
        if delay_ps is None:
            raise grid.ccs.CcsMiss("never crosses")
        return delay_ps * 1e-12, slew_ps * 1e-12

    monkeypatch.setattr(grid.ccs, "measure_prepared", measure)
    conventions = {"corners": {"tt": {"vdd": 1.2, "header": {}}},
                   "paths": {"spiceinit": "unused"}}
    base = {"states": [{}]}
    return grid.playback_compare(SerialPool(tmp_path), conventions, "tt", base,
                                 probe_results(probe_delay, probe_slew), "probe")


@pytest.mark.parametrize("played, ratio_above_one", [(101.51, True), (101.49, False),
                                                     (98.49, True), (98.51, False)])
def test_playback_miss_just_past_one_and_a_half_percent(tmp_path, monkeypatch, played,
                                                        ratio_above_one):
    ratio = played_ratio(tmp_path, monkeypatch, played, 200.0, 100.0, 200.0)
    assert (ratio[0, 0] > 1) == ratio_above_one


@pytest.mark.parametrize("played, ratio_above_one", [(20.61, True), (20.59, False),
                                                     (19.39, True), (19.41, False)])
def test_playback_miss_just_past_0_6_ps(tmp_path, monkeypatch, played, ratio_above_one):
    # 1.5% of a 20 ps slew is 0.3 ps, so 0.6 ps is the bound
    ratio = played_ratio(tmp_path, monkeypatch, 100.0, played, 100.0, 20.0)
    assert (ratio[0, 0] > 1) == ratio_above_one


def test_playback_that_never_crosses_misses_without_bound(tmp_path, monkeypatch):
    ratio = played_ratio(tmp_path, monkeypatch, None, None, 100.0, 20.0)
    assert np.isinf(ratio[0, 0])


def test_a_surface_that_cannot_be_built_misses_without_bound(tmp_path, monkeypatch):
    def prepare(*args, **kw):
        raise grid.ccs.CcsMiss("never agree on one static I-V curve")

    ratio = played_ratio(tmp_path, monkeypatch, 100.0, 20.0, 100.0, 20.0)
    assert np.isfinite(ratio[0, 0])
    monkeypatch.setattr(grid.ccs, "prepare", prepare)
    conventions = {"corners": {"tt": {"vdd": 1.2, "header": {}}},
                   "paths": {"spiceinit": "unused"}}
    ratio = grid.playback_compare(SerialPool(tmp_path), conventions, "tt", {"states": [{}]},
                                  probe_results(100.0, 20.0), "probe")
    assert np.isinf(ratio[0, 0])


# ------------------------------------------------------------------------------
# Points kept from round to round
# ------------------------------------------------------------------------------

def test_a_cached_point_is_not_run_again(monkeypatch, kit_conventions):
    from tandem_wave.liberty import arcs
    runs = []

    def measure_points(pool, conventions, corner_name, cell, pin, points, task, with_ccs=True):
        runs.append([(p.slew, p.load) for p in points])
        return [{"delay": p.slew + p.load * 1e3, "slew": p.slew, "energy": 0.0,
                 "reference_time": 0.0, "receiver": [0.0, 0.0], "pin_capacitance": 0.0,
                 "ccs_time": [], "ccs_current": [], "ccs_charge_error": 0.0,
                 "ccs_charge": 0.0, "ccs_charge_to_end": 0.0} for p in points]

    monkeypatch.setattr(arcs, "measure_points", measure_points)
    cache = {}
    first = arcs.characterise_pin(None, kit_conventions, "tt", "sg13g2_inv_1", "A",
                                  [1e-11, 3e-11], [1e-15, 5e-15], cache=cache)
    second = arcs.characterise_pin(None, kit_conventions, "tt", "sg13g2_inv_1", "A",
                                   [1e-11, 2e-11, 3e-11], [1e-15, 5e-15], cache=cache)
    assert len(runs[0]) == 2 * 4 and len(runs[1]) == 2 * 2
    assert {load for _, load in runs[1]} == {1e-15, 5e-15}
    assert {slew for slew, _ in runs[1]} == {2e-11}
    for edge in ("rise", "fall"):
        assert second["states"][0][edge]["delay"][0] == first["states"][0][edge]["delay"][0]
        assert second["states"][0][edge]["delay"][2] == first["states"][0][edge]["delay"][1]
        assert second["states"][0][edge]["delay"][1][1] == pytest.approx(2e-11 + 5e-12)


def test_a_point_measured_without_vectors_is_run_again_for_them(monkeypatch, kit_conventions):
    from tandem_wave.liberty import arcs
    runs = []

    def measure_points(pool, conventions, corner_name, cell, pin, points, task, with_ccs=True):
        runs.append(with_ccs)
        return [{"delay": 1e-11, "slew": 1e-11, "energy": 0.0, "reference_time": 0.0,
                 "receiver": [0.0, 0.0], "pin_capacitance": 0.0, "ccs_time": [],
                 "ccs_current": [], "ccs_charge_error": 0.0, "ccs_charge": 0.0,
                 "ccs_charge_to_end": 0.0} for p in points]

    monkeypatch.setattr(arcs, "measure_points", measure_points)
    cache = {}
    arcs.characterise_pin(None, kit_conventions, "tt", "sg13g2_inv_1", "A", [1e-11, 3e-11],
                          [1e-15, 5e-15], with_ccs=False, cache=cache)
    arcs.characterise_pin(None, kit_conventions, "tt", "sg13g2_inv_1", "A", [1e-11, 3e-11],
                          [1e-15, 5e-15], with_ccs=True, cache=cache)
    assert runs == [False, True]


# ------------------------------------------------------------------------------
# The refinement loop on exact tables, with the playback standing in
# ------------------------------------------------------------------------------

def plane_tables(slews, loads):
    """Delay and slew planes in slew and load: bilinear interpolation is exact on them."""
    delay = [[100e-12 + 0.5 * s + 1e3 * c for c in loads] for s in slews]
    slew = [[50e-12 + 0.3 * s + 2e3 * c for c in loads] for s in slews]
    edge = {"delay": delay, "slew": slew}
    return {"slews": list(slews), "loads": list(loads), "states": [{"rise": edge, "fall": edge}]}


def refine_with_playback(monkeypatch, kit_conventions, missing):
    """refine_pin of sg13g2_inv_1 at tt where the playback misses every probe that missing
    (probe slew, probe load, base slews, base loads) marks."""
    monkeypatch.setattr(grid, "characterise_pin",
                        lambda pool, conventions, corner, cell, pin, slews, loads, **kw:
                        plane_tables(slews, loads))

    def playback(pool, conventions, corner, base, probe, task):
        return np.array([[2.0 if missing(s, c, base["slews"], base["loads"]) else 0.1
                          for c in probe["loads"]] for s in probe["slews"]])

    monkeypatch.setattr(grid, "playback_compare", playback)
    return grid.refine_pin(None, kit_conventions, "tt", "sg13g2_inv_1", "A", log=lambda t: None)


def wide_interval(value, index, low, high):
    """value lies between low and high, in an interval of index wider than half of it."""
    k = int(np.searchsorted(index, value)) - 1
    return low < value < high and index[k + 1] - index[k] > (high - low) / 2 * 1.0001


def test_a_playback_miss_between_two_slews_splits_the_slew_axis(monkeypatch, kit_conventions):
    slews, loads = grid.kit_grid(kit_conventions, "tt", "sg13g2_inv_1")
    low, high = slews[4] * 1e-9, slews[5] * 1e-9
    index_1, index_2, report = refine_with_playback(
        monkeypatch, kit_conventions,
        lambda s, c, base_s, base_c: s not in base_s and wide_interval(s, base_s, low, high))
    assert index_1 == pytest.approx(sorted(slews + [(slews[4] + slews[5]) / 2]))
    assert index_2 == pytest.approx(loads)
    assert report["converged"] and report["rounds"] == 1


def test_a_playback_miss_between_two_loads_splits_the_load_axis(monkeypatch, kit_conventions):
    slews, loads = grid.kit_grid(kit_conventions, "tt", "sg13g2_inv_1")
    low, high = loads[1] * 1e-12, loads[2] * 1e-12
    index_1, index_2, report = refine_with_playback(
        monkeypatch, kit_conventions,
        lambda s, c, base_s, base_c: c not in base_c and wide_interval(c, base_c, low, high))
    assert index_1 == pytest.approx(slews)
    assert index_2 == pytest.approx(sorted(loads + [(loads[1] + loads[2]) / 2]))
    assert report["converged"] and report["rounds"] == 1


def test_candidates_in_the_last_round_split_both_axes_with_room():
    centre = np.array([[1.4]])
    for along_slew, along_load in ((np.array([[0.9, 0.2]]), np.array([[0.3], [0.1]])),
                                   (np.array([[0.3, 0.1]]), np.array([[0.9], [0.2]]))):
        slew_score, load_score = grid.candidates(centre, along_slew, along_load, last=True)
        assert (slew_score[0], load_score[0]) == (along_slew.max(), along_load.max())
    slew_score, load_score = grid.candidates(centre, np.array([[0.9, 0.2]]),
                                             np.array([[0.3], [0.1]]), load_full=True, last=True)
    assert (slew_score[0], load_score[0]) == (0.9, 0.0)
    slew_score, load_score = grid.candidates(np.array([[0.99]]), np.array([[0.9, 0.2]]),
                                             np.array([[0.3], [0.1]]), last=True)
    assert (slew_score[0], load_score[0]) == (0.0, 0.0)


def test_the_last_round_splits_both_intervals_of_a_missing_centre(monkeypatch, kit_conventions):
    monkeypatch.setattr(grid, "MAX_ROUNDS", 1)
    slews, loads = grid.kit_grid(kit_conventions, "tt", "sg13g2_inv_1")
    low, high = slews[4] * 1e-9, slews[5] * 1e-9
    index_1, index_2, report = refine_with_playback(
        monkeypatch, kit_conventions,
        lambda s, c, base_s, base_c: s not in base_s and wide_interval(s, base_s, low, high))
    assert index_1 == pytest.approx(sorted(slews + [(slews[4] + slews[5]) / 2]))
    assert index_2 == pytest.approx(sorted(loads + grid.midpoints(loads)))
    assert report["converged"] and report["rounds"] == 1


def test_no_rounds_measures_the_kit_grid_and_keeps_it(monkeypatch, kit_conventions):
    slews, loads = grid.kit_grid(kit_conventions, "tt", "sg13g2_inv_1")
    low, high = slews[4] * 1e-9, slews[5] * 1e-9
    monkeypatch.setattr(grid, "characterise_pin",
                        lambda pool, conventions, corner, cell, pin, s, c, **kw:
                        plane_tables(s, c))
    monkeypatch.setattr(grid, "playback_compare",
                        lambda pool, conventions, corner, base, probe, task: np.array(
                            [[2.0 if s not in base["slews"] and wide_interval(
                                s, base["slews"], low, high) else 0.1
                              for c in probe["loads"]] for s in probe["slews"]]))
    index_1, index_2, report = grid.refine_pin(None, kit_conventions, "tt", "sg13g2_inv_1",
                                               "A", log=lambda t: None, rounds=0)
    assert (index_1, index_2) == (slews, loads)
    assert report["rounds"] == 0 and not report["converged"]
    assert report["worst_centre_ratio"] == 2.0 and report["misses"] == len(loads) - 1


@pytest.mark.parametrize("rounds", [-1, 5])
def test_rounds_outside_zero_to_four_are_refused(rounds, kit_conventions):
    with pytest.raises(grid.GridError, match=f"0 to 4 rounds, not {rounds}"):
        grid.refine_pin(None, kit_conventions, "tt", "sg13g2_inv_1", "A", rounds=rounds)
