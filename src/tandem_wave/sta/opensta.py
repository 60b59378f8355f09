# ==============================================================================
# opensta.py    OpenSTA runs and report parsing
# ==============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

TCL        = Path(__file__).parent / "gates.tcl"
DONE       = "tandem-wave sta complete"
TIMEOUT    = 600         # s, one OpenSTA run
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}

PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
MARK = re.compile(r"^tandem-wave (path|dcalc|sdf|edges) (\S+) (begin|end)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PIN_LINE = re.compile(rf"^\s*(?P<numbers>(?:{NUMBER}\s+)+)(?P<edge>[\^v])\s+"
                      rf"(?P<name>[^\s()]+)\s+\((?P<what>[^)]*)\)\s*$")
EXTERNAL_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+){{2}}[\^v]\s+input external delay\s*$")
ARRIVAL_LINE = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data arrival time\s*$")
RULE = re.compile(r"^-{20,}$")
HEADER = re.compile(r"^\s*Slew\s+Delay\s+Time\s+Description\s*$")
ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
VALUE_LINE = re.compile(rf"^(Delay|Slew) = ({NUMBER})$")
EDGE_COUNTS = {"positive_unate": 2, "negative_unate": 2, "non_unate": 4}
EDGE_SET = re.compile(r"^(\S+) -> (\S+) (\w+)$")
EDGE_LINE = re.compile(rf"^[\^v] -> [\^v] {NUMBER}:{NUMBER}( disabled)?$")


class StaError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def launch(script_text, name, folder):
    """Exit code and log of one OpenSTA run; the caller judges the exit code."""
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(script_text)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name],
                                cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta ran past {TIMEOUT} s on {script}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return result.returncode, log


def check_log(log, where):
    """Any warning or error line, or a missing end mark, fails the run."""
    for line in log.splitlines():
        if PROBLEM.match(line):
            raise StaError(f"sta printed '{line.strip()}' on {where}")
    if DONE not in log.splitlines():
        raise StaError(f"sta stopped before the end of {where}")


def run_sta(script_text, name, folder):
    """Any warning or error line, a crash or a missing end mark fails the run."""
    code, log = launch(script_text, name, folder)
    where = f"script {Path(folder) / name}.tcl (log {Path(folder) / name}.log)"
    if code != 0:
        raise StaError(f"sta exited {code} on {where}")
    check_log(log, where)
    return log


def tcl_word(text):
    text = str(text)
    if re.search(r"[\s{}\[\]$\"\\;]", text):
        raise StaError(f"'{text}' cannot be passed to Tcl as a plain word")
    return text


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def sections(log, kind):
    """Text between the begin and end marks of each labelled report."""
    found = {}
    current = None
    lines = []
    for line in log.splitlines():
        match = MARK.match(line.strip())
        if match and match.group(1) == kind:
            label, edge = match.group(2), match.group(3)
            if edge == "begin":
                if current is not None:
                    raise StaError(f"{kind} report {current} has no end mark")
                current, lines = label, []
            else:
                if current != label:
                    raise StaError(f"{kind} report end mark {label} does not match {current}")
                if label in found:
                    raise StaError(f"{kind} report {label} appears twice")
                found[label] = "\n".join(lines)
                current = None
        elif current is not None:
            lines.append(line)
    if current is not None:
        raise StaError(f"{kind} report {current} has no end mark")
    return found


def time_unit(log):
    match = re.search(r"^\s*time\s+(\d+(?:\.\d+)?)\s*([a-z]+)\s*$", log, re.M)
    if not match or match.group(2).lower() not in TIME_UNITS:
        raise StaError("report_units output holds no readable time unit")
    return float(match.group(1)) * TIME_UNITS[match.group(2).lower()]


def calculators(log):
    return re.findall(r"^delay calculator: (\S+)\s*$", log, re.M)


# ------------------------------------------------------------------------------
# Path reports
# ------------------------------------------------------------------------------

@dataclass
class PathPoint:
    name: str
    edge: str
    time: float
    delay: float
    slew: float | None


