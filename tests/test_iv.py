# ==============================================================================
# test_iv.py    I-V tables, clamp split, senses and DC levels
# ==============================================================================

import numpy as np
import pytest

from tandem_wave import spice, table
from tandem_wave.ibis import iv, points
from tandem_wave.ibis.iv import IVError

VDD = 1.2


@pytest.fixture(scope="module")
def typical(conventions):
    return points.get_point(conventions, "tt_25C")


# ------------------------------------------------------------------------------
# Voltage column
# ------------------------------------------------------------------------------

def test_voltage_column_spans_both_rails_within_100_rows():
    column = iv.voltage_column(1.32)
    assert column.size <= iv.MAX_ROWS
    assert column[0] == pytest.approx(-1.32)
    assert column[-1] == pytest.approx(2.64)
    assert np.all(np.diff(column) > 0)
    assert np.count_nonzero(column == 0.0) == 1


def test_voltage_column_is_densest_between_rails_plus_margin():
    column = iv.voltage_column(1.32)
    steps = np.diff(column)
    middles = (column[1:] + column[:-1]) / 2
    inside = (middles > -0.3) & (middles < 1.32 + 0.3)
    assert steps[inside].max() < steps[~inside].min()
    assert steps[inside].max() <= iv.DENSE_STEP + 1e-9


def test_voltage_column_refuses_a_vdd_that_is_not_positive():
    with pytest.raises(IVError, match="not positive"):
        iv.voltage_column(0.0)


# ------------------------------------------------------------------------------
# Resistors against Ohm's law, through the product deck
# ------------------------------------------------------------------------------

R_DOWN, R_UP, R_GROUND, R_POWER = 1e3, 2e3, 10e3, 20e3


def resistor_stages(column):
    def supplies(stage):
        return [f"VDD_{stage} vdd_{stage} 0 {VDD}", f"VSS_{stage} vss_{stage} 0 0"]

    def off(stage):
        return supplies(stage) + [f"RG_{stage} pin_{stage} vss_{stage} {R_GROUND}",
                                  f"RP_{stage} pin_{stage} vdd_{stage} {R_POWER}"]

    return [
        {"name": "low", "pin_voltages": list(column),
         "lines": supplies("low") + [f"RDOWN pin_low vss_low {R_DOWN}"]},
        {"name": "high", "pin_voltages": list(VDD - column),
         "lines": supplies("high") + [f"RUP pin_high vdd_high {R_UP}"]},
        {"name": "offg", "pin_voltages": list(column), "lines": off("offg")},
        {"name": "offp", "pin_voltages": list(VDD - column), "lines": off("offp")},
    ]


@pytest.fixture(scope="module")
def resistor_tables(conventions, typical, tmp_path_factory):
    column = iv.voltage_column(VDD)
    sweeps = iv.run_sweeps(typical, resistor_stages(column), tmp_path_factory.mktemp("ohm"),
                           conventions["paths"]["spiceinit"], "iv_resistors")
    return iv.make_tables(column, sweeps)


def test_resistor_clamps_follow_ohms_law(resistor_tables):
    volts = resistor_tables["voltage"]
    assert resistor_tables["gnd_clamp"] == pytest.approx(volts / R_GROUND, rel=1e-6, abs=1e-12)
    # pin at VDD - v: current into the pin that leaves through VDD
    assert resistor_tables["power_clamp"] == pytest.approx(-volts / R_POWER, rel=1e-6,
                                                           abs=1e-12)


def test_resistor_driver_tables_follow_ohms_law_less_the_clamps(resistor_tables):
    volts = resistor_tables["voltage"]
    off = lambda pin: pin / R_GROUND + (pin - VDD) / R_POWER
    assert resistor_tables["pulldown"] == pytest.approx(volts / R_DOWN - off(volts), rel=1e-6,
                                                        abs=1e-12)
    pin = VDD - volts
    assert resistor_tables["pullup"] == pytest.approx((pin - VDD) / R_UP - off(pin), rel=1e-6,
                                                      abs=1e-12)


