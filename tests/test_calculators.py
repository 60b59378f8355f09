# ==============================================================================
# test_calculators.py    OpenSTA calculators and the ccs_ceff region recompute
# ==============================================================================

import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tandem_wave.cells import get_cell
from scipy.linalg import expm
from scipy.optimize import brentq

from synthetic import REPOSITORY
from tandem_wave.sta import calculators, region, unseen
from tandem_wave.sta.opensta import StaError
from tandem_wave.sta.region import RegionError

CASES   = Path(__file__).parent / "cases"
LINEAR  = CASES / "ccs_linear_driver.lib"
CELL    = "sg13g2_inv_1"
DRIVER  = 5e3               # ohm, of the linear driver in the library
VDD     = 1.2
SLEW    = 50e-12


# ------------------------------------------------------------------------------
# Worst row per calculator
# ------------------------------------------------------------------------------

def row(model, ratio, result="miss", case="a"):
    return {"model": model, "ratio": ratio, "result": result, "case": case}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_larger_ratio_in_either_order(order):
    rows = [row("opensta prima", 0.8, "pass", "small"), row("opensta prima", 2.5, "miss", "large")]
    found = calculators.worst_by_calculator([rows[k] for k in order])
    assert found["opensta prima"]["case"] == "large"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_crash_ranks_above_any_figure(order):
    rows = [row("opensta arnoldi", 40.0, "miss", "figure"),
            row("opensta arnoldi", math.inf, "crash", "crash")]
    found = calculators.worst_by_calculator([rows[k] for k in order])
    assert found["opensta arnoldi"]["result"] == "crash"


def test_worst_keeps_every_model_apart():
    rows = [row("opensta ccs_ceff", 3.0), row(calculators.REGION[1], 0.5),
            row("opensta ccs_ceff", 1.0)]
    found = calculators.worst_by_calculator(rows)
    assert found["opensta ccs_ceff"]["ratio"] == 3.0
    assert found[calculators.REGION[1]]["ratio"] == 0.5


def test_worst_of_no_rows_fails():
    with pytest.raises(ValueError):
        calculators.worst_by_calculator([])


# ------------------------------------------------------------------------------
# Calculator runs with a stand-in OpenSTA
# ------------------------------------------------------------------------------

class SerialPool:
    def __init__(self, folder):
        self.folder = folder

    def map(self, function, tasks):
        return [function(task, self.folder) for task in tasks]


def path_report(k, edge, delay_ps, slew_ps):
    mark = unseen.STA_EDGE[edge]
    start = "v" if edge == "rise" else "^"
    return "\n".join([
        f"tandem-wave path k{k}_{edge} begin",
        "       Slew       Delay        Time   Description",
        "-" * 60,
        f"                 0.000000    0.000000 {start} input external delay",
        f"  50.000000    0.000000    0.000000 {start} in{k} (in)",
        f" {slew_ps:.6f}  {delay_ps:.6f}  {delay_ps:.6f} {mark} u{k}/Y ({CELL})",
        f" {slew_ps:.6f}    0.000000  {delay_ps:.6f} {mark} out{k} (out)",
        f"                         {delay_ps:.6f}   data arrival time",
        "-" * 60,
        f"tandem-wave path k{k}_{edge} end"])


def fake_log(script_text, extra=""):
    calculator = re.search(r"^tw_calculator (\S+)$", script_text, re.M).group(1)
    count = len(re.findall(r"^set_input_transition ", script_text, re.M))
    lines = [" time 1ps", f"delay calculator: {calculator}"]
    for k in range(count):
        for edge in unseen.EDGES:
            lines.append(path_report(k, edge, 100.0 + k, 200.0 + k))
    return "\n".join(lines + [extra, "tandem-wave sta complete", ""])


def plan_and_spice():
    cases = unseen.make_cases([10e-12, 100e-12, 1e-9], [1e-15, 10e-15, 100e-15], 2e3)
    plan = unseen.Plan(CELL, "tt", "A", get_cell(CELL).related_pin("A").states[0],
                       tuple(cases), LINEAR)
    simulated = {unseen.simulated_key(plan, case, edge): (101e-12, 203e-12)
                 for case in cases for edge in unseen.EDGES}
    return [plan], simulated


CONVENTIONS = {"corners": {"tt": {"vdd": VDD}}}


