# ==============================================================================
# check.py    IBIS-style methods on the check set, and their record
# ==============================================================================

import csv
import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..ibis import solve
from ..ibis.points import column_points, get_point
from ..playback import die
from ..records import write_rows
from ..spice import SimulationError, spice_number
from . import loads as study_loads

CHECK_CELLS    = ("sg13g2_inv_1", "sg13g2_buf_8")
CHECK_COLUMN   = "typ"
RAMP_METHODS   = {"ramp": False, "smoothed_ramp": True}
RAMP_FIXTURE   = {"rising": "gnd", "falling": "vdd"}
MEASURED       = "measured"
REPRODUCE_TIME = 0.5e-12    # s, or REPRODUCE_SHARE of the delay, whichever is larger
REPRODUCE_SHARE = 0.01
FINDINGS       = Path("reports/findings.csv")
KEY            = ["cell", "point", "load", "edge", "method", "fixture"]
COLUMNS        = KEY + ["result", "held", "delay_spice_ps", "delay_model_ps", "delay_error_ps",
                        "delay_error_pct", "slew_spice_ps", "slew_model_ps", "slew_error_ps",
                        "slew_error_pct"]
METHOD_NAMES   = {("single", "opposing"): "single_waveform",
                  ("single", "other"): "single_waveform_other_fixture",
                  ("dual", "both"): "dual_waveform"}


class StudyError(RuntimeError):
    pass


@dataclass(eq=False)
class Subject:
    """One cell at one point: its model, where its coefficients are stored, its loads."""
    cell: str
    point: dict
    model: object
    path: Path
    loads: tuple = ()
    name: str = ""

    def __post_init__(self):
        self.name = self.name or self.cell


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def coefficients_path(build, cell_name, point_name):
    return Path(build) / "ibis" / cell_name / point_name / "coefficients.csv"


def check_point(conventions):
    return column_points(conventions)[CHECK_COLUMN]


def method_name(coefficients):
    if coefficients.method in RAMP_METHODS:
        return coefficients.method
    if coefficients.method == "dual":
        return METHOD_NAMES[("dual", "both")]
    side = "opposing" if coefficients.fixture == solve.opposing_fixture(coefficients.edge) \
        else "other"
    return METHOD_NAMES[("single", side)]


def fixture_waveform(model, column, edge, fixture):
    waves = solve.edge_waveforms(model, column, edge)
    return waves[fixture]


def fixture_load(model, column, fixture):
    volts = 0.0 if fixture == "gnd" else model.voltage_range[column]
    return [f"RFIX pin_dut fix {spice_number(model.r_load)}", f"VFIX fix 0 {spice_number(volts)}"]


# ------------------------------------------------------------------------------
# Ramp start, set by the fixture's own 50% crossing
# ------------------------------------------------------------------------------

def calibrate_ramp(conventions, model, column, point, edge, smoothed, folder, name):
    """Ramp coefficients whose 50% crossing into R_fixture meets the fixture waveform's."""
    fixture = RAMP_FIXTURE[edge]
    wave = fixture_waveform(model, column, edge, fixture)
    voltage = wave.voltage[column]
    _, target, _ = die.swing_times(wave.time, voltage, voltage[0], voltage[-1])

    rise_time = model.ramp[edge][column][1]
    time, a, b = die.ramp_coefficients(edge, rise_time, 0.0, smoothed)
    played = die.play(point, model, column, edge, time, a, b,
                      {"fixture": fixture_load(model, column, fixture)}, folder,
                      conventions["paths"]["spiceinit"], name)["fixture"]
    reached, _ = die.delay_and_slew(played)
    time = time + (target - reached)
    method = "smoothed_ramp" if smoothed else "ramp"
    return solve.Coefficients(method, edge, fixture, time, a, b, 0)


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def coefficient_stage(pool, conventions, build, cells, log):
    """Solve and calibrate every method of each cell, and store the coefficients."""
    point = get_point(conventions, check_point(conventions))
    subjects = [Subject(cell, point, die.read_model(build, point["name"], cell),
                        coefficients_path(build, cell, point["name"])) for cell in cells]
    return solve_subjects(pool, conventions, subjects, log)


