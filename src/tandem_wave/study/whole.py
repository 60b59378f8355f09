# ==============================================================================
# whole.py    every cell, point, load and method of the study
# ==============================================================================

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..ibis import ibs
from ..ibis.plot import column_process
from ..ibis.points import STUDY_TEMPERATURES
from ..playback import ccs
from ..records import write_rows
from . import check
from . import loads as study_loads
from .check import MEASURED, StudyError, Subject

RECORD        = Path("reports/study.csv")
COLUMNS       = check.COLUMNS + ["command", "commit"]
WITHIN        = 5.0         # percent
PLAYED        = "models played back in ngspice, not in a board simulator"
CCS_METHOD    = "ccs"
NOT_APPLIED   = "-"
UNKNOWN       = "unknown"
CORNERS       = {"tt": "typical", "ss": "slow", "ff": "fast"}
QUANTITIES    = ("delay", "slew", "midrail_delay")
GIT_TIMEOUT   = 30          # s

# [Voltage Range] and [Temperature Range] are written to seven digits
VOLTAGE_TOLERANCE     = 1e-6    # of VDD
TEMPERATURE_TOLERANCE = 1e-3    # C

REMARK = ("Re: Rising Waveform Loading Effects (IBIS e-mail reflector, point 3 of the "
          "reply) doubts that a fixed 5% match between a SPICE model and a behavioural "
          "model can be reached for many devices")


# ------------------------------------------------------------------------------
# Paths and the models of each point
# ------------------------------------------------------------------------------

def coefficients_path(build, cell_name, point_name):
    return Path(build) / "study" / point_name / cell_name / "coefficients.csv"


def own_file(build, cell_name, point_name):
    return Path(build) / "ibis" / point_name / f"{cell_name}.ibs"


def own_model(build, cell_name, point):
    """The model of the point's own file, whose typ column must be that point."""
    path = own_file(build, cell_name, point["name"])
    try:
        ibis_file = ibs.read(path)
        process = column_process(ibis_file, "typ")
    except (ibs.IbisError, ValueError) as error:
        raise StudyError(f"IBIS file of {cell_name} at {point['name']} cannot be used: "
                         f"{error}") from None
    model = ibis_file.model
    vdd = float(model.voltage_range["typ"])
    temp = (model.temperature_range or {}).get("typ")
    if (process != point["mos"] or abs(vdd - point["vdd"]) > VOLTAGE_TOLERANCE * point["vdd"]
            or temp is None or abs(float(temp) - point["temp"]) > TEMPERATURE_TOLERANCE):
        held = f"{process}, {vdd:g} V, {'no temperature' if temp is None else f'{temp:g} C'}"
        raise StudyError(f"{path}: its typ column is {held}, not point {point['name']} "
                         f"({point['mos']}, {point['vdd']:g} V, {point['temp']:g} C); "
                         f"rerun tandem-wave ibis")
    return model


def subjects(conventions, build, cells, points):
    """Every cell at every point with its own model and the nine loads sized to it.

    Each point must have a file of its own for every cell, because a file of another
    point would mix that point's tables with this point's transistor runs.
    """
    missing = [own_file(build, cell, point["name"]) for point in points for cell in cells
               if not own_file(build, cell, point["name"]).is_file()]
    if missing:
        raise StudyError(f"{len(missing)} of {len(cells) * len(points)} cell and point pairs "
                         f"have no IBIS file of their own, first {missing[0]}; no other "
                         f"point's file stands in (run tandem-wave ibis)")
    found = []
    for point in points:
        for cell in cells:
            model = own_model(build, cell, point)
            c_max = study_loads.max_capacitance(conventions, point["corner"], cell)
            loads = study_loads.study_loads(model.r_load, c_max)
            found.append(Subject(cell, point, model,
                                 coefficients_path(build, cell, point["name"]), tuple(loads),
                                 f"{cell} at {point['name']}"))
    return found


