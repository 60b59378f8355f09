# ==============================================================================
# pending.py    the pending list and its guard
# ==============================================================================

import re
from fnmatch import fnmatchcase
from pathlib import Path

PENDING_FILE = Path("signoff/pending")

# rows that would stand an accuracy gate on the list
GATE_PATTERNS = [
    (re.compile(r"^[^:\s]+:arcs(:|$)"), "signoff's arcs delay or slew"),
    (re.compile(r"^[^:\s]+:reference(:|$)"), "signoff's kit median (reference)"),
    (re.compile(r"unseen[_ -]?point", re.I), "the unseen-points gate"),
    (re.compile(r"timed[_ ]?path", re.I), "the timed-paths gate"),
    (re.compile(r"^gate:", re.I), "a project accuracy gate"),
]
ARCS_ALLOWED = re.compile(r"^[^:\s]+:arcs:[^\s]*/(capacitance|leakage|energy)(/|$)")

# items a wildcard row must not reach
GATE_PROBES = [
    ("tandem_wave:arcs:sg13g2_inv_1/tt/delay/A-Y/rise", "signoff's arcs delay or slew"),
    ("tandem_wave:arcs:sg13g2_inv_1/tt/slew/A-Y/fall/between", "signoff's arcs delay or slew"),
    ("tandem_wave:reference:tt/plain", "signoff's kit median (reference)"),
    ("gate:unseen_points:sg13g2_inv_1/A/tt", "the unseen-points gate"),
    ("gate:timed_paths:tt", "the timed-paths gate"),
]


class PendingError(ValueError):
    pass


class Pending:
    def __init__(self, rows):
        self.rows = rows

    @classmethod
    def read(cls, path=PENDING_FILE):
        path = Path(path)
        if not path.is_file():
            raise PendingError(f"pending list {path} not found")
        rows = []
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) < 2 or not parts[1].strip():
                raise PendingError(f"{path}:{number}: a row needs a key and a reason")
            rows.append((parts[0], parts[1].strip()))
        return cls(rows)

    def covers(self, key):
        return any(fnmatchcase(key, pattern) for pattern, _ in self.rows)


def gate_rows(pending):
    """Rows that name an accuracy gate, with the gate each names."""
    found = []
    for key, reason in pending.rows:
        probes = [gate for probe, gate in GATE_PROBES if fnmatchcase(probe, key)]
        if probes:
            found.append((key, probes[0]))
            continue
        if ARCS_ALLOWED.match(key):
            continue
        for pattern, gate in GATE_PATTERNS:
            if pattern.search(key):
                found.append((key, gate))
                break
    return found


def main(argv=None):
    import sys
    path = Path(argv[0]) if argv else PENDING_FILE
    try:
        pending = Pending.read(path)
    except PendingError as error:
        print(f"pending guard: {error}")
        return 1
    found = gate_rows(pending)
    for key, gate in found:
        print(f"pending guard: row '{key}' names {gate}, which may never stand on the list")
    if found:
        return 1
    print(f"pending guard: {len(pending.rows)} rows, none names an accuracy gate")
    return 0
