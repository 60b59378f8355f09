# ==============================================================================
# test_study_whole.py    the whole study's record, statistics and histograms
# ==============================================================================

import argparse
import csv
import math
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from synthetic import REPOSITORY
from tandem_wave import cli
from tandem_wave.ibis.points import study_points
from tandem_wave.playback import ccs, die
from tandem_wave.study import check, command, histograms, whole
from tandem_wave.study.check import StudyError
from tandem_wave.study.loads import Load

CASES = REPOSITORY / "tests" / "cases"
POINTS = study_points({"corners": {
    "tt": {"process": "tt", "mos": "mos_tt", "vdd": 1.2, "temp": 25.0},
    "ss": {"process": "ss", "mos": "mos_ss", "vdd": 1.08, "temp": 125.0},
    "ff": {"process": "ff", "mos": "mos_ff", "vdd": 1.32, "temp": -40.0}}})


def row(method="dual_waveform", point="tt_25C", load="C=0.44Cmax", spice=(100e-12, 50e-12),
        model=(103e-12, 49e-12), edge="rising"):
    return check.case_row("sg13g2_inv_1", point, load, edge, method, "both", 0, spice, model)


# ------------------------------------------------------------------------------
# Record: command and commit
# ------------------------------------------------------------------------------

def read_record(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return reader.fieldnames, list(reader)


def test_record_carries_command_and_commit_on_every_row(tmp_path):
    rows = [row(), row(load="pi R=1Rf")]
    path = whole.write_record(tmp_path / "study.csv", rows, "tandem-wave study --whole",
                              "f194336")
    columns, found = read_record(path)
    assert columns == check.COLUMNS + ["command", "commit"]
    assert [(r["command"], r["commit"]) for r in found] == [("tandem-wave study --whole",
                                                             "f194336")] * 2
    assert float(found[0]["delay_error_pct"]) == pytest.approx(3.0)


def arguments(**given):
    values = dict(cells=None, points=None, jobs=None, build="build", study_file=None)
    return argparse.Namespace(**dict(values, **given))


@pytest.mark.parametrize("given, line", [
    ({}, "tandem-wave study --whole"),
    ({"jobs": 4, "points": ["tt_25C", "ss_m40C"]},
     "tandem-wave study --whole --points tt_25C ss_m40C --jobs 4"),
    ({"build": "my build", "study_file": "out/study.csv"},
     "tandem-wave study --whole --build 'my build' --study-file out/study.csv"),
])
def test_command_line_is_rebuilt_from_the_options(given, line):
    assert command.whole_command(arguments(**given)) == line


def fake_git(folder, text, code):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "git"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    script.chmod(0o755)
    return str(tools)


@pytest.mark.parametrize("text, code, commit", [
    ("abc1234", 0, "abc1234"),
    ("fatal: not a git repository", 128, "unknown"),
    ("", 0, "unknown"),
])
def test_commit_from_git_or_unknown(tmp_path, monkeypatch, text, code, commit):
    monkeypatch.setenv("PATH", fake_git(tmp_path, text, code))
    assert whole.tree_commit(tmp_path) == commit


def test_commit_unknown_without_git(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert whole.tree_commit(tmp_path) == "unknown"


# ------------------------------------------------------------------------------
# Each point's own file
# ------------------------------------------------------------------------------

def own_ibis(build, point, notes="  typ: mos_tt, 1.20 V, 25 C"):
    text = (CASES / "ibis_good.ibs").read_text().replace(
        "[Notes]        One typ column, so min and max are NA throughout.",
        f"[Notes]\nColumns:\n{notes}")
    path = build / "ibis" / point / "sg13g2_inv_1.ibs"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def test_point_with_its_own_file_gives_nine_loads(conventions, tmp_path):
    own_ibis(tmp_path, "tt_25C")
    found = whole.subjects(conventions, tmp_path, ["sg13g2_inv_1"], [POINTS["tt_25C"]])
    assert [subject.name for subject in found] == ["sg13g2_inv_1 at tt_25C"]
    assert len(found[0].loads) == 9
    assert found[0].path == tmp_path / "study" / "tt_25C" / "sg13g2_inv_1" / "coefficients.csv"


def test_point_without_its_own_file_is_refused(conventions, tmp_path):
    own_ibis(tmp_path, "tt_25C")
    before = listing(tmp_path)
    with pytest.raises(StudyError, match="1 of 2 cell and point pairs have no IBIS file of "
                                         "their own, first .*tt_m40C/sg13g2_inv_1.ibs; no "
                                         "other point's file stands in"):
        whole.subjects(conventions, tmp_path, ["sg13g2_inv_1"],
                       [POINTS["tt_25C"], POINTS["tt_m40C"]])
    assert listing(tmp_path) == before


@pytest.mark.parametrize("notes, message", [
    ("  typ: mos_ss, 1.20 V, 25 C", "its typ column is mos_ss, 1.2 V, 25 C, not point tt_25C"),
    ("", "the notes give no process for the typ column"),
])
def test_file_of_another_point_is_refused(conventions, tmp_path, notes, message):
    own_ibis(tmp_path, "tt_25C", notes)
    with pytest.raises(StudyError, match=message):
        whole.subjects(conventions, tmp_path, ["sg13g2_inv_1"], [POINTS["tt_25C"]])


def test_file_at_another_temperature_is_refused(conventions, tmp_path):
    own_ibis(tmp_path, "tt_m40C")
    with pytest.raises(StudyError, match="25 C, not point tt_m40C \\(mos_tt, 1.2 V, -40 C\\)"):
        whole.subjects(conventions, tmp_path, ["sg13g2_inv_1"], [POINTS["tt_m40C"]])


def test_whole_study_refuses_a_point_without_its_file_and_writes_nothing(
        conventions, tmp_path, monkeypatch, capsys):
    work = tmp_path / "work"
    own_ibis(work / "build", "tt_25C")
    before = listing(work)
    monkeypatch.chdir(work)
    monkeypatch.setattr(command.kit, "build_conventions", lambda cells: conventions)
    code = cli.main(["study", "--whole", "--cells", "sg13g2_inv_1", "--points", "tt_25C",
                     "ff_125C", "--jobs", "1"])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.err.strip().splitlines() == [
        "tandem-wave: error: 1 of 2 cell and point pairs have no IBIS file of their own, "
        "first build/ibis/ff_125C/sg13g2_inv_1.ibs; no other point's file stands in (run "
        "tandem-wave ibis)"]
    assert listing(work) == before


@pytest.mark.parametrize("options, message", [
    (["--record", "--points", "tt_25C"], "--points and --study-file apply to --whole only"),
    (["--whole", "--findings", "f.csv"], "--findings applies to --check and --record"),
])
def test_options_of_the_other_stages_are_refused(tmp_path, monkeypatch, capsys, options,
                                                  message):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["study", *options]) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Misses are rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("miss, result", [
    (die.PlaybackMiss("no crossing", "never reached 0.6 V"), "miss: no crossing"),
    (ccs.CcsMiss("playback never crosses a threshold:\n no 50% crossing"),
     "miss: playback never crosses a threshold: no 50% crossing"),
])
def test_a_miss_is_a_recorded_row(tmp_path, miss, result):
    rows = [row(), row(load="pi R=1Rf", model=miss)]
    _, found = read_record(whole.write_record(tmp_path / "study.csv", rows, "c", "unknown"))
    assert len(found) == 2
    assert found[1]["result"] == result
    assert found[1]["delay_spice_ps"] == "100"
    assert found[1]["delay_model_ps"] == "" and found[1]["slew_error_pct"] == ""


LOADS = (Load("C=0.44Cmax", "capacitance", 0.44, c1=132e-15),
         Load("mid R=1Rf", "midrail", 1.0, r=2730.0))


class FakeModule:
    def __init__(self, measured):
        self.measured = measured
        self.stages = []

    def ccs_stage(self, pool, conventions, build, cells, points, log):
        self.stages.append((cells, points))

    def ccs_playback(self, pool, conventions, build, cell, point, loads):
        return self.measured


def ccs_subject():
    return check.Subject("sg13g2_inv_1", POINTS["tt_25C"], None, Path("unused"), LOADS,
                         "sg13g2_inv_1 at tt_25C")


DIRECT = {("sg13g2_inv_1", "tt_25C"): {(edge, load.label): (100e-12, 50e-12)
                                       for edge in ("rising", "falling") for load in LOADS}}


def test_ccs_miss_is_a_row_and_every_case_is_kept():
    measured = {key: (101e-12, 50e-12) for key in DIRECT[("sg13g2_inv_1", "tt_25C")]}
    measured[("falling", "mid R=1Rf")] = ccs.CcsMiss("no swing into the load")
    module = FakeModule(measured)
    rows = whole.ccs_rows(module, None, {}, "build", [ccs_subject()], DIRECT, print)
    assert module.stages == [(["sg13g2_inv_1"], ["tt_25C"])]
    assert len(rows) == 4
    assert {(r["method"], r["fixture"], r["held"]) for r in rows} == {("ccs", "-", "-")}
    missed = [r for r in rows if r["result"] != check.MEASURED]
    assert [(r["edge"], r["load"], r["result"]) for r in missed] == [
        ("falling", "mid R=1Rf", "miss: no swing into the load")]


def test_ccs_model_error_is_one_line():
    class Failing(FakeModule):
        class CcsModelError(RuntimeError):
            pass

        def ccs_playback(self, *arguments):
            raise self.CcsModelError("build/study/tt_25C/ccs.lib not found")

    with pytest.raises(StudyError, match="CCS model: build/study/tt_25C/ccs.lib not found"):
        whole.ccs_rows(Failing({}), None, {}, "build", [ccs_subject()], DIRECT, print)


@pytest.mark.parametrize("change, message", [
    (lambda measured: measured.pop(("rising", "C=0.44Cmax")), "gives no figure for C=0.44Cmax"),
    (lambda measured: measured.update({("rising", "C=0.44Cmax"): ccs.CcsError("bad table")}),
     "C=0.44Cmax, rising: bad table"),
])
def test_ccs_playback_without_a_figure_or_with_an_error_fails(change, message):
    measured = {key: (101e-12, 50e-12) for key in DIRECT[("sg13g2_inv_1", "tt_25C")]}
    change(measured)
    with pytest.raises(StudyError, match=message):
        whole.ccs_rows(FakeModule(measured), None, {}, "build", [ccs_subject()], DIRECT, print)


# ------------------------------------------------------------------------------
# Statistics of a panel
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [[3.0, -7.0, 1.0], [-7.0, 1.0, 3.0], [1.0, 3.0, -7.0]])
def test_statistics_in_every_order(errors):
    found = whole.statistics(errors, 1)
    assert (found.count, found.misses) == (3, 1)
    assert found.median == pytest.approx(1.0)
    assert found.worst == -7.0
    assert found.within == pytest.approx(0.5)


