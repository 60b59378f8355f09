# ==============================================================================
# test_replay.py    named unseen-points cases and the left-out arc rows
# ==============================================================================

import copy
import shutil
import subprocess
from pathlib import Path

import pytest

from synthetic import REPOSITORY
from tandem_wave import cli, kit
from tandem_wave.cells import built_cells
from tandem_wave.options import InputError
from tandem_wave.sta import gates, unseen

CASES = REPOSITORY / "tests" / "cases"
SLEWS = [1e-11, 1e-10, 1e-9]
LOADS = [1e-15, 1e-14, 1e-13]

LUMPED_RISE = "sg13g2_inv_1/A/tt/-/C=2.154f S=21.54p/rise"
PI_FALL     = "sg13g2_inv_1/A/tt/-/pi R=3Rf C2=0.3Cmax S=215.4p/fall"
BUF_SS      = "sg13g2_buf_8/A/ss/-/C=21.54f S=215.4p/fall"


# ------------------------------------------------------------------------------
# Build with indices and candidate libraries, no ngspice run
# ------------------------------------------------------------------------------

def write_indices(build, corner, cell_name, pins):
    for pin in pins:
        path = build / "char" / corner / cell_name / f"{pin}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f'{{"slews": {SLEWS}, "loads": {LOADS}}}')


def write_candidate(build, corner):
    path = build / "lib" / "candidate" / corner / f"tandem_wave_{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("library (x) {}\n")


@pytest.fixture
def work(tmp_path, kit_conventions, monkeypatch):
    """A build as tandem-wave lib leaves it for the built cells, with made-up indices."""
    folder = tmp_path / "work"
    shutil.copytree(REPOSITORY / "signoff", folder / "signoff")
    conventions = copy.deepcopy(kit_conventions)
    conventions["areas"] = {name: conventions["areas"][name] for name in built_cells()}
    kit.write_conventions(conventions, folder / "build" / "kit.json")
    for corner in ("tt", "ss", "ff"):
        for cell_name in built_cells():
            write_indices(folder / "build", corner, cell_name, ["A"])
        write_candidate(folder / "build", corner)
    monkeypatch.chdir(folder)
    return folder


def build_files(work):
    return sorted(str(path.relative_to(work / "build"))
                  for path in (work / "build").rglob("*") if path.is_file())


def run_main(capsys, *arguments):
    code = cli.main(list(arguments))
    captured = capsys.readouterr()
    return subprocess.CompletedProcess(arguments, code, captured.out, captured.err)


def assert_refused(result, work, kept, message):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr.strip().splitlines() == [f"tandem-wave: error: {message}"]
    assert build_files(work) == kept


# ------------------------------------------------------------------------------
# Case names
# ------------------------------------------------------------------------------

def test_case_names_follow_the_gate_labels():
    cases = unseen.make_cases(SLEWS, LOADS, 3e3)
    assert [case.label for case in cases][:2] == ["C=2.154f S=21.54p", "C=21.54f S=21.54p"]
    assert unseen.case_name("sg13g2_inv_1", "A", "tt", "", cases[0].label, "rise") == LUMPED_RISE
    assert (unseen.case_name("sg13g2_mux2_1", "S", "ss", "A0&!A1", cases[0].label, "fall")
            == "sg13g2_mux2_1/S/ss/A0&!A1/C=2.154f S=21.54p/fall")


def test_case_labels_do_not_depend_on_r_fixture():
    light = unseen.make_cases(SLEWS, LOADS, 1.0)
    heavy = unseen.make_cases(SLEWS, LOADS, 5e3)
    assert [case.label for case in light] == [case.label for case in heavy]
    assert [case.r for case in light] != [case.r for case in heavy]


# ------------------------------------------------------------------------------
# Selection: exactly the named cases and edges
# ------------------------------------------------------------------------------

def test_plans_keep_only_the_named_cases(work):
    build = work / "build"
    plans = unseen.make_plans(build, built_cells(), ["tt", "ss", "ff"],
                              {name: 3e3 for name in built_cells()},
                              {LUMPED_RISE, PI_FALL, BUF_SS})
    assert [(plan.cell, plan.corner, [case.label for case in plan.cases]) for plan in plans] == [
        ("sg13g2_inv_1", "tt", ["C=2.154f S=21.54p", "pi R=3Rf C2=0.3Cmax S=215.4p"]),
        ("sg13g2_buf_8", "ss", ["C=21.54f S=215.4p"])]