# ------------------------------------------------------------------------------
# CCS rows
# ------------------------------------------------------------------------------

def ccs_rows(module, pool, conventions, build, subjects, direct, log):
    """Rows of the CCS model of every subject, whose own file ccs_stage writes first."""
    cells = list(dict.fromkeys(subject.cell for subject in subjects))
    points = list(dict.fromkeys(subject.point["name"] for subject in subjects))
    failure = getattr(module, "CcsModelError", ())
    try:
        module.ccs_stage(pool, conventions, build, cells, points, log)
        played = [module.ccs_playback(pool, conventions, build, subject.cell, subject.point,
                                      list(subject.loads)) for subject in subjects]
    except failure as error:
        raise StudyError(f"CCS model: {error}") from None

    rows = []
    for subject, measured in zip(subjects, played):
        spice = direct[(subject.cell, subject.point["name"])]
        for load in subject.loads:
            for edge in study_loads.EDGES:
                key = (edge, load.label)
                played = measured.get(key)
                if played is None:
                    raise StudyError(f"CCS playback of {subject.name} gives no figure for "
                                     f"{load.label}, {edge}")
                if isinstance(played, Exception) and not isinstance(played, ccs.CcsMiss):
                    raise StudyError(f"CCS playback of {subject.name} into {load.label}, "
                                     f"{edge}: {played}")
                rows.append(check.case_row(subject.cell, subject.point["name"], load.label,
                                           edge, CCS_METHOD, NOT_APPLIED, NOT_APPLIED,
                                           spice[key], played))
    return rows


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def tree_commit(folder="."):
    """Short hash of HEAD of the tree at folder, or unknown outside a git work tree."""
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder,
                              capture_output=True, text=True, timeout=GIT_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired):
        return UNKNOWN
    commit = done.stdout.strip()
    return commit if done.returncode == 0 and commit else UNKNOWN


def write_record(path, rows, command, commit):
    return write_rows(path, [dict(row, command=command, commit=commit) for row in rows],
                      COLUMNS)


# ------------------------------------------------------------------------------
# Figures and their statistics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Statistics:
    count: int              # measured figures
    misses: int
    median: float
    worst: float            # the figure of largest magnitude, with its sign
    within: float           # share of figures and misses within WITHIN, or nan


def figures(rows, quantity):
    """Errors of one quantity, the misses and the mid-rail delays left out.

    delay and slew are percent errors, and the delay leaves out the resistor to
    mid-rail, whose delay can be under 1 ps. midrail_delay is that delay's error in ps.
    """
    if quantity not in QUANTITIES:
        raise StudyError(f"quantity '{quantity}' is none of {', '.join(QUANTITIES)}")
    errors, misses, left_out = [], 0, 0
    for row in rows:
        midrail = study_loads.is_midrail(row["load"])
        if quantity == "delay" and midrail:
            left_out += 1
            continue
        if quantity == "midrail_delay" and not midrail:
            continue
        if row["result"] != MEASURED:
            misses += 1
            continue
        column = "delay_error_ps" if quantity == "midrail_delay" else f"{quantity}_error_pct"
        errors.append(row[column])
    return np.asarray(errors, float), misses, left_out


def statistics(errors, misses, limit=WITHIN):
    """Count, median, worst and the share within limit, where a miss counts as outside;
    limit None gives no share."""
    errors = np.asarray(errors, float)
    total = errors.size + misses
    if total == 0:
        raise StudyError("no figure and no miss to summarise")
    if not np.all(np.isfinite(errors)):
        raise StudyError("an error figure is not finite")
    median = worst = math.nan
    if errors.size:
        median = float(np.median(errors))
        worst = float(errors[np.argmax(np.abs(errors))])
    within = math.nan if limit is None else np.count_nonzero(np.abs(errors) <= limit) / total
    return Statistics(int(errors.size), int(misses), median, worst, within)