@pytest.mark.parametrize("errors, worst", [([7.0, -3.0], 7.0), ([-3.0, 7.0], 7.0),
                                           ([-7.5, 7.0], -7.5), ([7.0, -7.5], -7.5)])
def test_worst_keeps_its_sign(errors, worst):
    assert whole.statistics(errors, 0).worst == worst


@pytest.mark.parametrize("error, within", [(5.0, 1.0), (-5.0, 1.0), (5.001, 0.0),
                                           (-5.001, 0.0)])
def test_share_within_five_percent_just_past_the_limit(error, within):
    assert whole.statistics([error], 0).within == within


def test_statistics_of_misses_alone_and_of_nothing():
    found = whole.statistics([], 2)
    assert (found.count, found.misses, found.within) == (0, 2, 0.0)
    assert math.isnan(found.median) and math.isnan(found.worst)
    with pytest.raises(StudyError, match="no figure and no miss"):
        whole.statistics([], 0)
    with pytest.raises(StudyError, match="not finite"):
        whole.statistics([1.0, float("nan")], 0)


def synthetic_rows():
    return [
        row(point="tt_25C", model=(103e-12, 49e-12)),                       # +3%, -2%
        row(point="ss_125C", model=(92e-12, 56e-12), edge="falling"),       # -8%, +12%
        row(point="ff_m40C", load="pi R=1Rf", model=die.PlaybackMiss("no convergence", "")),
        row(point="tt_m40C", load="mid R=1Rf", spice=(0.8e-12, 40e-12),
            model=(3.3e-12, 42e-12)),                                        # +2.5 ps, +5%
        row(method="ramp", point="tt_25C", model=(120e-12, 60e-12)),
    ]


