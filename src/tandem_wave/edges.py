# ==============================================================================
# edges.py    edge runs settled on their own DC levels
# ==============================================================================

from dataclasses import dataclass, field

from .spice import NotSettled, SimulationError, read_values, read_wrdata, render, run_deck

SETTLE      = 0.001         # of the swing, where a run ends
TAIL_WINDOW = 40e-9         # s after tend, where a run that has not settled fails
TSTEP       = 1e-12
MAX_STEP    = 1e-12


@dataclass
class Edge:
    """One run: DC levels with the initial and the final parameters, then the edge."""
    label: str
    initial: dict
    final: dict
    edge: dict = field(default_factory=dict)


def run_edges(point, lines, params, edges, folder, spiceinit, name, tend, task,
              settle_node="pin_dut", saves=("v(pin_dut)",), max_step=MAX_STEP):
    """Waveforms of each edge with the DC levels that ngspice gives before and after.

    lines hold the whole circuit. Every parameter that an edge alters must be declared
    in params. A run ends once the settle node stays within SETTLE of its swing of its
    final level, after tend.
    """
    text = render("edge.sp.j2", task=task, title=name, point=point, lines=lines,
                  params=params, waves=edges, tend=tend, settle=SETTLE,
                  settle_node=settle_node, saves=list(saves), tstep=TSTEP,
                  tmax=tend + TAIL_WINDOW, maxstep=max_step)
    log = run_deck(text, name, folder, spiceinit)
    if "deck complete" not in log:
        raise SimulationError(f"deck {folder}/{name}.sp stopped before its end "
                              f"(run folder {folder})")
    names = [f"{kind}_{k}" for k in range(len(edges)) for kind in ("initial", "final")]
    levels = read_values(log, names, f"{name}.sp", folder)
    results = {}
    for k, edge in enumerate(edges):
        data = read_wrdata(folder / f"w{k}.dat", f"{name}.sp", folder)
        if data["v(done)"][-1] < 0.5:
            raise NotSettled(
                f"{edge.label} did not settle within {SETTLE:.1%} of its swing "
                f"{TAIL_WINDOW * 1e9:.0f} ns after {tend * 1e12:.0f} ps (deck {folder}/{name}.sp, "
                f"run folder {folder})")
        data["initial"] = levels[f"initial_{k}"]
        data["final"] = levels[f"final_{k}"]
        results[edge.label] = data
    return results
