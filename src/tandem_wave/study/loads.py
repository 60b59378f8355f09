# ==============================================================================
# loads.py    unseen study loads and their direct transistor runs
# ==============================================================================

from dataclasses import dataclass

from ..cells import get_cell
from ..edges import run_edges
from ..ibis import device
from ..ibis.fixture import INPUT_SOURCE, T0, input_edge, input_params, switching
from ..liberty.arcs import cap_scale
from ..spice import spice_number

EDGES = ("rising", "falling")


class LoadError(ValueError):
    pass


@dataclass(frozen=True)
class Load:
    label: str
    kind: str              # capacitance, pi or midrail
    share: float           # of C_max for capacitance, of R_fixture for pi and midrail
    c1: float = 0.0        # F
    r: float = 0.0         # ohm
    c2: float = 0.0        # F

    def lines(self, vdd):
        if self.kind == "capacitance":
            return [f"CLOAD pin_dut 0 {spice_number(self.c1)}"]
        if self.kind == "pi":
            return [f"CNEAR pin_dut 0 {spice_number(self.c1)}",
                    f"RPI pin_dut far {spice_number(self.r)}",
                    f"CFAR far 0 {spice_number(self.c2)}"]
        if self.kind == "midrail":
            return [f"RMID pin_dut mid {spice_number(self.r)}",
                    f"VMID mid 0 {spice_number(vdd / 2)}"]
        raise LoadError(f"load kind '{self.kind}' is none of capacitance, pi, midrail")


# ------------------------------------------------------------------------------
# Loads sized to the cell
# ------------------------------------------------------------------------------

CAPACITANCE_SHARES = (0.09, 0.44, 0.72)
PI_SHARES          = (0.3, 1.0, 3.0)
PI_NEAR, PI_FAR    = 0.1, 0.3
MIDRAIL_SHARES     = (0.5, 1.0, 2.0)
CHECK_SHARES       = {"capacitance": 0.44, "pi": 1.0, "midrail": 1.0}
MIDRAIL_LABEL      = "mid R="


def study_loads(r_fixture, c_max):
    if not (r_fixture > 0 and c_max > 0):
        raise LoadError(f"R_fixture {r_fixture} ohm and C_max {c_max} F must be positive")
    loads = [Load(f"C={share:g}Cmax", "capacitance", share, c1=share * c_max)
             for share in CAPACITANCE_SHARES]
    loads += [Load(f"pi R={share:g}Rf", "pi", share, c1=PI_NEAR * c_max, r=share * r_fixture,
                   c2=PI_FAR * c_max) for share in PI_SHARES]
    loads += [Load(f"{MIDRAIL_LABEL}{share:g}Rf", "midrail", share, r=share * r_fixture)
              for share in MIDRAIL_SHARES]
    return loads


def is_midrail(label):
    return label.startswith(MIDRAIL_LABEL)


def check_loads(r_fixture, c_max):
    """One load of each class: the check set of the study's reproduction check."""
    return [load for load in study_loads(r_fixture, c_max)
            if load.share == CHECK_SHARES[load.kind]]


def max_capacitance(conventions, corner_name, cell_name):
    """Top of the cell's load index: its kit max_capacitance, in F."""
    header = conventions["corners"][corner_name]["header"]
    cell = get_cell(cell_name)
    try:
        value = header["cells"][cell_name]["pins"][cell.output]["max_capacitance"]
    except KeyError:
        raise LoadError(f"{cell_name}: no max_capacitance on {cell.output} in the kit "
                        f"Liberty of {corner_name}") from None
    return value * cap_scale(header)


# ------------------------------------------------------------------------------
# Direct transistor runs
# ------------------------------------------------------------------------------

def direct_runs(conventions, cell_name, point, loads, folder, name):
    """Each load and output edge on the transistor netlist; time zero at the input's
    delay threshold, as in the fixture waveforms."""
    cell = get_cell(cell_name)
    vdd = point["vdd"]
    levels = device.switching_levels(cell)
    lines = device.cell_lines(conventions["paths"]["netlist"], cell_name, "dut", vdd,
                              device.state_levels(cell, "low"), switching=cell.ibis_input)
    results = {}
    for edge in EDGES:
        before, after = levels[edge]
        ramp, t_zero = input_edge(conventions, point, after > before)
        for index, load in enumerate(loads):
            edges = [switching(load.label, vdd * before, vdd * after)]
            raw = run_edges(point, lines + [INPUT_SOURCE] + load.lines(vdd), input_params(ramp),
                            edges, folder, conventions["paths"]["spiceinit"],
                            f"{name}_{edge}_{index}", T0 + ramp, "direct")[load.label]
            results[(edge, load.label)] = {"time": raw["time"] - t_zero,
                                           "voltage": raw["v(pin_dut)"],
                                           "initial": raw["initial"], "final": raw["final"]}
    return results