def test_figures_leave_mid_rail_delays_out_of_the_percent():
    rows = [r for r in synthetic_rows() if r["method"] == "dual_waveform"]
    errors, misses, left_out = whole.figures(rows, "delay")
    assert errors == pytest.approx([3.0, -8.0]) and (misses, left_out) == (1, 1)
    errors, misses, left_out = whole.figures(rows, "slew")
    assert errors == pytest.approx([-2.0, 12.0, 5.0]) and (misses, left_out) == (1, 0)
    errors, misses, left_out = whole.figures(rows, "midrail_delay")
    assert errors == pytest.approx([2.5]) and (misses, left_out) == (0, 0)
    with pytest.raises(StudyError, match="quantity 'power'"):
        whole.figures(rows, "power")


def test_share_per_panel_counts_a_miss_outside():
    rows = [r for r in synthetic_rows() if r["method"] == "dual_waveform"]
    groups = whole.panels(POINTS)
    assert list(groups) == ["typical (tt)", "slow (ss)", "fast (ff)", "-40 C", "25 C", "125 C"]
    assert groups["-40 C"] == {"tt_m40C", "ss_m40C", "ff_m40C"}
    # delays 3 and -8, a missed delay, slews -2, 12 and 5, a missed slew
    assert whole.share(rows) == pytest.approx(3 / 7)
    assert whole.share([r for r in rows if r["point"] in groups["fast (ff)"]]) == 0.0
    assert whole.share([r for r in rows if r["point"] in groups["-40 C"]]) == pytest.approx(1 / 3)
    assert whole.share([]) is None


