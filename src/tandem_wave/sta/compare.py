# ==============================================================================
# compare.py    error bounds and worst-case pick
# ==============================================================================

from dataclasses import dataclass


@dataclass(frozen=True)
class Comparison:
    error: float            # |sta - spice|, same unit as the inputs
    limit: float
    percent: float

    @property
    def ratio(self):
        return self.error / self.limit

    @property
    def passed(self):
        return self.error <= self.limit


def compare(sta, spice, percent, floor=0.0):
    """Error against the larger of percent of the ngspice value and the floor."""
    for name, value in (("sta", sta), ("spice", spice)):
        if value is None or value != value:
            raise ValueError(f"{name} value {value!r} cannot be compared")
    if spice == 0:
        raise ValueError("ngspice value is zero, so no relative error exists")
    error = abs(sta - spice)
    limit = max(percent / 100 * abs(spice), floor)
    if not limit > 0:
        raise ValueError(f"limit {limit!r} is not positive")
    return Comparison(error, limit, 100 * error / abs(spice))


def worst(rows, key="ratio"):
    """Row with the largest error against its own limit; the first one on a tie."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows to pick from")
    best = rows[0]
    for row in rows[1:]:
        if row[key] > best[key]:
            best = row
    return best
