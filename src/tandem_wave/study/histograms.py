# ==============================================================================
# histograms.py    error histograms of the whole study
# ==============================================================================

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ..ibis.plot import DPI, FONTS  # noqa: E402
from . import whole  # noqa: E402

FIGURE_SIZE = (12, 7)           # inches
BINS        = 40
CLIP        = 100.0             # percent, past which figures are piled into the end bins
SPAN_FLOOR  = {"percent": 2 * whole.WITHIN, "ps": 1.0}
HEADROOM    = 1.6             # of the tallest bar
GENERATOR   = "tandem-wave study --whole"
AXES        = {"delay": ("delay error", "delay", "percent"),
               "slew": ("slew error", "slew", "percent"),
               "midrail_delay": ("delay error into the resistor to mid-rail", "delay", "ps")}
UNITS       = {"percent": "%", "ps": "ps"}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def plot_all(rows, points, folder, run):
    """One figure per method and quantity under folder; the paths written."""
    folder = Path(folder)
    written = []
    for method in sorted({row["method"] for row in rows}):
        for quantity in whole.QUANTITIES:
            written.append(plot_method(rows, points, method, quantity,
                                       folder / f"{method}_{quantity}.png", run))
    return written


def plot_method(rows, points, method, quantity, path, run):
    if quantity not in AXES:
        raise whole.StudyError(f"quantity '{quantity}' is none of {', '.join(AXES)}")
    chosen = [row for row in rows if row["method"] == method]
    if not chosen:
        raise whole.StudyError(f"no findings of method {method} to plot")
    subject, measured, unit = AXES[quantity]
    heading = f"{method}: {subject} against the transistor netlist"
    label = f"{measured} error, model minus transistor ({UNITS[unit]})"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with plt.rc_context(FONTS):
        figure = draw(chosen, points, quantity, label, unit,
                      f"{heading}\n{whole.PLAYED}, {run}")
        figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR,
                                                "Title": f"{heading} ({whole.PLAYED}, {run})"})
    plt.close(figure)
    return path


def bin_edges(errors, unit):
    span = max(np.max(np.abs(errors), initial=0.0), SPAN_FLOOR[unit])
    if unit == "percent":
        span = min(span, CLIP)
    return np.linspace(-span, span, BINS + 1), span


def draw(rows, points, quantity, label, unit, heading):
    groups = whole.panels(points)
    edges, span = bin_edges(whole.figures(rows, quantity)[0], unit)
    figure, axes = plt.subplots(2, 3, figsize=FIGURE_SIZE, layout="constrained", sharex=True)
    for panel, (title, members) in zip(axes.flat, groups.items()):
        chosen = [row for row in rows if row["point"] in members]
        errors, misses, left_out = whole.figures(chosen, quantity)
        panel.set_title(title)
        panel.grid(True, linewidth=0.3)
        if unit == "percent":
            for side in (-whole.WITHIN, whole.WITHIN):
                panel.axvline(side, color="grey", linestyle="--", linewidth=0.8)
        if errors.size:
            counts, _, _ = panel.hist(np.clip(errors, -span, span), bins=edges)

            # headroom above the tallest bar keeps the text box clear of the bars
            panel.set_ylim(0, HEADROOM * max(counts))
        panel.text(0.02, 0.97, "\n".join(panel_lines(errors, misses, left_out, unit, span)),
                   transform=panel.transAxes, va="top", ha="left", fontsize=8,
                   bbox={"facecolor": "white", "alpha": 0.8, "linewidth": 0})
    for panel in axes[1]:
        panel.set_xlabel(label)
    for panel in axes[:, 0]:
        panel.set_ylabel("figures")
    figure.suptitle(heading)
    return figure


def panel_lines(errors, misses, left_out, unit, span):
    """The panel's count, median, worst and share within 5%, in its text box."""
    if errors.size + misses == 0:
        return ["no case at these points"]
    found = whole.statistics(errors, misses, whole.WITHIN if unit == "percent" else None)
    sign = "%" if unit == "percent" else " ps"
    lines = [f"count {found.count}, misses {found.misses}"]
    if found.count:
        lines += [f"median {found.median:+.2f}{sign}", f"worst {found.worst:+.2f}{sign}"]
    if not math.isnan(found.within):
        lines.append(f"within {whole.WITHIN:g}%: {found.within:.1%}")
    past = np.count_nonzero(np.abs(errors) > span)
    if past:
        lines.append(f"{past} past {span:g}{sign} in the end bins")
    if left_out:
        lines.append(f"{left_out} mid-rail delays left out")
    return lines
