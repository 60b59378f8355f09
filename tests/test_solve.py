# ==============================================================================
# test_solve.py    switching coefficients from IBIS fixture waveforms
# ==============================================================================

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from synthetic import CASES, REPOSITORY
from tandem_wave.ibis import ibs, solve
from tandem_wave.ibis.ibs import Model, Waveform
from tandem_wave.ibis.solve import COND_LIMIT, SOLVE_STEP, Coefficients, SolveError

PS = 1e-12
VDD = 1.2
C_COMP = 2e-15
R_FIXTURE = 2000.0
R_LOW = 1000.0
R_HIGH = 1500.0
TOLERANCE = 1e-3
SAMPLE = 0.05 * PS
SAMPLES = REPOSITORY / "ibis" / "samples"


# ------------------------------------------------------------------------------
# Synthetic driver
# ------------------------------------------------------------------------------

def i_low(volts):
    return volts / R_LOW


def i_high(table_volts):
    return -table_volts / R_HIGH


def step(time, centre, width):
    return 0.5 * (1 + np.tanh((time - centre) / width))


def model(waveforms, model_type="Output", voltage=None, pulldown=None, pullup=None):
    voltage = np.linspace(-VDD, 2 * VDD, 37) if voltage is None else voltage
    pulldown = i_low(voltage) if pulldown is None else pulldown
    pullup = i_high(voltage) if pullup is None else pullup
    clamps = None, None
    if model_type == "3-state":
        clamps = {"typ": 2e-5 * voltage + 1e-6}, {"typ": -3e-5 * voltage + 2e-6}
    return Model(name="synthetic", model_type=model_type, columns=("typ",),
                 c_comp={"typ": C_COMP}, voltage_range={"typ": VDD},
                 temperature_range={"typ": 25.0}, voltage=voltage,
                 pulldown={"typ": pulldown}, pullup={"typ": pullup},
                 gnd_clamp=clamps[0], power_clamp=clamps[1],
                 ramp={edge: {"typ": (0.7, 30 * PS)} for edge in ("rising", "falling")},
                 r_load=R_FIXTURE, rref=R_FIXTURE, waveforms=waveforms)


def waveform(edge, fixture, time, volts):
    v_fixture = 0.0 if fixture == "gnd" else VDD
    return Waveform(edge, R_FIXTURE, {"typ": v_fixture}, np.asarray(time, float),
                    {"typ": np.asarray(volts, float)})


def drive(edge, fixture, coefficients, start, end):
    """Pin voltage into the fixture, integrated from the quasi-static state at start."""
    v_fixture = 0.0 if fixture == "gnd" else VDD

    def stage(t, volts):
        a, b = coefficients(t)
        return a * i_low(volts) + b * i_high(VDD - volts)

    def slope(t, volts):
        return ((v_fixture - volts) / R_FIXTURE - stage(t, volts)) / C_COMP

    a, b = coefficients(start)
    settled = (v_fixture / R_FIXTURE + b * VDD / R_HIGH) / (1 / R_FIXTURE + a / R_LOW + b / R_HIGH)
    time = np.arange(round((end - start) / SAMPLE) + 1) * SAMPLE + start
    result = solve_ivp(slope, (start, time[-1]), [settled], method="Radau", t_eval=time,
                       rtol=1e-10, atol=1e-13, max_step=0.2 * PS)
    assert result.success
    return waveform(edge, fixture, time, result.y[0])


def single_coefficients(edge):
    if edge == "rising":
        return lambda t: (1 - step(t, 0.0, 12 * PS), step(t, 0.0, 12 * PS))
    return lambda t: (step(t, 0.0, 12 * PS), 1 - step(t, 0.0, 12 * PS))


def dual_coefficients(edge):
    # a and b move at different times and rates, so their sum dips below one
    if edge == "rising":
        return lambda t: (1 - step(t, 5 * PS, 10 * PS), step(t, 15 * PS, 25 * PS))
    return lambda t: (step(t, 15 * PS, 25 * PS), 1 - step(t, 5 * PS, 10 * PS))


def fixture_pair(edge, coefficients):
    # the two fixtures get their own time columns, so both are placed on the grid
    return [drive(edge, "gnd", coefficients, -150 * PS, 250 * PS),
            drive(edge, "vdd", coefficients, -140 * PS, 240 * PS)]


@pytest.fixture(scope="module")
def single_driver():
    return model([item for edge in ("rising", "falling")
                  for item in fixture_pair(edge, single_coefficients(edge))])


@pytest.fixture(scope="module")
def dual_driver():
    return model([item for edge in ("rising", "falling")
                  for item in fixture_pair(edge, dual_coefficients(edge))])


