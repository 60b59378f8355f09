# ==============================================================================
# test_ccomp_sweep.py    scaled C_comp, load time constants, held span
# ==============================================================================

import math

import numpy as np
import pytest
from PIL import Image

from synthetic import REPOSITORY
from tandem_wave.ibis import ibs, points, solve
from tandem_wave.playback import die
from tandem_wave.study import ccomp_sweep as sweep
from tandem_wave.study import loads
from tandem_wave.study.ccomp_sweep import Span, SweepError

SAMPLE    = REPOSITORY / "ibis" / "samples" / "sg13g2_inv_1.ibs"
R_FIXTURE = 2730.0
C_MAX     = 300e-15
C_COMP    = 2e-15


@pytest.fixture(scope="module")
def sample_model():
    return ibs.read(SAMPLE).model


# ------------------------------------------------------------------------------
# Scaled model
# ------------------------------------------------------------------------------

def test_scaled_model_multiplies_every_column_and_keeps_the_original(sample_model):
    scaled = sweep.scaled_model(sample_model, 1.25)
    for column in sample_model.columns:
        assert scaled.c_comp[column] == pytest.approx(1.25 * sample_model.c_comp[column],
                                                      rel=1e-12, abs=0)
    assert scaled.c_comp is not sample_model.c_comp
    assert scaled.pulldown is sample_model.pulldown
    assert sweep.scaled_model(sample_model, 0.8).c_comp["typ"] < sample_model.c_comp["typ"]


@pytest.mark.parametrize("scale", [0, 0.0, -0.5, -2, math.nan, math.inf, "2", None, True])
def test_a_scale_that_is_not_positive_and_finite_is_refused(sample_model, scale):
    with pytest.raises(SweepError, match="not a positive finite number"):
        sweep.scaled_model(sample_model, scale)


def test_a_small_positive_scale_is_taken(sample_model):
    assert sweep.check_scale(1e-9) == 1e-9


# ------------------------------------------------------------------------------
# Each scaled model on its own fixture
# ------------------------------------------------------------------------------

REPLAY_SHARE = 0.01        # of the fixture waveform's swing


def departure(conventions, model, coefficients, fixture, folder):
    """Largest distance of the played pin from the fixture waveform, over its swing."""
    point = points.get_point(conventions, "tt_25C")
    wave = solve.edge_waveforms(model, "typ", coefficients.edge)[fixture]
    load = {"fixture": sweep.FixtureLoad("fixture", fixture, 0.0, wave.r_fixture)
            .lines(model.voltage_range["typ"])}
    played = die.play(point, model, "typ", coefficients.edge, coefficients.time,
                      coefficients.a, coefficients.b, load, folder,
                      conventions["paths"]["spiceinit"], "own_fixture")["fixture"]
    voltage = wave.voltage["typ"]
    again = np.interp(wave.time, played["time"], played["voltage"])
    return np.max(np.abs(again - voltage)) / abs(voltage[-1] - voltage[0])


@pytest.mark.parametrize("scale", sweep.SCALES)
@pytest.mark.parametrize("method", sweep.METHODS)
def test_each_scaled_model_replays_its_own_fixture(conventions, sample_model, tmp_path,
                                                   scale, method):
    model = sweep.scaled_model(sample_model, scale)
    coefficients = sweep.solve_method(model, "typ", method, "falling")
    assert departure(conventions, model, coefficients, "vdd", tmp_path) <= REPLAY_SHARE


def test_c_comp_scaled_in_playback_alone_leaves_the_fixture(conventions, sample_model,
                                                            tmp_path):
    coefficients = sweep.solve_method(sample_model, "typ", "single_waveform", "falling")
    played = sweep.scaled_model(sample_model, 2.0)
    assert departure(conventions, played, coefficients, "vdd", tmp_path) > REPLAY_SHARE


def test_unknown_method_is_refused(sample_model):
    with pytest.raises(SweepError, match="neither single_waveform nor dual_waveform"):
        sweep.solve_method(sample_model, "typ", "ramp", "rising")


# ------------------------------------------------------------------------------
# Time constants
# ------------------------------------------------------------------------------

def ratios():
    found = sweep.ordered_loads(sweep.sweep_loads(R_FIXTURE, C_MAX), R_FIXTURE, C_COMP)
    return {load.label: ratio for ratio, load in found}, [load.label for _, load in found]


def test_the_fixture_itself_has_a_ratio_of_one():
    found, _ = ratios()
    assert found["fix gnd C=0Cmax"] == 1.0
    assert found["fix vdd C=0Cmax"] == 1.0
    assert found["mid R=1Rf"] == 1.0


def test_ratios_by_hand():
    found, _ = ratios()
    assert found["fix vdd C=0.01Cmax"] == pytest.approx(2.5, rel=1e-12)
    assert found["C=0.09Cmax"] == pytest.approx(14.5, rel=1e-12)
    assert found["pi R=0.3Rf"] == pytest.approx(29.5, rel=1e-12)
    assert found["pi R=3Rf"] == pytest.approx(151.0, rel=1e-12)
    assert found["mid R=0.5Rf"] == pytest.approx(0.5, rel=1e-12)