def panels(points):
    """Panel title to the names of its points: one panel a corner, one a temperature."""
    unknown = sorted({point["process"] for point in points.values()} - set(CORNERS))
    if unknown:
        raise StudyError(f"process '{unknown[0]}' is none of {', '.join(CORNERS)}")
    found = {f"{label} ({process})": {name for name, point in points.items()
                                      if point["process"] == process}
             for process, label in CORNERS.items()}
    for temp in STUDY_TEMPERATURES:
        found[f"{temp:g} C"] = {name for name, point in points.items()
                                if abs(point["temp"] - temp) <= TEMPERATURE_TOLERANCE}
    return found


def share(rows):
    """Share of delay and slew figures within WITHIN, mid-rail delays left out, a miss
    counted as outside; None when the rows hold no figure."""
    inside = total = 0
    for quantity in ("delay", "slew"):
        errors, misses, _ = figures(rows, quantity)
        inside += np.count_nonzero(np.abs(errors) <= WITHIN)
        total += errors.size + misses
    return inside / total if total else None


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def percent(value):
    return f"{'-':>8}" if value is None else f"{value:8.1%}"


def print_summary(rows, points, command, commit, say):
    """Shares within 5% per method, corner and temperature, the mid-rail delays in ps,
    and the statement that goes with them."""
    groups = panels(points)
    methods = sorted({row["method"] for row in rows})
    names = [title.split(" (")[0] for title in groups]
    say(f"command: {command}")
    say(f"commit: {commit}")
    if commit == UNKNOWN:
        say("the tree is not a git work tree (or git is missing), so the record's commit "
            "column says unknown")
    say("")
    say(f"share of delay and slew figures within {WITHIN:g}% of the transistor netlist, a "
        f"miss counted outside, delays into the resistor to mid-rail left out")
    say(f"{'method':<30} {'all':>8}" + "".join(f" {name:>8}" for name in names)
        + f" {'figures':>8} {'misses':>7}")
    shares = {}
    for method in methods:
        chosen = [row for row in rows if row["method"] == method]
        shares[method] = share(chosen)
        line = f"{method:<30} {percent(shares[method])}"
        for members in groups.values():
            line += " " + percent(share([row for row in chosen if row["point"] in members]))
        counted = sum(figures(chosen, quantity)[0].size for quantity in ("delay", "slew"))
        missed = sum(row["result"] != MEASURED for row in chosen)
        say(f"{line} {counted:8d} {missed:7d}")

    say("")
    say("delay error into the resistor to mid-rail, ps")
    say(f"{'method':<30} {'count':>6} {'misses':>7} {'median':>8} {'worst':>8}")
    for method in methods:
        errors, misses, _ = figures([row for row in rows if row["method"] == method],
                                    "midrail_delay")
        if errors.size + misses == 0:
            say(f"{method:<30} {0:6d} {0:7d} {'-':>8} {'-':>8}")
            continue
        found = statistics(errors, misses, limit=None)
        say(f"{method:<30} {found.count:6d} {found.misses:7d} {found.median:8.2f} "
            f"{found.worst:8.2f}")

    say("")
    for line in statement(shares):
        say(line)


def statement(shares):
    measured = {method: value for method, value in shares.items() if value is not None}
    lines = ["Every model was played back in ngspice, not in a board simulator, against a "
             "direct transistor run of the same cell, point, load and input ramp."]
    if measured:
        best = max(measured, key=measured.get)
        worst = min(measured, key=measured.get)
        complete = [method for method, value in measured.items() if value == 1.0]
        if complete:
            verdict = (f"{', '.join(complete)} kept every figure within {WITHIN:g}%, which the "
                       f"remark does not expect")
        else:
            verdict = (f"no method kept every figure within {WITHIN:g}%, as the remark "
                       f"expects. The best was {best} ({measured[best]:.1%}) and the least "
                       f"{worst} ({measured[worst]:.1%})")
        lines.append(f"{REMARK}. Here {verdict}.")
    return lines
