# ==============================================================================
# test_study.py    study loads, findings and the reproduction check
# ==============================================================================

import copy

import numpy as np
import pytest

from synthetic import conventions as synthetic_conventions
from tandem_wave.ibis import solve
from tandem_wave.playback import die
from tandem_wave.study import check, loads, whole
from tandem_wave.study.check import StudyError
from tandem_wave.study.loads import LoadError

R_FIXTURE, C_MAX = 2730.0, 300e-15


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

def test_study_loads_sized_to_the_cell_by_hand():
    found = {load.label: load for load in loads.study_loads(R_FIXTURE, C_MAX)}
    assert len(found) == 9
    assert found["C=0.09Cmax"].c1 == pytest.approx(27e-15, rel=1e-12, abs=0)
    assert found["C=0.72Cmax"].c1 == pytest.approx(216e-15, rel=1e-12, abs=0)
    pi = found["pi R=3Rf"]
    assert (pi.c1, pi.r, pi.c2) == pytest.approx((30e-15, 8190.0, 90e-15), rel=1e-12, abs=0)
    assert found["mid R=0.5Rf"].r == pytest.approx(1365.0)


def test_check_set_holds_one_load_of_each_class():
    chosen = loads.check_loads(R_FIXTURE, C_MAX)
    assert [load.label for load in chosen] == ["C=0.44Cmax", "pi R=1Rf", "mid R=1Rf"]


def test_load_lines_of_each_kind():
    chosen = {load.kind: load for load in loads.check_loads(R_FIXTURE, C_MAX)}
    assert chosen["capacitance"].lines(1.2) == ["CLOAD pin_dut 0 1.32e-13"]
    assert chosen["pi"].lines(1.2) == ["CNEAR pin_dut 0 3e-14", "RPI pin_dut far 2730",
                                       "CFAR far 0 9e-14"]
    assert chosen["midrail"].lines(1.2) == ["RMID pin_dut mid 2730", "VMID mid 0 0.6"]


def test_unknown_load_kind_and_bad_sizes_fail():
    with pytest.raises(LoadError, match="none of"):
        loads.Load("odd", "inductor", 1.0).lines(1.2)
    with pytest.raises(LoadError, match="positive"):
        loads.study_loads(0.0, C_MAX)
    with pytest.raises(LoadError, match="positive"):
        loads.study_loads(R_FIXTURE, -1e-15)


def test_max_capacitance_from_the_kit_header():
    conventions = synthetic_conventions()
    assert loads.max_capacitance(conventions, "tt", "sg13g2_inv_1") == pytest.approx(
        0.3e-12, rel=1e-12, abs=0)
    with pytest.raises(LoadError, match="max_capacitance"):
        loads.max_capacitance(conventions, "tt", "sg13g2_mux2_1")


# ------------------------------------------------------------------------------
# Findings
# ------------------------------------------------------------------------------

def coefficients(method="dual", edge="rising", fixture="both"):
    return solve.Coefficients(method, edge, fixture, np.array([0.0, 1e-11]),
                              np.array([1.0, 0.0]), np.array([0.0, 1.0]), 0)


def test_finding_error_is_model_minus_transistor():
    row = check.finding("sg13g2_inv_1", "tt_25C", "C=0.44Cmax", coefficients(),
                        (200e-12, 100e-12), (190e-12, 104e-12))
    assert row["delay_error_ps"] == pytest.approx(-10.0)
    assert row["delay_error_pct"] == pytest.approx(-5.0)
    assert row["slew_error_ps"] == pytest.approx(4.0)
    assert row["slew_error_pct"] == pytest.approx(4.0)
    assert row["result"] == check.MEASURED


def test_a_miss_is_recorded_without_figures():
    miss = die.PlaybackMiss("no convergence", "timestep too small")
    row = check.finding("sg13g2_inv_1", "tt_25C", "C=0.44Cmax", coefficients(),
                        (200e-12, 100e-12), miss)
    assert row["result"] == "miss: no convergence"
    assert row["delay_model_ps"] == "" and row["slew_error_pct"] == ""
    assert row["delay_spice_ps"] == pytest.approx(200.0)