def test_loads_ordered_by_ratio():
    _, order = ratios()
    assert len(order) == 19
    chosen = ["mid R=0.5Rf", "mid R=2Rf", "fix gnd C=0.01Cmax", "C=0.09Cmax",
              "fix gnd C=0.1Cmax", "pi R=0.3Rf", "fix gnd C=0.3Cmax", "pi R=1Rf",
              "C=0.44Cmax", "pi R=3Rf"]
    assert sorted(chosen, key=order.index) == chosen
    assert order[0] == "mid R=0.5Rf" and order[-1] == "pi R=3Rf"


def test_fixture_load_lines():
    lighter, heavier = sweep.fixture_loads(R_FIXTURE, C_MAX)[5:7]
    assert lighter.lines(1.2) == ["RFIX pin_dut fix 2730", "VFIX fix 0 1.2"]
    assert heavier.lines(1.2) == ["RFIX pin_dut fix 2730", "VFIX fix 0 1.2",
                                  "CFIX pin_dut 0 3e-15"]


def test_bad_sizes_and_kinds_fail():
    with pytest.raises(SweepError, match="positive"):
        sweep.fixture_loads(0.0, C_MAX)
    with pytest.raises(SweepError, match="positive"):
        sweep.constant_ratio(loads.study_loads(R_FIXTURE, C_MAX)[0], R_FIXTURE, 0.0)
    with pytest.raises(SweepError, match="none of"):
        sweep.constant_ratio(loads.Load("odd", "inductor", 1.0), R_FIXTURE, C_COMP)


# ------------------------------------------------------------------------------
# Held span
# ------------------------------------------------------------------------------

CURVE = [(0.3, -1.001), (0.5, 0.4), (1.0, -0.9), (2.0, 1.0), (2.0, -0.2), (5.0, 1.001),
         (10.0, 0.3)]


@pytest.mark.parametrize("order", [1, -1])
def test_span_stops_just_past_one_point_at_each_end(order):
    assert sweep.held_span([0.0, 0.2], CURVE[::order]) == Span(0.5, 2.0, 0.3, 5.0)


@pytest.mark.parametrize("pair", [(0.5, 1.2), (1.2, 0.5)])
def test_one_load_past_the_limit_fails_its_ratio_in_both_orders(pair):
    curve = [(0.5, 0.1), (2.0, pair[0]), (2.0, pair[1]), (4.0, 0.1)]
    assert sweep.held_span([0.0], curve) == Span(0.5, 1.0, None, 2.0)


def test_span_reaching_the_last_loads_has_no_failing_ratio():
    assert sweep.held_span([0.0], [(0.5, 0.9), (3.0, -0.9)]) == Span(0.5, 3.0, None, None)


def test_another_load_at_the_fixture_ratio_that_fails_stops_both_sides():
    curve = [(0.5, 0.0), (1.0, 0.0), (1.0, 1.5), (2.0, 0.0)]
    assert sweep.held_span([0.0], curve) == Span(1.0, 1.0, 1.0, 1.0)


def test_a_miss_fails_its_ratio():
    assert sweep.held_span([0.0], [(0.5, 0.0), (2.0, None), (4.0, 0.0)]) == \
        Span(0.5, 1.0, None, 2.0)


@pytest.mark.parametrize("fixture", [[1.2], [0.0, None], [0.0, math.nan]])
def test_a_fixture_that_fails_has_no_span(fixture):
    assert sweep.held_span(fixture, [(2.0, 0.0)]) == Span(None, None, None, None)


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf, "2", None])
def test_a_garbled_ratio_fails(ratio):
    with pytest.raises(SweepError, match="not a positive finite number"):
        sweep.held_span([0.0], [(2.0, 0.0), (ratio, 0.0)])


def test_no_fixture_case_fails():
    with pytest.raises(SweepError, match="no case of the fixture"):
        sweep.held_span([], [(2.0, 0.0)])


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def case():
    return {"cell": "nokit_inv", "column": "typ", "point": {"name": "tt_25C"}}


def test_row_errors_and_shift_from_the_unscaled_model():
    load = sweep.FixtureLoad("fix gnd C=0Cmax", "gnd", 0.0, R_FIXTURE)
    row = sweep.row_of(case(), 2.0, "single_waveform", 1.0, load, "rising",
                       (50e-12, 40e-12), (51e-12, 39e-12), (50.5e-12, 40e-12))
    assert row["result"] == sweep.MEASURED and row["own_fixture"] == "yes"
    assert row["delay_error_pct"] == pytest.approx(2.0)
    assert row["delay_shift_points"] == pytest.approx(1.0)
    assert row["slew_shift_points"] == pytest.approx(-2.5)
    assert sweep.deviation(row) == pytest.approx(2.5)