def test_plans_without_a_selection_hold_every_case(work):
    plans = unseen.make_plans(work / "build", ["sg13g2_inv_1"], ["tt"], {"sg13g2_inv_1": 3e3})
    assert len(plans) == 1 and len(plans[0].cases) == 12


class FakePool:
    def map(self, function, tasks):
        return [function(task, Path("runs")) for task in tasks]


def test_run_simulates_and_compares_only_the_named_edges(work, monkeypatch):
    simulated, played = [], []

    def spice_job(conventions, plan, kind, items):
        simulated.append((plan.cell, plan.corner, kind, [(c.label, e) for c, e in items]))
        return lambda folder: [(20e-12, 30e-12)] * len(items)

    def sta_job(build, plan, cases):
        return lambda: {(case, edge): (20e-12, 30e-12) for case in cases
                        for edge in unseen.EDGES}

    def playback_job(conventions, plan, items):
        played.append((plan.cell, plan.corner, [(c.label, e) for c, e in items]))
        return lambda folder: {item: (20e-12, 30e-12) for item in items}

    monkeypatch.setattr(unseen, "spice_job", spice_job)
    monkeypatch.setattr(unseen, "sta_job", sta_job)
    monkeypatch.setattr(unseen, "playback_job", playback_job)
    names = {LUMPED_RISE, PI_FALL, BUF_SS}
    rows, plans, _ = unseen.run(FakePool(), {}, work / "build", built_cells(),
                                ["tt", "ss", "ff"], {name: 3e3 for name in built_cells()},
                                names)

    assert simulated == [
        ("sg13g2_inv_1", "tt", "lumped", [("C=2.154f S=21.54p", "rise")]),
        ("sg13g2_inv_1", "tt", "pi", [("pi R=3Rf C2=0.3Cmax S=215.4p", "fall")]),
        ("sg13g2_buf_8", "ss", "lumped", [("C=21.54f S=215.4p", "fall")])]
    assert played == [
        ("sg13g2_inv_1", "tt", [("C=2.154f S=21.54p", "rise"),
                                ("pi R=3Rf C2=0.3Cmax S=215.4p", "fall")]),
        ("sg13g2_buf_8", "ss", [("C=21.54f S=215.4p", "fall")])]
    assert {gates.replay_name(row) for row in rows} == names
    # both models on a lumped case, the playback alone on a pi case
    assert len(rows) == 4 + 2 + 4


# ------------------------------------------------------------------------------
# Names checked against the build before anything is written
# ------------------------------------------------------------------------------

def test_a_cell_the_build_does_not_hold_fails(work, capsys):
    kept = build_files(work)
    name = "sg13g2_a21oi_2/B1/tt/!A1&!A2/C=2.154f S=21.54p/rise"
    result = run_main(capsys, "gates", "--replay", name)
    assert_refused(result, work, kept,
                   f"replay case '{name}': cell 'sg13g2_a21oi_2' is not characterised in this "
                   f"build (valid: sg13g2_inv_1, sg13g2_buf_8, the cells of build/kit.json)")


def test_a_cell_of_no_kit_fails(work, capsys):
    kept = build_files(work)
    name = "nokit_inv/A/tt/-/C=2.154f S=21.54p/rise"
    result = run_main(capsys, "gates", "--replay", name)
    assert_refused(result, work, kept, f"replay case '{name}': unknown cell 'nokit_inv' "
                   f"(valid: sg13g2_inv_1, sg13g2_buf_8)")