def solve_subjects(pool, conventions, subjects, log):
    jobs = [(subject, edge, smoothed) for subject in subjects for edge in study_loads.EDGES
            for smoothed in RAMP_METHODS.values()]

    def run(job, folder):
        subject, edge, smoothed = job
        return calibrate_ramp(conventions, subject.model, CHECK_COLUMN, subject.point, edge,
                              smoothed, folder,
                              f"calibrate_{subject.cell}_{edge}_{int(smoothed)}")

    ramps = pool.map(run, jobs)
    written = []
    for subject in subjects:
        path = Path(subject.path)
        if path.exists():
            path.unlink()
        solved = solve.solve_all(subject.model, CHECK_COLUMN)
        mine = [c for job, c in zip(jobs, ramps) if job[0] is subject]
        solve.write_coefficients(path, mine + solved)
        for coefficients in solved:
            if coefficients.held:
                log(f"{subject.name} {method_name(coefficients)} {coefficients.edge}: "
                    f"{coefficients.held} points held")
        written.append(path)
    return written


def playback_stage(pool, conventions, build, cells):
    """Every stored method and the transistor netlist on the check loads."""
    point = get_point(conventions, check_point(conventions))
    subjects = []
    for cell in cells:
        model = die.read_model(build, point["name"], cell)
        c_max = study_loads.max_capacitance(conventions, point["corner"], cell)
        loads = study_loads.check_loads(model.r_load, c_max)
        subjects.append(Subject(cell, point, model, coefficients_path(build, cell, point["name"]),
                                tuple(loads)))
    rows, _ = play_subjects(pool, conventions, subjects)
    return rows


def play_subjects(pool, conventions, subjects):
    """Rows of every stored method on each subject's loads, and the transistor figures
    keyed by (cell, point name) and then by (edge, load label)."""
    jobs = []
    for subject in subjects:
        jobs += [("direct", subject, load) for load in subject.loads]
        jobs += [("model", subject, coefficients)
                 for coefficients in solve.read_coefficients(subject.path)]

    def run(job, folder):
        kind, subject, item = job
        if kind == "direct":
            return direct_figures(conventions, subject, item, folder)
        return model_figures(conventions, subject, item, folder)

    results = pool.map(run, jobs)
    direct = {}
    for (kind, subject, _), result in zip(jobs, results):
        if kind == "direct":
            direct.setdefault((subject.cell, subject.point["name"]), {}).update(result)
    rows = []
    for (kind, subject, coefficients), result in zip(jobs, results):
        if kind == "direct":
            continue
        spice = direct[(subject.cell, subject.point["name"])]
        for load in subject.loads:
            key = (coefficients.edge, load.label)
            rows.append(finding(subject.cell, subject.point["name"], load.label, coefficients,
                                spice[key], result[key]))
    return sorted(rows, key=lambda row: [row[k] for k in KEY]), direct


def direct_figures(conventions, subject, load, folder):
    """Both edges of one load on the transistor netlist. A transistor run that never
    crosses a threshold is a run error, never a miss."""
    index = subject.loads.index(load)
    waves = study_loads.direct_runs(conventions, subject.cell, subject.point, [load], folder,
                                    f"direct_{subject.cell}_{index}")
    figures = {}
    for key, wave in waves.items():
        try:
            figures[key] = die.delay_and_slew(wave)
        except die.PlaybackMiss as miss:
            raise StudyError(f"{subject.name} into {load.label}, {key[0]}: the transistor run "
                             f"gives {miss}") from None
    return figures


def model_figures(conventions, subject, coefficients, folder):
    """One coefficient set played into each load; a miss stands in for its figures."""
    point, cell = subject.point, subject.cell
    label = f"{method_name(coefficients)}_{coefficients.edge}"
    measured = {}
    for index, load in enumerate(subject.loads):
        key = (coefficients.edge, load.label)
        try:
            wave = die.play(point, subject.model, CHECK_COLUMN, coefficients.edge,
                            coefficients.time, coefficients.a, coefficients.b,
                            {load.label: load.lines(point["vdd"])}, folder,
                            conventions["paths"]["spiceinit"],
                            f"play_{cell}_{label}_{index}")[load.label]
            measured[key] = die.delay_and_slew(wave)
        except die.PlaybackMiss as miss:
            measured[key] = miss
    return measured


def finding(cell, point_name, load_label, coefficients, spice, model):
    """One row; a model that fails on the load is a miss with its reason, no figure."""
    return case_row(cell, point_name, load_label, coefficients.edge, method_name(coefficients),
                    coefficients.fixture, coefficients.held, spice, model)


def case_row(cell, point_name, load_label, edge, method, fixture, held, spice, model):
    row = {"cell": cell, "point": point_name, "load": load_label, "edge": edge,
           "method": method, "fixture": fixture, "held": held}
    if isinstance(model, Exception):
        reason = getattr(model, "reason", "") or " ".join(str(model).split())
        row["result"] = f"miss: {reason}"
        for quantity, transistor in zip(("delay", "slew"), spice):
            row[f"{quantity}_spice_ps"] = transistor * 1e12
            for suffix in ("model_ps", "error_ps", "error_pct"):
                row[f"{quantity}_{suffix}"] = ""
        return row
    row["result"] = MEASURED
    for quantity, transistor, played in zip(("delay", "slew"), spice, model):
        error = played - transistor
        row[f"{quantity}_spice_ps"] = transistor * 1e12
        row[f"{quantity}_model_ps"] = played * 1e12
        row[f"{quantity}_error_ps"] = error * 1e12
        row[f"{quantity}_error_pct"] = 100 * error / abs(transistor)
    return row


