# ==============================================================================
# test_command_line.py    tandem-wave commands refuse bad input and a missing kit
# ==============================================================================

import argparse
import copy
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import REPOSITORY, fake_kit, replace_line
from tandem_wave import cli, kit, options
from tandem_wave.cells import CELLS, built_cells
from tandem_wave.ibis import solve
from tandem_wave.sta import drive
from tandem_wave.study import check

COMMAND = Path(sys.executable).parent / "tandem-wave"
CASES = REPOSITORY / "tests" / "cases"


def run_lib(work, pdk_root):
    shutil.copytree(REPOSITORY / "signoff", work / "signoff")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([str(COMMAND), "lib", "--jobs", "1", "--build", str(work / "build")],
                          cwd=work, env=environment, capture_output=True, text=True, timeout=120)


def libraries(folder):
    return sorted(str(path) for path in Path(folder).rglob("*.lib") if not path.is_symlink())


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    return folder


def test_lib_without_pdk_root_exits_with_message(work):
    result = run_lib(work, None)
    assert result.returncode != 0
    assert "tandem-wave: error: PDK_ROOT is not set" in result.stderr
    assert "Traceback" not in result.stderr
    assert libraries(work) == []


def test_lib_with_empty_pdk_root_exits_with_message(work, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_lib(work, empty)
    assert result.returncode != 0
    assert f"kit ihp-sg13g2 not found under PDK_ROOT={empty}" in result.stderr
    assert libraries(work) == []


def test_lib_with_garbled_kit_liberty_exits_naming_the_file(work, tmp_path):
    root, liberty = fake_kit(tmp_path / "pdk", replace_line(
        "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;"))
    result = run_lib(work, root)
    assert result.returncode != 0
    assert str(liberty) in result.stderr
    assert "input_threshold_pct_rise is not a number" in result.stderr
    assert "Traceback" not in result.stderr
    assert libraries(work) == []


# ------------------------------------------------------------------------------
# Bad input: one line, exit 1, nothing written
# ------------------------------------------------------------------------------

def with_signoff(work):
    if not (work / "signoff").exists():
        shutil.copytree(REPOSITORY / "signoff", work / "signoff")
    return work


def run_command(work, *arguments, path=None):
    with_signoff(work)
    environment = dict(os.environ)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([str(COMMAND), *arguments], cwd=work, env=environment,
                          capture_output=True, text=True, timeout=120)


def build_files(work):
    folder = work / "build"
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def assert_refused(result, work, message, kept=()):
    assert result.returncode == 1, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().splitlines() == [f"tandem-wave: error: {message}"]
    assert build_files(work) == sorted(kept)


def run_main(work, monkeypatch, capsys, *arguments):
    """The command in this process, for inputs whose refusal needs no fresh interpreter."""
    monkeypatch.chdir(with_signoff(work))
    code = cli.main(list(arguments))
    captured = capsys.readouterr()
    return subprocess.CompletedProcess(arguments, code, captured.out, captured.err)


def path_without_ngspice(folder):
    """PATH without the folders that hold ngspice; their sta and yosys are linked in."""
    tools = folder / "tools"
    tools.mkdir()
    kept = []
    for entry in os.environ["PATH"].split(os.pathsep):
        if entry and (Path(entry) / "ngspice").exists():
            for tool in ("sta", "yosys"):
                if (Path(entry) / tool).exists() and not (tools / tool).exists():
                    (tools / tool).symlink_to(Path(entry) / tool)
        else:
            kept.append(entry)
    path = os.pathsep.join([str(COMMAND.parent), str(tools)] + kept)
    assert shutil.which("ngspice", path=path) is None
    assert shutil.which("sta", path=path) and shutil.which("yosys", path=path)
    return path


@pytest.fixture
def built(work, kit_conventions):
    """A build whose kit.json holds the built cells, as tandem-wave lib leaves it."""
    conventions = copy.deepcopy(kit_conventions)
    conventions["areas"] = {name: conventions["areas"][name] for name in built_cells()}
    for corner in conventions["corners"].values():
        corner["header"]["cells"] = {name: corner["header"]["cells"][name]
                                     for name in built_cells()}
    kit.write_conventions(conventions, work / "build" / "kit.json")
    return work


def test_gates_refuses_an_unknown_cell(built):
    result = run_command(built, "gates", "--cells", "nokit_inv")
    assert_refused(result, built, "unknown cell 'nokit_inv' (valid: sg13g2_inv_1, sg13g2_buf_8)",
                   ["kit.json"])


def test_gates_refuses_a_cell_the_build_did_not_characterise(built, monkeypatch, capsys):
    result = run_main(built, monkeypatch, capsys, "gates", "--cells", "sg13g2_inv_1",
                      "sg13g2_a21oi_2")
    assert_refused(result, built, "cell 'sg13g2_a21oi_2' is not characterised in this build "
                   "(valid: sg13g2_inv_1, sg13g2_buf_8, the cells of build/kit.json)",
                   ["kit.json"])


def test_gates_refuses_an_unknown_corner(built, monkeypatch, capsys):
    result = run_main(built, monkeypatch, capsys, "gates", "--corners", "tt", "xx")
    assert_refused(result, built, "unknown corner 'xx' (valid: tt, ss, ff)", ["kit.json"])


def test_gates_refuses_a_garbled_kit_json(built, monkeypatch, capsys):
    kit_file = built / "build" / "kit.json"
    kit_file.write_text(kit_file.read_text()[:-40])
    result = run_main(built, monkeypatch, capsys, "gates")
    assert result.returncode == 1
    assert result.stderr.startswith("tandem-wave: error: build/kit.json cannot be read (")
    assert build_files(built) == ["kit.json"]


def test_kit_json_without_its_sections_is_refused(tmp_path):
    path = tmp_path / "kit.json"
    path.write_text('{"corners": {}}')
    with pytest.raises(kit.KitError, match="holds no corners, paths and areas"):
        kit.load_conventions(path, "tandem-wave lib")


def test_gates_refuses_a_missing_case_folder(built, monkeypatch, capsys):
    result = run_main(built, monkeypatch, capsys, "gates", "--cases", str(built / "nowhere"))
    assert_refused(result, built, f"timed-path case file {built / 'nowhere' / 'tandem_path.v'} "
                   f"(netlist) not found", ["kit.json"])


def test_gates_without_ngspice_writes_nothing(built, tmp_path):
    result = run_command(built, "gates", "--cases", str(CASES),
                         path=path_without_ngspice(tmp_path))
    assert_refused(result, built, "required tools not on PATH: ngspice", ["kit.json"])


def test_gates_without_a_build_names_tandem_wave_lib(work):
    result = run_command(work, "gates")
    assert_refused(result, work, "build/kit.json not found: tandem-wave lib writes it, and "
                   "make run and make test run tandem-wave lib")


def test_lib_without_ngspice_writes_nothing(work, tmp_path):
    result = run_command(work, "lib", path=path_without_ngspice(tmp_path))
    assert_refused(result, work, "ngspice is not on PATH: install ngspice 45 or add the folder "
                   "that holds it to PATH")


def test_lib_refuses_an_unknown_corner(work):
    result = run_command(work, "lib", "--corners", "xx")
    assert_refused(result, work, "unknown corner 'xx' (valid: tt, ss, ff)")


def test_lib_refuses_an_unknown_cell(work, monkeypatch, capsys):
    result = run_main(work, monkeypatch, capsys, "lib", "--cells", "sg13g2_inv_1", "nokit_inv")
    assert_refused(result, work, f"unknown cell 'nokit_inv' (valid: {', '.join(CELLS)})")


def test_lib_write_only_without_a_build_names_tandem_wave_lib(work, monkeypatch, capsys):
    result = run_main(work, monkeypatch, capsys, "lib", "--write-only")
    assert_refused(result, work, "build/kit.json not found: tandem-wave lib writes it, and "
                   "make run and make test run tandem-wave lib")


def test_ibis_refuses_an_unknown_point_before_writing_kit_json(work):
    result = run_command(work, "ibis", "--points", "nowhere_25C")
    assert_refused(result, work, "unknown study point 'nowhere_25C' (valid: tt_m40C, tt_25C, "
                   "tt_125C, ss_m40C, ss_25C, ss_125C, ff_m40C, ff_25C, ff_125C)")


def test_ibis_refuses_an_unknown_cell(work, monkeypatch, capsys):
    result = run_main(work, monkeypatch, capsys, "ibis", "--cells", "nokit_inv")
    assert_refused(result, work, f"unknown cell 'nokit_inv' (valid: {', '.join(CELLS)})")


def test_ibis_without_ngspice_writes_nothing(work, tmp_path):
    result = run_command(work, "ibis", "--cells", "sg13g2_inv_1",
                         path=path_without_ngspice(tmp_path))
    assert_refused(result, work, "ngspice is not on PATH: install ngspice 45 or add the folder "
                   "that holds it to PATH")


def test_ibis_write_only_without_a_build_names_tandem_wave_ibis(work, monkeypatch, capsys):
    result = run_main(work, monkeypatch, capsys, "ibis", "--write-only")
    assert_refused(result, work, "build/ibis/kit.json not found: tandem-wave ibis writes it, "
                   "and make run and make test run tandem-wave ibis")


def test_study_refuses_an_unknown_cell(work, monkeypatch, capsys):
    result = run_main(work, monkeypatch, capsys, "study", "--coefficients", "--cells",
                      "nokit_inv")
    assert_refused(result, work, f"unknown cell 'nokit_inv' (valid: {', '.join(CELLS)})")


def test_study_without_ngspice_writes_nothing(work, tmp_path):
    result = run_command(work, "study", "--coefficients", path=path_without_ngspice(tmp_path))
    assert_refused(result, work, "ngspice is not on PATH: install ngspice 45 or add the folder "
                   "that holds it to PATH")


def test_study_check_without_findings_runs_nothing(work, monkeypatch, capsys):
    result = run_main(work, monkeypatch, capsys, "study", "--check", "--findings",
                      "nowhere.csv")
    assert_refused(result, work, "nowhere.csv not found: record it with tandem-wave study "
                   "--record")


@pytest.mark.parametrize("command", [["lib"], ["gates"], ["ibis"], ["study", "--check"]])
def test_every_command_refuses_a_jobs_count_of_zero(work, command):
    result = run_command(work, *command, "--jobs", "0")
    assert_refused(result, work, "--jobs takes a positive integer, not '0'")


@pytest.mark.parametrize("jobs", ["0", "-1", "two", "1.5", ""])
def test_jobs_must_be_a_positive_integer(jobs):
    with pytest.raises(options.InputError, match=f"^--jobs takes a positive integer, not '{jobs}'$"):
        options.jobs_count(jobs)


@pytest.mark.parametrize("rounds", ["5", "-1", "two", "1.5", ""])
def test_rounds_must_be_an_integer_from_zero_to_four(rounds):
    with pytest.raises(options.InputError,
                       match=f"^--rounds takes an integer from 0 to 4, not '{rounds}'$"):
        options.rounds_count(rounds, 4)


def test_rounds_count_takes_zero_and_four():
    assert options.rounds_count("0", 4) == 0
    assert options.rounds_count("4", 4) == 4


def test_lib_refuses_five_rounds(work):
    result = run_command(work, "lib", "--refine", "--rounds", "5")
    assert_refused(result, work, "--rounds takes an integer from 0 to 4, not '5'")


def test_jobs_count_takes_one_and_more():
    assert options.jobs_count("1") == 1
    assert options.jobs_count("12") == 12


# ------------------------------------------------------------------------------
# Help text
# ------------------------------------------------------------------------------

def subcommands():
    top = cli.parser()
    group = next(a for a in top._actions if isinstance(a, argparse._SubParsersAction))
    return group.choices


def test_every_option_has_help_and_every_value_its_default():
    for name, command in subcommands().items():
        for action in command._actions:
            if isinstance(action, argparse._HelpAction):
                continue
            assert action.help, f"{name} {action.option_strings} has no help"
            if action.nargs != 0:
                assert "(default: " in action.help, f"{name} {action.option_strings}"


def test_help_lists_the_valid_values():
    commands = subcommands()
    options = {(name, option): action.help for name, command in commands.items()
               for action in command._actions for option in action.option_strings}
    for name in ("lib", "ibis", "study"):
        assert ", ".join(CELLS) in options[(name, "--cells")]
    assert "kit.json" in options[("gates", "--cells")]
    assert "(tt, ss, ff)" in options[("lib", "--corners")]
    assert "tt_m40C, tt_25C, tt_125C, ss_m40C" in options[("ibis", "--points")]
    for name in ("lib", "gates", "ibis", "study"):
        assert "the cores this process may use" in options[(name, "--jobs")]


# ------------------------------------------------------------------------------
# Output resistance of a name outside the cell table
# ------------------------------------------------------------------------------

def test_drive_refuses_an_unknown_cell(kit_conventions, tmp_path):
    with pytest.raises(drive.DriveError, match="unknown cell 'nokit_inv' \\(valid: sg13g2_inv_1"):
        drive.mid_swing_currents(kit_conventions, "nokit_inv", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_drive_refuses_conventions_without_its_corner(kit_conventions, tmp_path):
    conventions = dict(kit_conventions, corners={"ss": kit_conventions["corners"]["ss"]})
    with pytest.raises(drive.DriveError, match="corner tt, which the conventions do not hold "
                                               "\\(corners: ss\\)"):
        drive.output_resistance(conventions, "sg13g2_inv_1", tmp_path)


# ------------------------------------------------------------------------------
# Study table
# ------------------------------------------------------------------------------

def coefficients(edge="rising", held=0):
    return solve.Coefficients("dual", edge, "both", np.array([0.0, 1e-11]),
                              np.array([1.0, 0.0]), np.array([0.0, 1.0]), held)


def table_lines(loads):
    rows = [check.finding("sg13g2_inv_1", "tt_25C", load, coefficients(), (0.76e-12, 50e-12),
                          (35.5e-12, 51e-12)) for load in loads]
    lines = []
    check.print_rows(rows, lines.append)
    return lines


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_study_table_gives_no_delay_percent_into_the_resistor_to_mid_rail(order):
    loads = [("mid R=1Rf", "C=0.44Cmax")[k] for k in order]
    lines = table_lines(loads)
    assert len(lines) == 4
    for line, load in zip(lines[1:3], loads):
        fields = line.split()
        assert fields[-4] == ("-" if load.startswith("mid") else "4571.05")
        assert fields[-5] == "34.74"
        assert fields[-1] == "2.00"
    assert lines[3].startswith("'-': into a resistor to mid-rail the cell can switch")


def test_study_table_without_the_resistor_to_mid_rail_has_no_note():
    lines = table_lines(["C=0.44Cmax", "pi R=1Rf"])
    assert len(lines) == 3
    assert all(line.split()[-4] != "-" for line in lines[1:])


def test_held_points_are_logged_only_where_points_were_held(monkeypatch, tmp_path):
    solved = [coefficients("rising", 0), coefficients("falling", 3)]
    monkeypatch.setattr(check, "check_point", lambda conventions: "tt_25C")
    monkeypatch.setattr(check, "get_point", lambda conventions, name: {"name": name})
    monkeypatch.setattr(check.die, "read_model", lambda build, point, cell: None)
    monkeypatch.setattr(check.solve, "solve_all", lambda model, column: solved)
    monkeypatch.setattr(check.solve, "write_coefficients", lambda path, stored: None)

    class Pool:
        def map(self, function, tasks):
            return [None] * len(tasks)

    lines = []
    check.coefficient_stage(Pool(), {}, tmp_path, ["sg13g2_inv_1"], lines.append)
    assert lines == ["sg13g2_inv_1 dual_waveform falling: 3 points held"]