def worst_error(result, coefficients):
    a, b = coefficients(result.time)
    return max(np.abs(result.a - a).max(), np.abs(result.b - b).max())


# ------------------------------------------------------------------------------
# Recovery of known coefficients
# ------------------------------------------------------------------------------

# Every grid point is checked, the ends included, because the fixture
# waveforms start and end settled.

@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("fixture", ["gnd", "vdd"])
def test_single_method_recovers_its_coefficients(single_driver, edge, fixture):
    result = solve.solve_single(single_driver, "typ", edge, fixture)
    assert (result.method, result.edge, result.fixture, result.held) == \
        ("single", edge, fixture, 0)
    assert np.allclose(np.diff(result.time), SOLVE_STEP, rtol=1e-6, atol=0)
    assert worst_error(result, single_coefficients(edge)) < TOLERANCE


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_dual_method_recovers_independent_coefficients(dual_driver, edge):
    result = solve.solve_dual(dual_driver, "typ", edge)
    assert (result.method, result.edge, result.fixture, result.held) == \
        ("dual", edge, "both", 0)
    assert result.time[0] == -150 * PS and result.time[-1] == pytest.approx(250 * PS, abs=1e-18)
    assert np.min(result.a + result.b) < 0.8
    assert worst_error(result, dual_coefficients(edge)) < TOLERANCE


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_single_method_misses_independent_coefficients(dual_driver, edge):
    # one waveform cannot tell a + b below one from a slower edge
    result = solve.solve_single(dual_driver, "typ", edge)
    assert worst_error(result, dual_coefficients(edge)) > 0.05


def test_default_fixture_opposes_the_transition(single_driver):
    assert solve.opposing_fixture("rising") == "gnd"
    assert solve.opposing_fixture("falling") == "vdd"
    assert solve.solve_single(single_driver, "typ", "rising").fixture == "gnd"
    assert solve.solve_single(single_driver, "typ", "falling").fixture == "vdd"
    with pytest.raises(SolveError, match="neither rising nor falling"):
        solve.opposing_fixture("rise")
    with pytest.raises(SolveError, match="neither gnd nor vdd"):
        solve.solve_single(single_driver, "typ", "rising", "both")


def test_solve_all_gives_every_method_for_each_edge(single_driver):
    keys = [(item.method, item.edge, item.fixture)
            for item in solve.solve_all(single_driver, "typ")]
    assert keys == [("single", "rising", "gnd"), ("single", "rising", "vdd"),
                    ("dual", "rising", "both"), ("single", "falling", "vdd"),
                    ("single", "falling", "gnd"), ("dual", "falling", "both")]


def test_c_comp_current_is_taken_out():
    # 0.6 V over 60 ps into 2 fF draws 20 uA on top of the fixture current
    grid = np.array([10 * PS, 30 * PS])
    ramp = waveform("rising", "vdd", [0.0, 60 * PS], [0.0, 0.6])
    volts, i_stage = solve.deembed(ramp, "typ", C_COMP, grid)
    assert volts == pytest.approx([0.1, 0.3], rel=1e-12)
    assert i_stage == pytest.approx((VDD - volts) / R_FIXTURE - 20e-6, rel=1e-12, abs=0)