@pytest.mark.parametrize("name, message", [
    ("sg13g2_inv_1/A/tt/-/C=3f S=21.54p/rise",
     "sg13g2_inv_1/A at tt has no case 'C=3f S=21.54p' (valid: C=2.154f S=21.54p, "
     "C=21.54f S=21.54p, C=2.154f S=215.4p, C=21.54f S=215.4p, "
     "pi R=0.3Rf C2=0.3Cmax S=21.54p, pi R=1Rf C2=0.3Cmax S=21.54p, "
     "pi R=3Rf C2=0.3Cmax S=21.54p, pi R=1Rf C2=0.6Cmax S=21.54p, "
     "pi R=0.3Rf C2=0.3Cmax S=215.4p, pi R=1Rf C2=0.3Cmax S=215.4p, "
     "pi R=3Rf C2=0.3Cmax S=215.4p, pi R=1Rf C2=0.6Cmax S=215.4p)"),
    ("sg13g2_inv_1/B/tt/-/C=2.154f S=21.54p/rise",
     "sg13g2_inv_1 has no arc from pin 'B' (valid: A)"),
    ("sg13g2_inv_1/A/xx/-/C=2.154f S=21.54p/rise", "unknown corner 'xx' (valid: tt, ss, ff)"),
    ("sg13g2_inv_1/A/tt/B/C=2.154f S=21.54p/rise",
     "sg13g2_inv_1/A has no side state 'B' (valid: -)"),
    ("sg13g2_inv_1/A/tt/-/C=2.154f S=21.54p/up", "unknown edge 'up' (valid: rise, fall)"),
])
def test_an_unknown_part_of_a_name_fails(work, capsys, name, message):
    kept = build_files(work)
    result = run_main(capsys, "gates", "--replay", LUMPED_RISE, name)
    assert_refused(result, work, kept, f"replay case '{name}': {message}")


@pytest.mark.parametrize("name", [
    "sg13g2_inv_1/A/tt/C=2.154f S=21.54p/rise",
    "sg13g2_inv_1/A/tt/-/C=2.154f S=21.54p/rise/rise",
    "sg13g2_inv_1//tt/-/C=2.154f S=21.54p/rise",
    "sg13g2_inv_1/A/tt/-/C=2.154f S=21.54p /rise",
    "sg13g2_inv_1 A tt - C=2.154f S=21.54p rise",
])
def test_a_garbled_name_fails(work, capsys, name):
    kept = build_files(work)
    result = run_main(capsys, "gates", "--replay", name)
    assert_refused(result, work, kept, f"replay case '{name}' is not of the form "
                   f"CELL/PIN/CORNER/STATE/CASE/EDGE")


def test_a_pin_without_results_fails(work, capsys):
    (work / "build" / "char" / "ff" / "sg13g2_buf_8" / "A.json").unlink()
    kept = build_files(work)
    name = "sg13g2_buf_8/A/ff/-/C=2.154f S=21.54p/rise"
    result = run_main(capsys, "gates", "--replay", name)
    assert_refused(result, work, kept, f"replay case '{name}': characterisation result "
                   f"build/char/ff/sg13g2_buf_8/A.json not found")


def test_a_corner_without_candidate_library_fails(work, capsys):
    shutil.rmtree(work / "build" / "lib" / "candidate" / "ss")
    kept = build_files(work)
    result = run_main(capsys, "gates", "--replay", BUF_SS)
    assert_refused(result, work, kept, f"replay case '{BUF_SS}': candidate library "
                   f"build/lib/candidate/ss/tandem_wave_ss.lib not found: run tandem-wave lib "
                   f"first")


def test_a_name_given_twice_fails(work, capsys):
    kept = build_files(work)
    result = run_main(capsys, "gates", "--replay", LUMPED_RISE, BUF_SS, LUMPED_RISE)
    assert_refused(result, work, kept, f"replay case '{LUMPED_RISE}' is named twice")


def test_cells_and_corners_cannot_go_with_a_replay(work, capsys):
    kept = build_files(work)
    result = run_main(capsys, "gates", "--replay", LUMPED_RISE, "--corners", "tt")
    assert_refused(result, work, kept, "--replay and --replay-file take the cells and corners "
                   "from the case names, so --cells and --corners cannot go with them")


