# ==============================================================================
# records.py    result rows written as CSV
# ==============================================================================

import csv
from pathlib import Path


def write_rows(path, rows, columns):
    """Rows of dicts under the given columns, floats to six figures, other keys dropped."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore",
                                lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v)
                             for k, v in row.items()})
    return path