def test_slope_is_averaged_across_a_row():
    # half a step before the row rises at 1 V/ps and half a step after at 3 V/ps
    bend = waveform("rising", "gnd", [0.0, 10 * PS, 20 * PS], [0.0, 10.0, 40.0])
    volts, i_stage = solve.deembed(bend, "typ", C_COMP, np.array([10 * PS]))
    assert i_stage[0] == pytest.approx(-10.0 / R_FIXTURE - C_COMP * 2e12, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Held points
# ------------------------------------------------------------------------------

def test_condition_number_at_the_limit_is_solved():
    at_limit = np.diag([COND_LIMIT, 1.0])
    past_limit = np.diag([COND_LIMIT * (1 + 1e-9), 1.0])
    assert np.linalg.cond(at_limit) == COND_LIMIT
    assert list(solve.well_conditioned(np.array([at_limit, past_limit]))) == [True, False]
    singular = np.array([[1e-3, 2e-3], [2e-3, 4e-3]])
    assert list(solve.well_conditioned(np.array([singular, np.zeros((2, 2))]))) == \
        [False, False]


def gap_for(condition):
    """Distance of the VDD-fixture voltage from 0.4 V that gives the condition number."""
    def apart(gap):
        volts = np.array([0.4, 0.4 + gap])
        low, high, _ = solve.table_currents(model([]), "typ", volts)
        return np.linalg.cond(np.column_stack([low, high])) - condition
    return brentq(apart, 1e-9, 0.1, xtol=1e-15, rtol=1e-15)


def near_singular_driver(gap, first=False):
    ground = waveform("rising", "gnd", [0.0, 2 * PS], [0.4, 0.4])
    volts = [0.4 + gap, 0.9, 0.9] if first else [0.9, 0.4 + gap, 0.9]
    supply = waveform("rising", "vdd", [0.0, PS, 2 * PS], volts)
    return model([ground, supply])


@pytest.mark.parametrize("condition, held", [(COND_LIMIT * (1 + 1e-4), 1),
                                             (COND_LIMIT * (1 - 1e-4), 0)])
def test_condition_number_just_past_the_limit_is_held(condition, held):
    result = solve.solve_dual(near_singular_driver(gap_for(condition)), "typ", "rising")
    assert result.time.size == 3
    assert result.held == held
    if held:
        assert (result.a[1], result.b[1]) == (result.a[0], result.b[0])
    else:
        assert (result.a[1], result.b[1]) != (result.a[0], result.b[0])


def test_singular_first_point_holds_the_initial_state():
    result = solve.solve_dual(near_singular_driver(0.0, first=True), "typ", "rising")
    assert result.held == 1
    assert (result.a[0], result.b[0]) == (1.0, 0.0)


def matched_tables():
    # pull-down at 0.6 V equals pull-up at VDD - 0.6 V, so one waveform tells nothing there
    voltage = np.array([-VDD, 0.0, 0.6, VDD, 2 * VDD])
    pulldown = np.array([-1.2e-3, 0.0, 3e-4, 8e-4, 1.6e-3])
    pullup = np.array([-2e-3, 0.0, 3e-4, 5e-4, 9e-4])
    return voltage, pulldown, pullup


@pytest.mark.parametrize("edge, volts, held, initial", [
    ("rising", [0.1, 0.6, 0.1], 1, None),
    ("falling", [0.6, 0.1, 0.1], 1, (0.0, 1.0)),
    ("rising", [0.6, 0.6, 0.1], 2, (1.0, 0.0)),
])
def test_single_method_holds_where_the_tables_match(edge, volts, held, initial):
    voltage, pulldown, pullup = matched_tables()
    fixture = solve.opposing_fixture(edge)
    driver = model([waveform(edge, fixture, [0.0, PS, 2 * PS], volts)],
                   voltage=voltage, pulldown=pulldown, pullup=pullup)
    result = solve.solve_single(driver, "typ", edge)
    assert result.held == held
    if initial is None:
        assert (result.a[1], result.b[1]) == (result.a[0], result.b[0])
    else:
        assert (result.a[0], result.b[0]) == initial


# ------------------------------------------------------------------------------
# Time grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early_first", [True, False])
def test_grid_runs_from_earliest_to_latest_row(early_first):
    early = waveform("rising", "gnd", [-10 * PS, 5 * PS], [0.0, 0.5])
    late = waveform("rising", "vdd", [-3 * PS, 20 * PS], [0.4, 0.9])
    pair = [early, late] if early_first else [late, early]
    grid = solve.time_grid(pair)
    assert grid.size == 31
    assert grid[0] == -10 * PS and grid[-1] == pytest.approx(20 * PS, abs=1e-21)

    # the same with the spans exchanged between the fixtures
    early.v_fixture, late.v_fixture = late.v_fixture, early.v_fixture
    result = solve.solve_dual(model(pair), "typ", "rising")
    assert result.time.size == 31 and result.time[0] == -10 * PS


def test_grid_keeps_a_step_ending_on_the_last_row():
    span = waveform("rising", "gnd", [0.3 * PS, 0.3 * PS + 7 * SOLVE_STEP], [0.0, 0.5])
    assert solve.time_grid([span]).size == 8


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("voltage", [np.array([0.0]), np.array([0.0, 0.0, 1.0]),
                                     np.array([1.0, 0.0])])
def test_a_bad_voltage_axis_is_refused(voltage):
    with pytest.raises(SolveError, match="I-V table cannot be read"):
        solve.table_currents(model([], voltage=voltage), "typ", np.array([0.5]))


def test_a_table_of_the_wrong_length_is_refused():
    voltage = np.linspace(-VDD, 2 * VDD, 37)
    with pytest.raises(SolveError, match="I-V table cannot be read"):
        solve.table_currents(model([], voltage=voltage, pulldown=i_low(voltage)[:-1]), "typ",
                             np.array([0.5]))


def test_three_state_currents_include_both_clamps():
    low, high, clamp = solve.table_currents(model([], "3-state"), "typ", np.array([0.25]))
    assert low[0] == pytest.approx(0.25 / R_LOW, rel=1e-12, abs=0)
    assert high[0] == pytest.approx(-0.95 / R_HIGH, rel=1e-12, abs=0)
    assert clamp[0] == pytest.approx((2e-5 * 0.25 + 1e-6) + (-3e-5 * 0.95 + 2e-6),
                                     rel=1e-12, abs=0)


def test_output_currents_have_no_clamp():
    _, _, clamp = solve.table_currents(model([]), "typ", np.array([-0.3, 0.25, 1.5]))
    assert list(clamp) == [0.0, 0.0, 0.0]


def test_clamps_must_match_the_model_type():
    three_state = model([], "3-state")
    three_state.power_clamp = None
    with pytest.raises(SolveError, match="lacks a clamp"):
        solve.table_currents(three_state, "typ", 0.6)
    output = model([], "3-state")
    output.model_type = "Output"
    with pytest.raises(SolveError, match="carries a clamp"):
        solve.table_currents(output, "typ", 0.6)


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_ebufn_2"])
def test_pull_down_sinks_and_pull_up_sources_at_mid_rail(name):
    sample = ibs.read(SAMPLES / f"{name}.ibs").model
    low, high, _ = solve.table_currents(sample, "typ", np.array([0.3, 0.6, 0.9]))
    assert np.all(low > 0) and np.all(high < 0)

    # the pull-up is looked up at VDD - V, so near VDD it carries less than near ground
    assert abs(high[2]) < abs(high[0])
    assert abs(low[0]) < abs(low[2])


def test_unknown_column_fails(single_driver):
    with pytest.raises(SolveError, match="no max column"):
        solve.solve_single(single_driver, "max", "rising")


# ------------------------------------------------------------------------------
# Waveform choice
# ------------------------------------------------------------------------------

def test_missing_vdd_fixture_fails_clearly():
    ground = waveform("rising", "gnd", [0.0, PS], [0.0, 0.1])
    driver = model([ground, waveform("falling", "vdd", [0.0, PS], [1.2, 1.1])])
    with pytest.raises(SolveError, match="no rising waveform into R_fixture to VDD"):
        solve.edge_waveforms(driver, "typ", "rising")
    with pytest.raises(SolveError, match="no rising waveform into R_fixture to VDD"):
        solve.solve_dual(driver, "typ", "rising")
    with pytest.raises(SolveError, match="no rising waveform into R_fixture to VDD"):
        solve.solve_single(driver, "typ", "rising", "vdd")
    assert solve.solve_single(driver, "typ", "rising").fixture == "gnd"


def test_edge_waveforms_by_fixture(single_driver):
    loads = solve.edge_waveforms(single_driver, "typ", "falling")
    assert sorted(loads) == ["gnd", "vdd"]
    assert loads["gnd"].v_fixture["typ"] == 0.0 and loads["vdd"].v_fixture["typ"] == VDD
    assert all(load.edge == "falling" for load in loads.values())


def test_odd_or_repeated_fixture_fails():
    ground = waveform("rising", "gnd", [0.0, PS], [0.0, 0.1])
    middle = waveform("rising", "gnd", [0.0, PS], [0.0, 0.1])
    middle.v_fixture = {"typ": 0.6}
    with pytest.raises(SolveError, match="neither 0 nor VDD"):
        solve.edge_waveforms(model([ground, middle]), "typ", "rising")
    with pytest.raises(SolveError, match="two rising waveforms into R_fixture to ground"):
        solve.edge_waveforms(model([ground, ground]), "typ", "rising")


# ------------------------------------------------------------------------------
# Coefficient file
# ------------------------------------------------------------------------------

def same(first, second):
    assert len(first) == len(second)
    for x, y in zip(first, second):
        assert (x.method, x.edge, x.fixture, x.held) == (y.method, y.edge, y.fixture, y.held)
        for name in ("time", "a", "b"):
            assert np.array_equal(getattr(x, name), getattr(y, name))


def test_written_file_reads_back_equal(dual_driver, tmp_path):
    coefficients = solve.solve_all(dual_driver, "typ")
    coefficients[2].held = 7
    path = solve.write_coefficients(tmp_path / "coefficients.csv", coefficients)
    same(solve.read_coefficients(path), coefficients)


def test_ramp_sets_are_stored_beside_the_solved_ones(single_driver, tmp_path):
    time = np.array([0.0, 30 * PS])
    ramps = [Coefficients("ramp", "rising", "gnd", time, np.array([1.0, 0.0]),
                          np.array([0.0, 1.0]), 0),
             Coefficients("smoothed_ramp", "falling", "vdd", time, np.array([0.0, 1.0]),
                          np.array([1.0, 0.0]), 0)]
    coefficients = ramps + solve.solve_all(single_driver, "typ")
    path = solve.write_coefficients(tmp_path / "coefficients.csv", coefficients)
    same(solve.read_coefficients(path), coefficients)


def test_good_case_reads():
    coefficients = solve.read_coefficients(CASES / "solve_good.csv")
    assert [item.held for item in coefficients] == [0, 1, 2, 0, 1, 2]
    assert coefficients[2].b[1] == 0.375
    assert list(coefficients[0].time) == [-2e-12, -1e-12, 0.0]


@pytest.mark.parametrize("name, words", [
    ("solve_text.csv", "line 9: a 'abc' is not a number"),
    ("solve_truncated.csv", "cut short"),
    ("solve_no_dual.csv", "no dual set for the falling edge"),
    ("solve_no_falling.csv", "no single set for the falling edge"),
    ("solve_blank_method.csv", "line 5: method '' is not one of"),
])
def test_garbled_case_fails(name, words):
    with pytest.raises(SolveError, match=words):
        solve.read_coefficients(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SolveError, match="cannot be read"):
        solve.read_coefficients(tmp_path / "absent.csv")


def edited(tmp_path, change):
    lines = (CASES / "solve_good.csv").read_text().splitlines()
    path = tmp_path / "edited.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:10] + lines[13:], "15 rows where its closing line gives 6 and 18"),
    (lambda lines: [], "does not begin with the header"),
    (lambda lines: lines[:-1], "cut short"),
    (lambda lines: lines[:3] + ["single,rising,gnd,1,0.0,0.0,1.0"] + lines[4:],
     "held count 1 differs"),
    (lambda lines: lines[:3] + ["single,rising,gnd,0,-2e-12,0.0,1.0"] + lines[4:],
     "time does not rise strictly"),
    (lambda lines: lines[:3] + ["single,rising,gnd,0,0.0,nan,1.0"] + lines[4:], "not finite"),
    (lambda lines: lines[:3] + ["single,rising,gnd,0,0.0,0.0"] + lines[4:], "6 fields"),
    (lambda lines: lines[:3] + ["single,rising,both,0,0.0,0.0,1.0"] + lines[4:],
     "fixture 'both' does not suit the single method"),
    (lambda lines: lines[:3] + ["single,rising,gnd,x,0.0,0.0,1.0"] + lines[4:],
     "held count 'x'"),
    (lambda lines: lines[:3] + ["singel,rising,gnd,0,0.0,0.0,1.0"] + lines[4:],
     "method 'singel' is not one of"),
    (lambda lines: lines[:3] + ["single,rise,gnd,0,0.0,0.0,1.0"] + lines[4:],
     "edge 'rise' is neither"),
    (lambda lines: lines[:3] + ["dual,rising,gnd,0,0.0,0.0,1.0"] + lines[4:],
     "fixture 'gnd' does not suit the dual method"),
    (lambda lines: lines[:-1] + lines[1:4] + ["# end, 7 sets, 21 rows"],
     "set single rising gnd is given twice"),
])
def test_edited_file_fails(tmp_path, change, words):
    with pytest.raises(SolveError, match=words):
        solve.read_coefficients(edited(tmp_path, change))