def test_case_list_reads_names_and_skips_comments(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text(f"# inverter at tt\n\n{LUMPED_RISE}\n  {PI_FALL}  \n")
    assert gates.replay_names([BUF_SS], path) == [BUF_SS, LUMPED_RISE, PI_FALL]


def test_missing_case_list_fails(work, capsys):
    kept = build_files(work)
    result = run_main(capsys, "gates", "--replay-file", "nowhere.txt")
    assert_refused(result, work, kept, "replay case list nowhere.txt not found")


def test_case_list_without_names_fails(work, capsys):
    (work / "empty.txt").write_text("# nothing\n\n")
    kept = build_files(work)
    result = run_main(capsys, "gates", "--replay-file", "empty.txt")
    assert_refused(result, work, kept, "replay case list empty.txt names no case "
                   "(one CELL/PIN/CORNER/STATE/CASE/EDGE a line)")


@pytest.mark.parametrize("name", ["replay_sg13g2_inv_1_tt.txt", "replay_sg13g2_buf_8_tt.txt"])
def test_committed_case_lists_are_readable(name):
    names = gates.replay_names([], CASES / name)
    assert 2 <= len(names) <= 4
    assert all(len(name.split("/")) == 6 for name in names)


# ------------------------------------------------------------------------------
# Verdict of each named case
# ------------------------------------------------------------------------------

def row(name, model, quantity, ratio, result):
    cell, pin, corner, when, case, edge = name.split("/")
    return {"cell": cell, "pin": pin, "arc": f"{pin}->Y", "corner": corner,
            "when": "" if when == "-" else when, "case": case, "edge": edge, "model": model,
            "quantity": quantity, "ratio": ratio, "model_ps": 20 + 2 * ratio, "spice_ps": 20.0,
            "error_pct": 10 * ratio, "error_ps": 2 * ratio, "limit_ps": 2.0, "result": result,
            "note": ""}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_row_of_a_case_in_both_orders(reverse):
    rows = [row(LUMPED_RISE, "playback", "delay", 0.4, "pass"),
            row(LUMPED_RISE, "opensta", "slew", 1.02, "miss"),
            row(BUF_SS, "playback", "slew", 0.99, "pass"),
            row(BUF_SS, "opensta", "delay", 0.2, "pass")]
    if reverse:
        rows.reverse()
    verdicts = gates.replay_verdicts([LUMPED_RISE, BUF_SS], rows)
    assert [(name, worst["model"], worst["quantity"], passed)
            for name, worst, passed in verdicts] == [
        (LUMPED_RISE, "opensta", "slew", False), (BUF_SS, "playback", "slew", True)]


def test_a_name_without_rows_fails():
    with pytest.raises(gates.GateError, match="gave no compared row"):
        gates.replay_verdicts([LUMPED_RISE, BUF_SS], [row(BUF_SS, "playback", "delay", 0.1,
                                                          "pass")])


@pytest.mark.parametrize("ratio, result, code", [(0.999, "pass", 0), (1.001, "miss", 1)])
def test_replay_exit_status_and_named_miss(work, capsys, monkeypatch, ratio, result, code):
    rows = [row(LUMPED_RISE, "playback", "delay", ratio, result),
            row(LUMPED_RISE, "playback", "slew", 0.5, "pass")]
    monkeypatch.setattr(gates, "resistance_stage", lambda pool, conventions, cells: {})
    monkeypatch.setattr(unseen, "run", lambda *arguments: (rows, [], {}))
    outcome = run_main(capsys, "gates", "--replay", LUMPED_RISE)
    assert outcome.returncode == code
    assert (f"replay case {LUMPED_RISE} misses" in outcome.stdout.splitlines()) == bool(code)
    assert f"replay: {code} of 1 cases miss" in outcome.stdout


# ------------------------------------------------------------------------------
# Arcs left out of the written library
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lines, printed", [
    (["study:histograms  not drawn yet"], []),
    (["arc:sg13g2_inv_1/A/ss  misses by 6%", "study:histograms  not drawn yet",
      "arc:sg13g2_buf_8/A/ff  misses by 7%"], ["arc:sg13g2_inv_1/A/ss", "arc:sg13g2_buf_8/A/ff"]),
])
def test_left_out_prints_each_arc_row(tmp_path, capsys, lines, printed):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    result = run_main(capsys, "left-out", "--pending", str(path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == printed


@pytest.mark.parametrize("content, message", [
    (None, "pending list {path} not found"),
    ("arc:sg13g2_inv_1/A/ss\n", "{path}:1: a row needs a key and a reason"),
    (b"arc:sg13g2_inv_1/A/ss  \xff\n", "pending list {path} cannot be read ("),
])
def test_left_out_of_a_missing_or_garbled_list_fails(tmp_path, capsys, content, message):
    path = tmp_path / "pending"
    if isinstance(content, str):
        path.write_text(content)
    elif content is not None:
        path.write_bytes(content)
    result = run_main(capsys, "left-out", "--pending", str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("tandem-wave: error: " + message.format(path=path))
