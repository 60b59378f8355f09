# ==============================================================================
# calculators.py    every OpenSTA delay calculator on the pi loads
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from ..cells import get_cell
from . import opensta, region, unseen
from .spef import write_spef

CALCULATORS = ("ccs_ceff", "dmp_ceff_elmore", "dmp_ceff_two_pole", "prima", "arnoldi")
REGION      = ("ccs_ceff recomputed with 2^(-t/RC)", "ccs_ceff recomputed with e^(-t/RC)")
BASES       = dict(zip(REGION, ("exp2", "exp")))
QUANTITIES  = ("delay", "slew")
NAME        = "calculator"


class CalculatorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crash:
    code: int
    log: Path


# ------------------------------------------------------------------------------
# OpenSTA runs
# ------------------------------------------------------------------------------

def calculator_job(build, cell_name, corner_name, cases, liberty, calculator):
    """(case, edge) -> (delay, slew) at the driver pin, or a Crash of the run."""
    output = get_cell(cell_name).output
    folder = Path(build) / "gates" / "calculators" / corner_name / cell_name / calculator

    def run():
        top, ports, nets, verilog = unseen.sta_design(cell_name, cases)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{NAME}.v").write_text(verilog)
        write_spef(folder / f"{NAME}.spef", top, ports, nets)
        script = unseen.sta_script(Path(liberty).resolve(), f"{NAME}.v", top, f"{NAME}.spef",
                                   cases, calculator)
        code, log = opensta.launch(script, NAME, folder)
        where = f"{folder / NAME}.log"

        # a crash is the finding on the calculator, so it is kept rather than raised
        if code != 0:
            return Crash(code, Path(where))
        opensta.check_log(log, where)
        if calculator not in opensta.calculators(log):
            raise opensta.StaError(f"{where} does not name {calculator}")

        scale = opensta.time_unit(log)
        reports = opensta.sections(log, "path")
        results = {}
        for k, case in enumerate(cases):
            for edge in unseen.EDGES:
                label = f"k{k}_{edge}"
                if label not in reports:
                    raise opensta.StaError(f"{where}: path {label} not reported")
                results[(case, edge)] = opensta.driver_delay_and_slew(
                    reports[label], scale, f"in{k}", f"u{k}/{output}", unseen.STA_EDGE[edge],
                    f"{where} {label}")
        return results

    return run


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def base_row(cell_name, corner_name, pin, case, edge):
    output = get_cell(cell_name).output
    return {"cell": cell_name, "pin": pin, "arc": f"{pin}->{output}", "edge": edge,
            "corner": corner_name, "case": case.label, "kind": case.kind,
            "slew_ps": case.slew * 1e12, "c1_fF": case.c1 * 1e15, "r_ohm": case.r,
            "c2_fF": case.c2 * 1e15}


def crash_row(base, quantity, model, spice, crash):
    limit = max(unseen.PERCENT / 100 * abs(spice), unseen.FLOOR)
    return dict(base, quantity=quantity, model=model, spice_ps=spice * 1e12, model_ps=math.nan,
                error_ps=math.inf, error_pct=math.inf, limit_ps=limit * 1e12, ratio=math.inf,
                result="crash", note=f"sta exited {crash.code} (log {crash.log})")


def spice_values(simulated, cell_name, corner_name, case, edge):
    key = (cell_name, corner_name, case, edge)
    if key not in simulated:
        raise CalculatorError(f"no ngspice result for {cell_name} {corner_name} "
                              f"{case.label} {edge}")
    return simulated[key]


def run(pool, build, conventions, plans, simulated):
    """Rows of every calculator and of the region recompute on every pi case and edge."""
    jobs, keys = [], []
    for cell_name, corner_name, pin, cases, liberty in plans:
        pi_cases = [case for case in cases if case.kind == "pi"]
        if not pi_cases:
            raise CalculatorError(f"{cell_name} {corner_name}: plan holds no pi case")
        for calculator in CALCULATORS:
            jobs.append(calculator_job(build, cell_name, corner_name, pi_cases, liberty,
                                       calculator))
            keys.append((cell_name, corner_name, pin, pi_cases, liberty, calculator))
    results = pool.map(lambda job, folder: job(), jobs)

    rows = []
    for (cell_name, corner_name, pin, pi_cases, _, calculator), timed in zip(keys, results):
        model = f"opensta {calculator}"
        for case in pi_cases:
            for edge in unseen.EDGES:
                base = base_row(cell_name, corner_name, pin, case, edge)
                spice = spice_values(simulated, cell_name, corner_name, case, edge)
                for index, quantity in enumerate(QUANTITIES):
                    if isinstance(timed, Crash):
                        rows.append(crash_row(base, quantity, model, spice[index], timed))
                    else:
                        rows.append(unseen.compared_row(base, quantity, model,
                                                        timed[(case, edge)][index],
                                                        spice[index]))

    # region recompute
    for cell_name, corner_name, pin, cases, liberty in plans:
        vdd = conventions["corners"][corner_name]["vdd"]
        for case in (case for case in cases if case.kind == "pi"):
            for edge in unseen.EDGES:
                base = base_row(cell_name, corner_name, pin, case, edge)
                spice = spice_values(simulated, cell_name, corner_name, case, edge)
                found = region.recompute(liberty, cell_name, edge, case.slew, case.c1, case.r,
                                         case.c2, vdd)
                for model in REGION:
                    for index, quantity in enumerate(QUANTITIES):
                        rows.append(unseen.compared_row(base, quantity, model,
                                                        found[BASES[model]][index],
                                                        spice[index]))
    return rows


# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------

def worst_by_calculator(rows):
    """Model -> row with the largest error against its limit; a crash ranks above any figure."""
    rows = list(rows)
    if not rows:
        raise ValueError("no calculator rows to pick from")
    found = {}
    for row in rows:
        rank = (row["result"] == "crash", row["ratio"])
        best = found.get(row["model"])
        if best is None or rank > (best["result"] == "crash", best["ratio"]):
            found[row["model"]] = row
    return found