def test_resistor_tables_with_clamps_add_up_to_the_raw_current(resistor_tables):
    for volts in (-0.9, 0.37, 1.55):
        assert iv.pin_current(resistor_tables, "low", VDD, volts) == pytest.approx(
            volts / R_DOWN, rel=1e-5)
        assert iv.pin_current(resistor_tables, "high", VDD, volts) == pytest.approx(
            (volts - VDD) / R_UP, rel=1e-5)


def test_resistor_tables_pass_the_sense_check(resistor_tables):
    iv.check_senses(resistor_tables, VDD)


def test_stages_of_unequal_length_are_refused(typical, tmp_path):
    stages = resistor_stages(iv.voltage_column(VDD))
    stages[1]["pin_voltages"] = stages[1]["pin_voltages"][:-1]
    with pytest.raises(IVError, match="row count"):
        iv.run_sweeps(typical, stages, tmp_path, "unused", "iv_ragged")


def test_a_missing_sweep_file_fails(conventions, typical, tmp_path, monkeypatch):
    column = iv.voltage_column(VDD)
    monkeypatch.setattr(iv, "render", lambda *args, **kw: spice.render(*args, **kw).replace(
        "wrdata iv.dat", "wrdata other.dat"))
    with pytest.raises(spice.SimulationError, match="iv.dat missing"):
        iv.run_sweeps(typical, resistor_stages(column), tmp_path,
                      conventions["paths"]["spiceinit"], "iv_no_file")


# ------------------------------------------------------------------------------
# Senses
# ------------------------------------------------------------------------------

def linear_tables(pulldown_ohm=1e3, pullup_ohm=1e3):
    column = iv.voltage_column(VDD)
    return {"voltage": column, "pulldown": column / pulldown_ohm,
            "pullup": -column / pullup_ohm}


def test_swapped_pull_up_and_pull_down_are_caught():
    tables = linear_tables()
    swapped = dict(tables, pulldown=tables["pullup"], pullup=tables["pulldown"])
    with pytest.raises(IVError, match="swapped"):
        iv.check_senses(swapped, VDD)


@pytest.mark.parametrize("broken", ["pulldown", "pullup"])
def test_either_table_with_the_wrong_sense_is_caught(broken):
    tables = linear_tables()
    tables[broken] = -tables[broken]
    with pytest.raises(IVError, match=broken.replace("pull", "pull-")):
        iv.check_senses(tables, VDD)


def test_make_tables_refuses_a_non_finite_current():
    column = iv.voltage_column(VDD)
    current = column / 1e3
    current[5] = np.nan
    sweeps = {"low": {"pin": current}, "high": {"pin": -column / 1e3}}
    with pytest.raises(IVError, match="pulldown"):
        iv.make_tables(column, sweeps)


def test_clamps_need_a_zero_row():
    with pytest.raises(IVError, match="0 V row"):
        iv.zero_row(np.array([-1.0, -0.5, 0.5, 1.0]))


# ------------------------------------------------------------------------------
# DC level into a fixture
# ------------------------------------------------------------------------------

def test_dc_level_of_linear_tables_by_hand():
    # 1 kohm pull-down against 2 kohm to VDD: 1.2 V * 1k / 3k
    tables = linear_tables(1e3, 1e3)
    assert iv.dc_level(tables, "low", VDD, 2e3, VDD) == pytest.approx(0.4, abs=1e-6)
    # 1 kohm pull-up against 2 kohm to ground: 1.2 V * 2k / 3k
    assert iv.dc_level(tables, "high", VDD, 2e3, 0.0) == pytest.approx(0.8, abs=1e-6)