def parse_path(text, scale, label="path"):
    """Points and arrival of one report_checks -fields {slew} report, in s."""
    if not text.strip():
        raise StaError(f"{label}: report is empty")
    if "No paths found" in text:
        raise StaError(f"{label}: OpenSTA found no path")
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if HEADER.match(line)]
    if len(header) != 1:
        raise StaError(f"{label}: report has no 'Slew Delay Time Description' header")
    start = header[0] + 1
    if start >= len(lines) or not RULE.match(lines[start].strip()):
        raise StaError(f"{label}: no rule under the report header")

    points = []
    arrival = None
    for line in lines[start + 1:]:
        if not line.strip():
            continue
        if RULE.match(line.strip()):
            break
        if EXTERNAL_LINE.match(line):
            continue
        match = ARRIVAL_LINE.match(line)
        if match:
            arrival = float(match.group("time")) * scale
            continue
        match = PIN_LINE.match(line)
        if not match:
            raise StaError(f"{label}: unparsed report line '{line.strip()}'")
        numbers = [float(x) for x in match.group("numbers").split()]
        if len(numbers) not in (2, 3):
            raise StaError(f"{label}: unexpected columns in '{line.strip()}'")
        points.append(PathPoint(match.group("name"), match.group("edge"), numbers[-1] * scale,
                                numbers[-2] * scale,
                                numbers[0] * scale if len(numbers) == 3 else None))
    if not points:
        raise StaError(f"{label}: report holds no path points")
    if arrival is None:
        raise StaError(f"{label}: report has no data arrival time")
    return points, arrival


def point(points, name, label="path"):
    matches = [p for p in points if p.name == name]
    if len(matches) != 1:
        raise StaError(f"{label}: pin {name} appears {len(matches)} times in the path")
    return matches[0]


def driver_delay_and_slew(text, scale, start, driver, edge, label="path"):
    """Delay from the start point to the driver pin and the driver pin slew, in s."""
    points, _ = parse_path(text, scale, label)
    first = point(points, start, label)
    drive = point(points, driver, label)
    if drive.edge != edge:
        raise StaError(f"{label}: {driver} edge is '{drive.edge}', expected '{edge}'")
    if drive.slew is None:
        raise StaError(f"{label}: {driver} has no slew")
    return drive.time - first.time, drive.slew


def path_delay(text, scale, start, end, edge, label="path"):
    points, arrival = parse_path(text, scale, label)
    first = point(points, start, label)
    last = point(points, end, label)
    if last.edge != edge:
        raise StaError(f"{label}: {end} edge is '{last.edge}', expected '{edge}'")
    if abs(last.time - arrival) > 1e-6 * max(abs(arrival), scale):
        raise StaError(f"{label}: {end} time differs from the data arrival time")
    return last.time - first.time


# ------------------------------------------------------------------------------
# Delay calculation reports
# ------------------------------------------------------------------------------

def parse_dcalc(text, label="dcalc"):
    """(from edge, to edge) -> {'Delay', 'Slew'} for one report_dcalc, library units."""
    arcs = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        match = ARC_LINE.match(line)
        if match:
            current = (match.group(2), match.group(4))
            if current in arcs:
                raise StaError(f"{label}: arc {line} reported twice")
            arcs[current] = {}
            continue
        match = VALUE_LINE.match(line)
        if match:
            if current is None:
                raise StaError(f"{label}: '{line}' before any arc")
            arcs[current][match.group(1)] = float(match.group(2))
    if not arcs:
        raise StaError(f"{label}: report names no arc")
    for key, values in arcs.items():
        for quantity in ("Delay", "Slew"):
            if quantity not in values:
                raise StaError(f"{label}: arc {key[0]} -> {key[1]} has no {quantity}")
    return arcs


def parse_dcalc_groups(text, label="dcalc"):
    """(sense, parse_dcalc) for each timing group of a report_dcalc, in report order: a
    pin with side states has a group for each state and a default group, each opening
    with its own Library line and naming its sense on an Arc sense line."""
    blocks, current = [], None
    for line in text.splitlines():
        if line.strip().startswith("Library:"):
            current = []
            blocks.append(current)
        if current is None:
            if line.strip():
                raise StaError(f"{label}: '{line.strip()}' before any Library line")
            continue
        current.append(line)
    if not blocks:
        raise StaError(f"{label}: report names no arc")
    groups = []
    for k, block in enumerate(blocks):
        senses = [line.split(":", 1)[1].strip() for line in block
                  if line.strip().startswith("Arc sense:")]
        if len(senses) != 1 or senses[0] not in EDGE_COUNTS:
            raise StaError(f"{label} group {k + 1}: no readable Arc sense line")
        groups.append((senses[0], parse_dcalc("\n".join(block), f"{label} group {k + 1}")))
    return groups


