# ==============================================================================
# plot.py    I-V tables and fixture waveforms of one column
# ==============================================================================

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def plot_column(ibis_file, column, path, generator):
    """One figure: the I-V tables on the left, the four waveforms on the right."""
    model = ibis_file.model
    if column not in model.columns:
        raise ValueError(f"{ibis_file.component} has no {column} column to plot")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))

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
    left.legend(fontsize=7)

    # waveforms
    for wave in model.waveforms:
        fixture = "GND" if wave.v_fixture[column] == 0 else "VDD"
        right.plot(wave.time * 1e12, wave.voltage[column], marker=".", markersize=2,
                   linestyle="-" if wave.edge == "rising" else "--",
                   label=f"{wave.edge}, R_fixture to {fixture}")
    right.set_xlabel("time from the input's 50% crossing (ps)")
    right.set_ylabel("pin voltage (V)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)

    figure.suptitle(f"{ibis_file.component} {column}: {model.voltage_range[column]:.2f} V, "
                    f"{model.temperature_range[column]:g} C, R_fixture {model.r_load:g} ohm",
                    fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": generator})
    plt.close(figure)
    return path