def test_dc_level_unequal_tables_in_both_orders():
    tables = linear_tables(1e3, 3e3)
    assert iv.dc_level(tables, "low", VDD, 1e3, VDD) == pytest.approx(0.6, abs=1e-6)
    assert iv.dc_level(tables, "high", VDD, 1e3, 0.0) == pytest.approx(0.3, abs=1e-6)
    tables = linear_tables(3e3, 1e3)
    assert iv.dc_level(tables, "low", VDD, 1e3, VDD) == pytest.approx(0.9, abs=1e-6)
    assert iv.dc_level(tables, "high", VDD, 1e3, 0.0) == pytest.approx(0.6, abs=1e-6)


def test_dc_level_refuses_a_bad_fixture_and_an_unknown_state():
    tables = linear_tables()
    with pytest.raises(IVError, match="not positive"):
        iv.dc_level(tables, "low", VDD, 0.0, VDD)
    with pytest.raises(IVError, match="neither low nor high"):
        iv.dc_level(tables, "off", VDD, 1e3, VDD)


def test_dc_level_without_a_crossing_fails():
    column = iv.voltage_column(VDD)
    tables = {"voltage": column, "pulldown": np.full(column.size, 1.0),
              "pullup": np.full(column.size, -1.0)}
    with pytest.raises(IVError, match="no DC level"):
        iv.dc_level(tables, "low", VDD, 1e3, VDD)


# ------------------------------------------------------------------------------
# Interpolation of a table, in Python and in an ngspice pwl()
# ------------------------------------------------------------------------------

# every value and every slope differs, so a shifted interval shows
PWL_VOLTS   = [-1.2, -0.3, 0.0, 0.25, 0.9, 1.5, 2.4]
PWL_CURRENT = [-7.0e-3, -1.1e-4, 2.0e-6, 3.5e-4, 6.1e-4, 9.7e-4, 4.3e-3]
OFF_GRID    = [-1.5, -0.71, -0.05, 0.13, 0.61, 1.2, 1.93, 2.399, 2.7]


def test_linear_lookup_off_the_grid_and_in_the_last_interval():
    # last interval: 0.97 mA + (1.93 - 1.5) / 0.9 * 3.33 mA
    assert table.linear(PWL_VOLTS, PWL_CURRENT, 1.93) == pytest.approx(
        9.7e-4 + 0.43 / 0.9 * 3.33e-3)
    assert table.linear(PWL_VOLTS, PWL_CURRENT, 0.13) == pytest.approx(
        2.0e-6 + 0.13 / 0.25 * 3.48e-4)
    # past the last row the last slope carries on, as in ngspice's pwl()
    assert table.linear(PWL_VOLTS, PWL_CURRENT, 2.7) == pytest.approx(
        4.3e-3 + 0.3 / 0.9 * 3.33e-3)


def test_ngspice_pwl_matches_python_off_the_grid(conventions, tmp_path):
    pairs = ", ".join(f"{v}, {i}" for v, i in zip(PWL_VOLTS, PWL_CURRENT))
    lines = ["* pwl of a table against Python",
             "VROW row 0 0",
             "BPIN pin 0 V = pwl(v(row), "
             + ", ".join(f"{k}, {v}" for k, v in enumerate(OFF_GRID)) + ")",
             "VSENSE pin load 0",
             f"BLOAD load 0 I = pwl(v(pin), {pairs})",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"dc VROW 0 {len(OFF_GRID) - 1} 1",
             "wrdata pwl.dat v(pin) i(vsense)",
             "echo \"deck complete\"",
             ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    spice.run_deck(text, "pwl", tmp_path, conventions["paths"]["spiceinit"])
    wave = spice.read_wrdata(tmp_path / "pwl.dat")
    assert wave["v(pin)"] == pytest.approx(OFF_GRID, abs=1e-12)
    # wrdata prints nine digits
    python = [table.linear(PWL_VOLTS, PWL_CURRENT, v) for v in OFF_GRID]
    assert wave["i(vsense)"] == pytest.approx(python, rel=1e-7, abs=1e-15)