@pytest.mark.parametrize("code", [139, 1, -11])
def test_a_crashed_calculator_is_a_row_without_a_figure(tmp_path, monkeypatch, code):
    def launch(script_text, name, folder):
        if "tw_calculator arnoldi" in script_text:
            return code, "Segmentation fault\n"
        return 0, fake_log(script_text)

    monkeypatch.setattr(unseen.opensta, "launch", launch)
    plans, simulated = plan_and_spice()
    rows = calculators.run(SerialPool(tmp_path), tmp_path, CONVENTIONS, plans, simulated)

    pi_count = sum(case.kind == "pi" for case in plans[0].cases)
    models = [f"opensta {name}" for name in calculators.CALCULATORS] + list(calculators.REGION)
    for model in models:
        assert sum(r["model"] == model for r in rows) == pi_count * 2 * 2
    assert all(r["kind"] == "pi" for r in rows)

    crashes = [r for r in rows if r["model"] == "opensta arnoldi"]
    assert all(r["result"] == "crash" and f"exited {code}" in r["note"] for r in crashes)
    assert all(math.isnan(r["model_ps"]) and r["ratio"] == math.inf for r in crashes)
    others = [r for r in rows if r["model"] != "opensta arnoldi"]
    assert all(r["result"] in ("pass", "miss") and math.isfinite(r["ratio"]) for r in others)

    worst = calculators.worst_by_calculator(rows)
    assert worst["opensta arnoldi"]["result"] == "crash"
    # the last pi case reports the largest delay, 100 + its index against 101 ps
    figure = worst["opensta ccs_ceff"]
    assert (figure["quantity"], figure["result"]) == ("delay", "miss")
    assert (figure["model_ps"], figure["spice_ps"]) == pytest.approx((99.0 + pi_count, 101.0),
                                                                     rel=1e-9)
    assert (tmp_path / "gates" / "calculators" / "tt" / CELL / "A" / "all" / "prima" / "calculator.v").is_file()


def test_a_warning_from_a_clean_exit_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(unseen.opensta, "launch",
                        lambda text, name, folder: (0, fake_log(text, "Warning: pin u0/Y no slew")))
    plans, simulated = plan_and_spice()
    with pytest.raises(StaError, match="Warning"):
        calculators.run(SerialPool(tmp_path), tmp_path, CONVENTIONS, plans, simulated)


def test_an_unparsed_report_raises(tmp_path, monkeypatch):
    def launch(script_text, name, folder):
        return 0, fake_log(script_text).replace("u0/Y", "u0/Y garbled", 1)

    monkeypatch.setattr(unseen.opensta, "launch", launch)
    plans, simulated = plan_and_spice()
    with pytest.raises(StaError, match="unparsed"):
        calculators.run(SerialPool(tmp_path), tmp_path, CONVENTIONS, plans, simulated)


def test_a_missing_sta_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(StaError, match="not on PATH"):
        unseen.opensta.launch("tw_done\n", "calculator", tmp_path)


def test_a_missing_spice_result_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(unseen.opensta, "launch",
                        lambda text, name, folder: (0, fake_log(text)))
    plans, simulated = plan_and_spice()
    simulated.pop(next(key for key in simulated if key[4].kind == "pi"))
    with pytest.raises(calculators.CalculatorError, match="no ngspice result"):
        calculators.run(SerialPool(tmp_path), tmp_path, CONVENTIONS, plans, simulated)


# ------------------------------------------------------------------------------
# Region recompute on a linear driver
# ------------------------------------------------------------------------------

def exact_pi(c_near, r, c_far):
    """Driver-pin delay and 20-80 slew of the linear driver stepped into the pi load."""
    matrix = np.array([[-(1 / DRIVER + 1 / r) / c_near, 1 / (r * c_near)],
                       [1 / (r * c_far), -1 / (r * c_far)]])

    def near(t):
        return VDD - (expm(matrix * t) @ np.array([VDD, VDD]))[0]

    def crossing(share):
        return brentq(lambda t: near(t) - share * VDD, 0.0, 1e-8, xtol=1e-17)

    return crossing(0.5), crossing(0.8) - crossing(0.2)


@pytest.mark.parametrize("edge", unseen.EDGES)
def test_a_near_zero_resistance_gives_the_lumped_rc(edge):
    found = region.recompute(LINEAR, CELL, edge, SLEW, 10e-15, 1.0, 30e-15, VDD)
    tau = DRIVER * 40e-15
    for label in ("exp", "exp2"):
        delay, slew = found[label]
        assert delay == pytest.approx(tau * math.log(2), rel=1e-3, abs=0)
        assert slew == pytest.approx(tau * math.log(4), rel=2e-3, abs=0)


