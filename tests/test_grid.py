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
    assert slew_score.tolist() == [2.0]
    assert load_score.tolist() == [0.0, 0.0]


def test_candidates_twist_goes_to_the_closer_axis_in_both_orders():
    centre = np.array([[1.4]])
    slew_score, load_score = grid.candidates(centre, np.array([[0.9, 0.2]]),
                                             np.array([[0.3], [0.1]]))
    assert (slew_score[0], load_score[0]) == (1.4, 0.0)
    slew_score, load_score = grid.candidates(centre, np.array([[0.3, 0.1]]),
                                             np.array([[0.9], [0.2]]))
    assert (slew_score[0], load_score[0]) == (0.0, 1.4)


def test_candidates_twist_moves_off_a_full_axis():
    centre = np.array([[1.4]])
    slew_score, load_score = grid.candidates(centre, np.array([[0.9, 0.2]]),
                                             np.array([[0.3], [0.1]]), slew_full=True)
    assert (slew_score[0], load_score[0]) == (0.0, 1.4)


def test_candidates_both_axes_when_both_edges_miss():
    centre = np.array([[3.0]])
    slew_score, load_score = grid.candidates(centre, np.array([[1.2, 0.2]]),
                                             np.array([[1.1], [0.1]]))
    assert (slew_score[0], load_score[0]) == (3.0, 3.0)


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