@pytest.mark.parametrize("method, edge, fixture, name", [
    ("single", "rising", "gnd", "single_waveform"),
    ("single", "rising", "vdd", "single_waveform_other_fixture"),
    ("single", "falling", "vdd", "single_waveform"),
    ("single", "falling", "gnd", "single_waveform_other_fixture"),
    ("dual", "falling", "both", "dual_waveform"),
    ("smoothed_ramp", "falling", "vdd", "smoothed_ramp"),
])
def test_method_names(method, edge, fixture, name):
    assert check.method_name(coefficients(method, edge, fixture)) == name


# ------------------------------------------------------------------------------
# Record and reproduction
# ------------------------------------------------------------------------------

def rows():
    first = check.finding("sg13g2_inv_1", "tt_25C", "C=0.44Cmax", coefficients(),
                          (20e-12, 30e-12), (21.2e-12, 29e-12))
    second = check.finding("sg13g2_inv_1", "tt_25C", "pi R=1Rf", coefficients(),
                           (100e-12, 80e-12), (97e-12, 82e-12))
    return [first, second]


def recorded(tmp_path, found):
    return check.read_findings(check.write_findings(tmp_path / "findings.csv", found))


def test_findings_round_trip(tmp_path):
    found = recorded(tmp_path, rows())
    assert check.reproduce(rows(), found) == []


# the first row's delay is 20 ps, whose 1% is 0.2 ps, so the 0.5 ps floor is its
# bound; the second row's is 100 ps, whose 1% is the bound of 1 ps
JUST_PAST = [(0, 0.51, 1), (0, -0.51, 1), (0, 0.49, 0), (0, -0.49, 0),
             (1, 1.01, 1), (1, -1.01, 1), (1, 0.99, 0), (1, -0.99, 0)]


@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize("index, shift, problems", JUST_PAST)
def test_reproduction_bound_is_half_a_picosecond_or_one_percent_of_the_delay(
        tmp_path, quantity, index, shift, problems):
    found = recorded(tmp_path, rows())
    replay = rows()
    replay[index][f"{quantity}_error_ps"] += shift
    assert len(check.reproduce(replay, found)) == problems


def test_a_miss_against_a_measured_record_differs_in_both_orders(tmp_path):
    miss = check.finding("sg13g2_inv_1", "tt_25C", "C=0.44Cmax", coefficients(),
                         (20e-12, 30e-12), die.PlaybackMiss("no crossing", "never crossed"))
    with_miss = [miss, rows()[1]]
    assert check.reproduce(with_miss, recorded(tmp_path, rows())) != []
    assert check.reproduce(rows(), recorded(tmp_path, with_miss)) != []
    assert check.reproduce(with_miss, recorded(tmp_path, with_miss)) == []


def test_missing_and_extra_cases_are_reported(tmp_path):
    found = recorded(tmp_path, rows())
    assert any("recorded but not replayed" in p for p in check.reproduce(rows()[:1], found))
    found = recorded(tmp_path, rows()[:1])
    assert any("replayed but not recorded" in p for p in check.reproduce(rows(), found))


def test_missing_findings_file_fails(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        check.read_findings(tmp_path / "none.csv")


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("measured", "maybe", 1),
    lambda text: text.replace("0.44Cmax,rising,dual_waveform,both,measured,0,20",
                              "0.44Cmax,rising,dual_waveform,both,measured,0,twenty"),
    lambda text: text.replace("held", "hold"),
    lambda text: text.splitlines()[0] + "\n",
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.replace(",measured,", ",miss: no crossing,", 1),
])
def test_garbled_findings_fail(tmp_path, damage):
    path = check.write_findings(tmp_path / "findings.csv", rows())
    path.write_text(damage(path.read_text()))
    with pytest.raises(StudyError):
        check.read_findings(path)


def test_share_within_counts_a_miss_as_outside():
    found = rows()
    assert whole.share(found) == pytest.approx(0.75)
    missed = copy.deepcopy(found)
    missed[1] = check.finding("sg13g2_inv_1", "tt_25C", "pi R=1Rf", coefficients(),
                              (100e-12, 80e-12), die.PlaybackMiss("no convergence", ""))
    assert whole.share(missed) == pytest.approx(0.25)
    assert whole.share([]) is None
