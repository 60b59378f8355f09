# ==============================================================================
# verdict.py    per-arc verdicts against the pending list
# ==============================================================================

from dataclasses import dataclass

from ..pending import Pending, PendingError
from .compare import worst

PASS        = "pass"
MISS        = "MISS"
LISTED_MISS = "listed miss"
LISTED_PASS = "listed, passes"


class VerdictError(RuntimeError):
    pass


def arc_key(cell, pin, corner):
    return f"arc:{cell}/{pin}/{corner}"


def read_pending(path):
    """The pending list, or a VerdictError naming the file and what is wrong with it."""
    try:
        return Pending.read(path)
    except PendingError as error:
        raise VerdictError(str(error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise VerdictError(f"pending list {path} cannot be read ({error})") from None


@dataclass(frozen=True)
class ArcVerdict:
    cell: str
    pin: str
    corner: str
    delay: dict             # worst delay row, by share of its limit
    slew: dict              # worst slew row, by share of its limit
    listed: bool

    @property
    def key(self):
        return arc_key(self.cell, self.pin, self.corner)

    @property
    def missed(self):
        return self.delay["result"] != "pass" or self.slew["result"] != "pass"

    @property
    def verdict(self):
        if self.listed:
            return LISTED_MISS if self.missed else LISTED_PASS
        return MISS if self.missed else PASS

    @property
    def fails(self):
        return self.verdict in (MISS, LISTED_PASS)

    def errors(self):
        parts = []
        for quantity, row in (("delay", self.delay), ("slew", self.slew)):
            state = f" when {row['when']}" if row.get("when") else ""
            parts.append(f"worst {quantity} error {row['error_pct']:.2f} % "
                         f"({row['error_ps']:.3f} ps, limit {row['limit_ps']:.3f} ps) "
                         f"on {row['edge']}{state}, {row['case']} ({row['model']})")
        return "; ".join(parts)

    def message(self, pending_path):
        if self.verdict == MISS:
            return f"{self.key} misses and is not listed in {pending_path}: {self.errors()}"
        if self.verdict == LISTED_MISS:
            return f"{self.key} listed miss: {self.errors()}"
        if self.verdict == LISTED_PASS:
            return (f"{self.key} passes every case, so its row must be removed from "
                    f"{pending_path}: {self.errors()}")
        return f"{self.key} passes: {self.errors()}"


def judge_arc(rows, listed):
    """Verdict on the rows of one arc (a related pin): every side state and case, both
    output edges, delay and slew."""
    rows = list(rows)
    if not rows:
        raise VerdictError("an arc with no compared rows cannot be judged")
    names = {(row["cell"], row["pin"], row["corner"]) for row in rows}
    if len(names) != 1:
        raise VerdictError(f"rows of several arcs {sorted(names)} were judged as one")
    cell, pin, corner = names.pop()
    picked = {}
    for quantity in ("delay", "slew"):
        members = [row for row in rows if row["quantity"] == quantity]
        if not members:
            raise VerdictError(f"{arc_key(cell, pin, corner)} has no {quantity} rows")
        picked[quantity] = worst(members)
    return ArcVerdict(cell, pin, corner, picked["delay"], picked["slew"], bool(listed))


def judge_arcs(rows, pending):
    """One verdict per arc, in the order the arcs first appear in rows."""
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["pin"], row["corner"]), []).append(row)
    return [judge_arc(members, pending.covers(arc_key(*name)))
            for name, members in groups.items()]


def unjudged_rows(pending, verdicts):
    """Plain arc rows of the list that name no arc judged in this run."""
    judged = {verdict.key for verdict in verdicts}
    return [key for key, _ in pending.rows
            if key.startswith("arc:") and not any(c in key for c in "*?[")
            and key not in judged]
