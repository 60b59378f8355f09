# ==============================================================================
# plot.py    I-V tables and fixture waveforms of one column
# ==============================================================================

import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.transforms import ScaledTranslation  # noqa: E402

from ..kit import PROCESS_LIBERTY_PREFIX  # noqa: E402

FIGURE_SIZE = (12, 5)           # inches
DPI         = 100
FONTS       = {"font.size": 10, "axes.labelsize": 10, "xtick.labelsize": 9,
               "ytick.labelsize": 9, "legend.fontsize": 9, "figure.titlesize": 12}
PROCESSES   = tuple(f"mos_{process}" for process in PROCESS_LIBERTY_PREFIX)
LEGEND_DROP = 36                # points below the axes
COLUMN_NOTE = re.compile(r"\s*(typ|min|max):\s*(\S+),")


# ------------------------------------------------------------------------------
# Process corner
# ------------------------------------------------------------------------------

def column_process(ibis_file, column):
    """MOS corner of a column, from the column lines of the notes that the build writes
    (typ: mos_tt, ...)."""
    where = ibis_file.file_name or ibis_file.component
    noted = [match[2] for match in map(COLUMN_NOTE.match, ibis_file.notes)
             if match and match[1] == column]
    if not noted:
        raise ValueError(f"{where}: the notes give no process for the {column} column")
    if noted[-1] not in PROCESSES:
        raise ValueError(f"{where}: the notes give process '{noted[-1]}' for the {column} "
                         f"column, which is not one of {', '.join(PROCESSES)}")
    return noted[-1]


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def title(ibis_file, column, process):
    model = ibis_file.model
    text = f"{ibis_file.component} {column} ({process}): {model.voltage_range[column]:.2f} V"
    if model.temperature_range:
        text += f", {model.temperature_range[column]:g} C"
    return text + f", R_fixture {model.r_load:g} ohm"


def plot_column(ibis_file, column, path, generator):
    """One figure: the I-V tables on the left, the four waveforms on the right."""
    model = ibis_file.model
    if column not in model.columns:
        raise ValueError(f"{ibis_file.component} has no {column} column to plot "
                         f"(it holds {', '.join(model.columns)})")
    heading = title(ibis_file, column, column_process(ibis_file, column))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with plt.rc_context(FONTS):
        figure = draw(ibis_file, column, heading)
        figure.savefig(path, dpi=DPI, metadata={"Software": generator, "Title": heading})
    plt.close(figure)
    return path


def draw(ibis_file, column, heading):
    model = ibis_file.model
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, layout="constrained")

    # I-V tables
    tables = [("pulldown", model.pulldown), ("pullup (VDD - V)", model.pullup)]
    if model.gnd_clamp is not None:
        tables += [("GND clamp", model.gnd_clamp), ("POWER clamp (VDD - V)", model.power_clamp)]
    for name, values in tables:
        left.plot(model.voltage, values[column] * 1e3, label=name)
    left.set_xlabel("table voltage (V)")
    left.set_ylabel("current into the pin (mA)")
    left.set_yscale("symlog", linthresh=0.01)
    left.grid(True, linewidth=0.3)
    legend_below(left)

    # waveforms
    for wave in model.waveforms:
        fixture = "GND" if wave.v_fixture[column] == 0 else "VDD"
        right.plot(wave.time * 1e12, wave.voltage[column], marker=".", markersize=2,
                   linestyle="-" if wave.edge == "rising" else "--",
                   label=f"{wave.edge}, R_fixture to {fixture}")
    right.set_xlabel("time from the input's 50% crossing (ps)")
    right.set_ylabel("pin voltage (V)")
    right.grid(True, linewidth=0.3)
    legend_below(right)

    figure.suptitle(heading)
    return figure


def legend_below(axes):
    # Placed outside the axes, under the x label, so no legend hides the tail of a curve.
    # The drop is in points to clear the tick labels and x label at any axes height.
    drop = ScaledTranslation(0, -LEGEND_DROP / 72, axes.figure.dpi_scale_trans)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, 0),
                bbox_transform=axes.transAxes + drop, ncols=2, frameon=False)