@pytest.mark.parametrize("edge", unseen.EDGES)
def test_base_two_gives_the_larger_delay(edge):
    # 2^(-t/RC) lets the far node lag the driver pin less, so more of C2 is seen
    found = region.recompute(LINEAR, CELL, edge, SLEW, 5e-15, 5e3, 30e-15, VDD)
    assert found["exp2"][0] > 1.5 * found["exp"][0]
    shielded, lumped = DRIVER * 5e-15 * math.log(2), DRIVER * 35e-15 * math.log(2)
    for label in ("exp", "exp2"):
        assert shielded < found[label][0] < lumped


def test_base_e_slew_follows_the_exact_response_and_a_doubled_r_shows():
    c_near, r, c_far = 20e-15, 2e3, 30e-15
    _, exact = exact_pi(c_near, r, c_far)

    def slew(resistance):
        return region.recompute(LINEAR, CELL, "rise", SLEW, c_near, resistance, c_far,
                                VDD)["exp"][1]

    assert slew(r) == pytest.approx(exact, rel=0.01, abs=0)
    for wrong in (2 * r, r / 2):
        assert abs(slew(wrong) / exact - 1) > 0.025


def test_the_package_matches_the_library_units_path():
    waves = region.Waveforms(region.read_vectors(LINEAR, CELL, "fall"), VDD)
    delay_ns, slew_ns = region.driver_delay(waves, 0.05, 0.01, 2.0, 0.03, VDD, True)
    found = region.recompute(LINEAR, CELL, "fall", 50e-12, 10e-15, 2e3, 30e-15, VDD)
    assert found["exp2"][0] == pytest.approx(delay_ns * 1e-9, rel=1e-12, abs=0)
    assert found["exp2"][1] == pytest.approx(slew_ns * 1e-9, rel=1e-12, abs=0)


def region_tool():
    spec = importlib.util.spec_from_file_location("ccs_ceff_region",
                                                  REPOSITORY / "tools" / "ccs_ceff_region.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_tool_prints_the_recompute_in_picoseconds(capsys):
    assert region_tool().main([str(LINEAR), CELL, "fall", "0.05", "0.01", "2", "0.03",
                               str(VDD)]) == 0
    found = region.recompute(LINEAR, CELL, "fall", 50e-12, 10e-15, 2e3, 30e-15, VDD)
    printed = [[float(x) for x in re.findall(r"(-?[\d.]+) ps", line)]
               for line in capsys.readouterr().out.splitlines()]
    expected = [[round(x * 1e12, 1) for x in found[base]] for base in ("exp2", "exp")]
    assert printed == expected


@pytest.mark.parametrize("argv, code", [
    ([str(LINEAR), CELL, "fall", "0.05", "0.01", "2", "0.03"], 2),
    ([str(LINEAR), CELL, "fall", "0.05", "0.01", "two", "0.03", "1.2"], 2),
    ([str(CASES / "absent.lib"), CELL, "fall", "0.05", "0.01", "2", "0.03", "1.2"], 1),
    ([str(LINEAR), CELL, "fall", "0.05", "0.01", "0", "0.03", "1.2"], 1),
])
def test_the_tool_refuses_missing_or_garbled_arguments(argv, code, capsys):
    assert region_tool().main(argv) == code
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_a_missing_library_fails(tmp_path):
    with pytest.raises(RegionError, match="not found"):
        region.recompute(tmp_path / "absent.lib", CELL, "rise", SLEW, 10e-15, 2e3, 30e-15, VDD)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "capacitive_load_unit"),
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90",
     "slew_upper_threshold_pct_rise"),
    ('index_2 ("0.05")', 'index_2 ("0.02")', "grid"),
    ("output_current_rise", "output_current_other", "output_current_rise"),
    ("library (nokit_linear) {", "library (nokit_linear) {{", "cannot be parsed"),
])
def test_a_garbled_library_fails(tmp_path, old, new, message):
    path = tmp_path / "garbled.lib"
    path.write_text(LINEAR.read_text().replace(old, new, 1))
    with pytest.raises(RegionError, match=message):
        region.recompute(path, CELL, "rise", SLEW, 10e-15, 2e3, 30e-15, VDD)


def test_an_unknown_cell_fails():
    with pytest.raises(RegionError, match="unknown cell .nokit_inv."):
        region.recompute(LINEAR, "nokit_inv", "rise", SLEW, 10e-15, 2e3, 30e-15, VDD)


@pytest.mark.parametrize("r, c_far", [(0.0, 30e-15), (2e3, 0.0), (math.nan, 30e-15)])
def test_a_load_that_is_not_a_pi_fails(r, c_far):
    with pytest.raises(RegionError, match="positive"):
        region.recompute(LINEAR, CELL, "rise", SLEW, 10e-15, r, c_far, VDD)