def test_unknown_process_has_no_panel():
    with pytest.raises(StudyError, match="process 'xx' is none of tt, ss, ff"):
        whole.panels({"xx_25C": {"process": "xx", "temp": 25.0}})


def test_summary_states_ngspice_and_the_remark():
    lines = []
    whole.print_summary(synthetic_rows(), POINTS, "tandem-wave study --whole", "unknown",
                        lines.append)
    text = "\n".join(lines)
    assert "record's commit column says unknown" in text
    dual = next(line for line in lines if line.startswith("dual_waveform "))
    assert dual.split()[1:3] == ["42.9%", "100.0%"]
    assert "played back in ngspice, not in a board simulator" in text
    assert "Re: Rising Waveform Loading Effects" in text
    assert "The best was dual_waveform (42.9%) and the least ramp (0.0%)" in text


# ------------------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------------------

def test_histograms_are_written(tmp_path):
    rows = [r for r in synthetic_rows() if r["method"] == "dual_waveform"]
    paths = histograms.plot_all(rows, POINTS, tmp_path / "plots", "tandem-wave study --whole "
                                "at commit unknown")
    assert sorted(path.name for path in paths) == [
        "dual_waveform_delay.png", "dual_waveform_midrail_delay.png", "dual_waveform_slew.png"]
    for path in paths:
        assert path.stat().st_size > 0
        with Image.open(path) as image:
            assert image.size == (1200, 700)
            assert image.text["Software"] == "tandem-wave study --whole"
            assert "played back in ngspice, not in a board simulator" in image.text["Title"]


def test_panel_text_counts_misses_and_left_out_delays():
    lines = histograms.panel_lines(np.array([3.0, -8.0, 150.0]), 1, 2, "percent", 100.0)
    assert lines == ["count 3, misses 1", "median +3.00%", "worst +150.00%",
                     "within 5%: 25.0%", "1 past 100% in the end bins",
                     "2 mid-rail delays left out"]
    assert histograms.panel_lines(np.array([]), 0, 0, "ps", 1.0) == ["no case at these points"]


def test_histogram_of_an_absent_method_fails(tmp_path):
    with pytest.raises(StudyError, match="no findings of method ccs"):
        histograms.plot_method(synthetic_rows(), POINTS, "ccs", "delay", tmp_path / "x.png",
                               "run")
    assert list(tmp_path.iterdir()) == []