# ------------------------------------------------------------------------------
# SDF annotation
# ------------------------------------------------------------------------------

def parse_annotation(text, label="sdf"):
    """(total, annotated, not annotated) from the last row of report_annotated_delay."""
    rows = [line for line in text.splitlines() if line.strip()]
    rules = [k for k, line in enumerate(rows) if RULE.match(line.strip())]
    if len(rules) < 2 or rules[-1] + 1 >= len(rows):
        raise StaError(f"{label}: report_annotated_delay has no total row")
    total = rows[rules[-1] + 1].split()
    if len(total) != 3 or not all(x.isdigit() for x in total):
        raise StaError(f"{label}: unparsed total row '{rows[rules[-1] + 1].strip()}'")
    return tuple(int(x) for x in total)


def annotation_rows(text, label="sdf"):
    """Delay type -> (total, annotated, not annotated) from report_annotated_delay."""
    rows = [line for line in text.splitlines() if line.strip()]
    rules = [k for k, line in enumerate(rows) if RULE.match(line.strip())]
    if len(rules) < 2:
        raise StaError(f"{label}: report_annotated_delay has no table")
    found = {}
    for line in rows[rules[0] + 1:rules[1]]:
        match = re.fullmatch(r"\s*(\S.*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        if not match:
            raise StaError(f"{label}: unparsed annotation row '{line.strip()}'")
        found[match.group(1)] = tuple(int(match.group(k)) for k in (2, 3, 4))
    if "cell arcs" not in found:
        raise StaError(f"{label}: report_annotated_delay has no cell arcs row")
    return found


# ------------------------------------------------------------------------------
# Timing edges of one instance arc
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class EdgeSet:
    """One timing group between two pins as report_edges prints it."""
    condition: str          # the group's when, terms joined by &; empty for the default
    disabled: bool          # the whole group disabled by a constant


def condition_terms(text):
    """A product of literals as a set, whether joined by & (Liberty) or * (OpenSTA)."""
    terms = [term.strip() for term in re.split(r"[&*]", text)] if text.strip() else []
    if any(not re.fullmatch(r"!?\w+", term) for term in terms):
        raise StaError(f"condition '{text}' is not a product of pins")
    return frozenset(terms)


def parse_edges(text, label="edges"):
    """The timing groups of one report_edges, in report order."""
    groups, current = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if EDGE_SET.match(line):
            if current is not None:
                groups.append(current)
            current = {"condition": "", "disabled": False, "edges": 0}
            continue
        if current is None:
            raise StaError(f"{label}: '{line}' before any timing group")
        if line == "Disabled by constant":
            current["disabled"] = True
        elif line.startswith("Condition: "):
            current["condition"] = line[len("Condition: "):].strip()
        elif EDGE_LINE.match(line):
            current["edges"] += 1
        else:
            raise StaError(f"{label}: unparsed line '{line}'")
    if current is not None:
        groups.append(current)
    if not groups:
        raise StaError(f"{label}: report names no timing group")
    for group in groups:
        if group["edges"] == 0:
            raise StaError(f"{label}: a timing group lists no edge")
    return [EdgeSet("&".join(sorted(condition_terms(g["condition"]))), g["disabled"])
            for g in groups]


def selected_group(groups, when, label="edges"):
    """Check that constants leave exactly the group of when enabled, every other group
    (the default too) disabled, and return it."""
    wanted = condition_terms(when)
    enabled = [g for g in groups if not g.disabled]
    if len(enabled) != 1:
        raise StaError(f"{label}: {len(enabled)} timing groups stay enabled under the "
                       f"constants, expected only the one of when '{when}'")
    if condition_terms(enabled[0].condition) != wanted:
        raise StaError(f"{label}: OpenSTA keeps the group of when '{enabled[0].condition or '(default)'}', "
                       f"expected '{when}'")
    return enabled[0]