def test_a_miss_is_a_row_without_figures_and_fails_its_span():
    load = loads.study_loads(R_FIXTURE, C_MAX)[0]
    missed = sweep.row_of(case(), 0.5, "dual_waveform", 14.5, load, "falling",
                          (50e-12, 40e-12), "miss: no convergence", (50e-12, 40e-12))
    assert missed["result"] == "miss: no convergence" and missed["delay_model_ps"] == ""
    assert sweep.deviation(missed) is None

    # the scaled model measured, the unscaled one missed: no shift to judge
    alone = sweep.row_of(case(), 0.5, "dual_waveform", 14.5, load, "falling",
                         (50e-12, 40e-12), (50e-12, 40e-12), "miss: no crossing")
    assert alone["delay_error_pct"] == 0.0 and alone["delay_shift_points"] == ""
    assert sweep.deviation(alone) is None


@pytest.mark.parametrize("crossing", [True, False])
def test_a_transistor_run_without_a_crossing_stops_the_sweep(monkeypatch, crossing):
    load = loads.Load("C=0.44Cmax", "capacitance", 0.44, c1=10e-15)
    time = np.linspace(0.0, 1e-9, 101)
    moving = {"time": time, "voltage": 1.2 * time / 1e-9, "initial": 0.0, "final": 1.2}
    stuck = dict(moving, voltage=np.zeros(time.size))
    waves = {("rising", load.label): moving, ("falling", load.label): stuck}
    if crossing:
        waves[("falling", load.label)] = dict(moving, initial=1.2, final=0.0,
                                              voltage=1.2 - moving["voltage"])
    monkeypatch.setattr(sweep.study_loads, "direct_runs", lambda *args: waves)
    if crossing:
        found = sweep.run_direct({}, case(), load, None)
        assert found["rising"] == pytest.approx((0.5e-9, 0.6e-9))
        return
    with pytest.raises(sweep.SweepError, match="into C=0.44Cmax, falling: the transistor run"):
        sweep.run_direct({}, case(), load, None)


def test_partial_swing_leaves_the_delay_out():
    load = sweep.FixtureLoad("fix vdd C=0Cmax", "vdd", 0.0, R_FIXTURE)
    row = sweep.row_of(case(), 2.0, "dual_waveform", 1.0, load, "rising",
                       (-2e-12, 40e-12), (-1e-12, 40.2e-12), (-2e-12, 40e-12))
    assert row["swing"] == "partial" and row["own_fixture"] == "yes"
    assert sweep.deviation(row) == pytest.approx(0.5)
    falling = sweep.row_of(case(), 2.0, "single_waveform", 1.0, load, "falling",
                           (20e-12, 40e-12), (20e-12, 40e-12), (20e-12, 40e-12))
    assert falling["swing"] == "full" and falling["own_fixture"] == "yes"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--jobs", "0"], "--jobs takes a positive integer"),
    (["--cells", "nokit_inv"], "unknown cell 'nokit_inv'"),
    ([], "ibis not found"),
])
def test_bad_arguments_fail_before_a_run(tmp_path, capsys, arguments, message):
    assert sweep.main(arguments + ["--build", str(tmp_path / "nokit")]) == 1
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "nokit").exists()


def test_a_point_without_its_own_file_fails(tmp_path, capsys):
    (tmp_path / "ibis").mkdir()
    assert sweep.main(["--build", str(tmp_path), "--cells", "sg13g2_inv_1"]) == 1
    assert "has no IBIS file of its own for sg13g2_inv_1" in capsys.readouterr().err


def summary_rows(first, second):
    fixture = sweep.FixtureLoad("fix vdd C=0Cmax", "vdd", 0.0, R_FIXTURE)
    light, heavy = loads.study_loads(R_FIXTURE, C_MAX)[0:2]
    spice = (100e-12, 50e-12)
    played = [(fixture, 1.0, (100e-12, 50e-12)), (light, 14.5, (100e-12 + first, 50e-12)),
              (heavy, 67.0, (100e-12 + second, 50e-12))]
    return [sweep.row_of(case(), 2.0, "single_waveform", ratio, load, "falling", spice,
                         model, spice) for load, ratio, model in played]


@pytest.mark.parametrize("first, second, low, high, worst", [
    (0.5e-12, 3e-12, 1.0, 14.5, "C=0.44Cmax falling"),
    (3e-12, 0.5e-12, 1.0, 1.0, "C=0.09Cmax falling"),
])
def test_summary_takes_the_span_and_the_larger_shift_in_both_orders(first, second, low,
                                                                    high, worst):
    entry, = sweep.summarise(summary_rows(first, second))
    assert (entry["range_low"], entry["range_high"]) == (low, high)
    assert entry["worst_shift_points"] == pytest.approx(3.0)
    assert entry["worst_shift_case"] == worst
    assert entry["misses"] == 0


def test_plot_of_a_method_is_written(tmp_path):
    rows = summary_rows(0.5e-12, 3e-12)
    path = sweep.plot_method(rows, "single_waveform", tmp_path / "plots" / "single.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with Image.open(path) as image:
        assert "played back in ngspice, not in a board simulator" in image.text["Title"]