# ------------------------------------------------------------------------------
# Record and reproduction
# ------------------------------------------------------------------------------

def write_findings(path, rows):
    return write_rows(path, rows, COLUMNS)


def read_findings(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} not found: record it with tandem-wave study --record")
    rows = list(csv.DictReader(io.StringIO(path.read_text())))
    if not rows:
        raise StudyError(f"{path} holds no findings")
    found = {}
    for number, row in enumerate(rows, 2):
        if list(row) != COLUMNS or None in row.values():
            raise StudyError(f"{path}, line {number}: columns differ from {', '.join(COLUMNS)}")
        result = row["result"]
        figures = [k for k in COLUMNS[len(KEY) + 1:]
                   if result == MEASURED or not k.endswith(("model_ps", "error_ps", "error_pct"))]
        if result != MEASURED and (not result.startswith("miss: ")
                                   or any(row[k] for k in COLUMNS if k not in figures + KEY
                                          + ["result"])):
            raise StudyError(f"{path}, line {number}: result '{result}' is neither "
                             f"'{MEASURED}' nor a miss without figures")
        try:
            values = {k: float(row[k]) for k in figures}
        except ValueError:
            raise StudyError(f"{path}, line {number}: a figure is not a number") from None
        if not all(np.isfinite(list(values.values()))):
            raise StudyError(f"{path}, line {number}: a figure is not finite")
        values["result"] = result
        key = tuple(row[k] for k in KEY)
        if key in found:
            raise StudyError(f"{path}, line {number}: {' '.join(key)} is recorded twice")
        found[key] = values
    return found


def reproduce(rows, recorded):
    """Differences between a replay and the record, one line each; empty when it holds."""
    problems = []
    replayed = {tuple(row[k] for k in KEY): row for row in rows}
    for key in sorted(set(recorded) - set(replayed)):
        problems.append(f"{' '.join(key)}: recorded but not replayed")
    for key in sorted(set(replayed) - set(recorded)):
        problems.append(f"{' '.join(key)}: replayed but not recorded")
    for key in sorted(set(replayed) & set(recorded)):
        row, record = replayed[key], recorded[key]
        if row["result"] != record["result"]:
            problems.append(f"{' '.join(key)}: {row['result']} against {record['result']} "
                            f"recorded")
            continue
        if row["result"] != MEASURED:
            continue
        bound = max(REPRODUCE_TIME * 1e12, REPRODUCE_SHARE * abs(record["delay_spice_ps"]))
        for quantity in ("delay", "slew"):
            now, then = row[f"{quantity}_error_ps"], record[f"{quantity}_error_ps"]
            if not abs(now - then) <= bound:
                problems.append(f"{' '.join(key)}: {quantity} error {now:.3f} ps against "
                                f"{then:.3f} ps recorded, bound {bound:.3f} ps")
    return problems


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def print_rows(rows, say):
    say(f"{'cell':<13} {'load':<12} {'edge':<8} {'method':<30} {'held':>4} "
        f"{'delay ps':>9} {'error ps':>9} {'error %':>8} {'slew ps':>9} {'error ps':>9} "
        f"{'error %':>8}")
    midrail = False
    for row in rows:
        text = (f"{row['cell']:<13} {row['load']:<12} {row['edge']:<8} {row['method']:<30} "
                f"{row['held']:>4} {row['delay_spice_ps']:9.2f} ")
        if row["result"] != MEASURED:
            say(text + f"{row['result']}")
            continue
        delay = f"{row['delay_error_pct']:8.2f}"
        if study_loads.is_midrail(row["load"]):
            delay, midrail = f"{'-':>8}", True
        say(text + f"{row['delay_error_ps']:9.2f} {delay} "
            f"{row['slew_spice_ps']:9.2f} {row['slew_error_ps']:9.2f} "
            f"{row['slew_error_pct']:8.2f}")
    if midrail:
        say("'-': into a resistor to mid-rail the cell can switch while its input still "
            "crosses the threshold, so the delay can be under 1 ps and no percent error of it "
            "is given")


ERRORS = (StudyError, die.PlaybackError, solve.SolveError, study_loads.LoadError,
          SimulationError)