def test_writer_refuses_an_incomplete_or_bad_set(tmp_path):
    coefficients = solve.read_coefficients(CASES / "solve_good.csv")
    with pytest.raises(SolveError, match="no dual set for the falling edge"):
        solve.write_coefficients(tmp_path / "short.csv", coefficients[:-1])
    coefficients[0].held = 4
    with pytest.raises(SolveError, match="held count 4"):
        solve.write_coefficients(tmp_path / "held.csv", coefficients)
    assert not (tmp_path / "held.csv").exists()


# ------------------------------------------------------------------------------
# Kit sample
# ------------------------------------------------------------------------------

def test_inverter_sample_settles_at_both_ends(tmp_path):
    sample = ibs.read(SAMPLES / "sg13g2_inv_1.ibs").model
    coefficients = solve.solve_all(sample, "typ")
    for item in coefficients:
        before = solve.INITIAL[item.edge]
        after = before[::-1]
        assert abs(item.a[0] - before[0]) < 0.05 and abs(item.b[0] - before[1]) < 0.05
        assert abs(item.a[-1] - after[0]) < 0.05 and abs(item.b[-1] - after[1]) < 0.05
    path = solve.write_coefficients(tmp_path / "sg13g2_inv_1.csv", coefficients)
    same(solve.read_coefficients(path), coefficients)
